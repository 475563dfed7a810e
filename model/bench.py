"""Receiver figures from block runs at the signoff corner, the model's sensitivity, and its peak
against the transistors' for a -50 dBm symbol."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from model import blocks, packet, rf, spice
from model.fit import noise_moments, peak_error_pct
from model.receiver import ModelError, Receiver, peak_mv, rest_threshold_mv, sensitivity_dbm

ROOT = Path(__file__).resolve().parent.parent
LMATCH = ROOT / "benches" / "lmatch.spice"
NOISE_BAND_HZ = (100.0, 200e3)


def carrier_runs(folder):
    staircase = spice.run(folder, "staircase", rf.staircase_deck(LMATCH), data=["staircase.dat"],
                          figures=[f"step{index}_{window}_mv" for index, (pin_dbm, _, _) in enumerate(rf.STEPS)
                                   if pin_dbm is not None for window in ("late", "early")])
    columns = staircase.data["staircase.dat"]
    envelope = rf.read_staircase(staircase.values, columns["time"], columns["det"])
    return envelope, staircase.cpu_s


def symbol_run(folder):
    symbol = spice.run(folder, "symbol", rf.symbol_deck(LMATCH), figures=["peak_mv"], data=["symbol.dat"])
    return symbol.values["peak_mv"], symbol.cpu_s


def block_runs(folder):
    amplifier = blocks.amplifier(folder)
    noise = blocks.noise(folder)
    threshold = blocks.threshold(folder)
    servo = blocks.servo(folder)
    decoder = blocks.decoder(folder)
    drift = spice.run(folder, "packet", packet.drift_deck(),
                      figures=["fresh_threshold_mv", "packet_threshold_mv", "packet_vcb_move_mv"])
    return amplifier, noise, threshold, servo, decoder, drift


def own_folder(folder, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    return path


def receiver_from_runs(envelope, amplifier, noise, threshold, servo, decoder, drift):
    # the specification's noise band; the comparator, slower than the amplifier, passes little above it
    band = (noise.frequency_hz >= NOISE_BAND_HZ[0]) & (noise.frequency_hz <= NOISE_BAND_HZ[1])
    frequency_hz = noise.frequency_hz[band]
    response = np.interp(frequency_hz, amplifier.frequency_hz, amplifier.gain_v_per_v)
    noise_uv, crossing_rate_hz = noise_moments(frequency_hz, noise.density_v2_per_hz[band], response)
    return Receiver(
        ocvs_mv_per_nw=envelope.ocvs_mv_per_nw,
        compression_nw=envelope.compression_nw,
        rise_us=envelope.rise_us,
        fall_us=envelope.fall_us,
        gain_db=amplifier.gain_db,
        bandwidth_hz=amplifier.bandwidth_hz,
        offset_mv=threshold.threshold_mv,
        noise_uv=noise_uv,
        crossing_rate_hz=crossing_rate_hz,
        strong_weak_ratio=servo.strong_weak_ratio,
        drift_mv_per_ms=packet.drift_mv_per_ms(drift.values),
        decision_us=0.5 * (decoder.decision_min_us + decoder.decision_max_us),
    )


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ModelError("SIGNOFF_DIR is not set: the model bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the staircase and the symbol take about nine tenths of the bench's cpu time; each ngspice run
    # is one thread, so the three groups run at once, each in a folder of its own
    with ThreadPoolExecutor(max_workers=3) as pool:
        carrier = pool.submit(carrier_runs, own_folder(folder, "carrier"))
        symbol = pool.submit(symbol_run, own_folder(folder, "symbol"))
        block = pool.submit(block_runs, own_folder(folder, "blocks"))
        envelope, staircase_cpu_s = carrier.result()
        transistor_peak_mv, symbol_cpu_s = symbol.result()
        amplifier, noise, threshold, servo, decoder, drift = block.result()

    receiver = receiver_from_runs(envelope, amplifier, noise, threshold, servo, decoder, drift)
    model_peak_mv = peak_mv(receiver, rf.SYMBOL_DBM, rf.SYMBOL_PULSE_US)

    figures = {
        **{f"envelope_{-pin_dbm:.0f}dbm_mv": level for pin_dbm, level in zip(envelope.pin_dbm, envelope.settled_mv)},
        "ocvs_mv_per_nw": receiver.ocvs_mv_per_nw,
        "compression_nw": receiver.compression_nw,
        "rise_us": receiver.rise_us,
        "fall_us": receiver.fall_us,
        "gain_db": receiver.gain_db,
        "bandwidth_khz": receiver.bandwidth_hz / 1e3,
        "offset_mv": receiver.offset_mv,
        "rest_threshold_mv": rest_threshold_mv(receiver),
        "noise_uv": receiver.noise_uv,
        "band_noise_uv": noise.vn_in_uv,
        "crossing_rate_khz": receiver.crossing_rate_hz / 1e3,
        "strong_weak_ratio": receiver.strong_weak_ratio,
        "weak_slew_mv_per_ms": servo.weak_slew_mv_per_ms,
        "packet_threshold_mv": drift.values["packet_threshold_mv"],
        "drift_mv_per_ms": receiver.drift_mv_per_ms,
        "decision_us": receiver.decision_us,
        "model_peak_mv": model_peak_mv,
        "transistor_peak_mv": transistor_peak_mv,
        "sensitivity_dbm": sensitivity_dbm(receiver),
        "peak_error_pct": peak_error_pct(model_peak_mv, transistor_peak_mv),
    }
    cpu_s = {"staircase": staircase_cpu_s, "symbol": symbol_cpu_s, "amplifier": amplifier.cpu_s,
             "noise": noise.cpu_s, "threshold": threshold.cpu_s, "servo": servo.cpu_s,
             "decoder": decoder.cpu_s, "packet": drift.cpu_s}
    print("model runs, cpu s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu_s.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # for the datasheet's plots; nothing reads it back in a run
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "receiver": asdict(receiver),
              "envelope_pin_dbm": envelope.pin_dbm, "envelope_mv": envelope.settled_mv,
              "transistor_peak_mv": transistor_peak_mv}
    (folder / "receiver.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
