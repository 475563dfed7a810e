"""Bit error rate of an envelope-detector wake-up receiver with an inverter comparator and an RC PWM decoder."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

SYMBOL_US = 50.0
ONE_PULSE_US = 40.0
ZERO_PULSE_US = 10.0
PACKET_BITS = 32


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Receiver:
    ocvs_mv_per_nw: float
    compression_nw: float
    rise_us: float
    fall_us: float
    gain_db: float
    bandwidth_hz: float
    offset_mv: float
    noise_uv: float
    crossing_rate_hz: float
    strong_weak_ratio: float
    drift_mv_per_ms: float
    decision_us: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise ModelError(f"{name} is not a finite number: {value}")
        for name in ("ocvs_mv_per_nw", "compression_nw", "rise_us", "fall_us", "bandwidth_hz",
                     "noise_uv", "crossing_rate_hz", "strong_weak_ratio", "decision_us"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)}")


def available_nw(pin_dbm):
    return 1e6 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)


# square law at low power, linear law far above the compression power
def envelope_mv(receiver, pin_dbm):
    power = available_nw(pin_dbm)
    return receiver.ocvs_mv_per_nw * power / np.sqrt(1 + power / receiver.compression_nw)


def servo_quantile(strong_weak_ratio):
    return norm.ppf(strong_weak_ratio / (1 + strong_weak_ratio))


# the servo parks vout where the strong side's duty balances the weak side's, which puts the
# rest level z sigma nearer the comparator than the replica's noise-free trip
def rest_threshold_mv(receiver):
    sigma_mv = receiver.noise_uv * 1e-3
    return receiver.offset_mv - servo_quantile(receiver.strong_weak_ratio) * sigma_mv


def packet_drift_mv(receiver, bits=PACKET_BITS):
    return receiver.drift_mv_per_ms * bits * ONE_PULSE_US * 1e-3


def rice_rate_hz(receiver, level_mv):
    sigma_mv = receiver.noise_uv * 1e-3
    return receiver.crossing_rate_hz * np.exp(-level_mv**2 / (2 * sigma_mv**2))


def lag(signal, time_us, rise_us, fall_us):
    step_us = time_us[1] - time_us[0]
    rise = 1 - np.exp(-step_us / rise_us)
    fall = 1 - np.exp(-step_us / fall_us)
    output = np.zeros_like(signal)
    for n in range(1, len(signal)):
        difference = signal[n] - output[n - 1]
        output[n] = output[n - 1] + difference * (rise if difference > 0 else fall)
    return output


def pulse_envelope_mv(receiver, pin_dbm, pulse_us, step_us=0.02):
    """Envelope at the amplifier input, and as the comparator sees it through the amplifier's pole."""
    time_us = np.arange(0, pulse_us + 10 * (receiver.fall_us + 1e6 / receiver.bandwidth_hz / 2 / np.pi), step_us)
    carrier = np.where(time_us < pulse_us, envelope_mv(receiver, pin_dbm), 0.0)
    detector = lag(carrier, time_us, receiver.rise_us, receiver.fall_us)
    amplifier_us = 1e6 / (2 * np.pi * receiver.bandwidth_hz)
    comparator = lag(detector, time_us, amplifier_us, amplifier_us)
    return time_us, detector, comparator


def pulse_errors(receiver, pin_dbm, pulse_us, threshold_mv):
    """Probabilities that a pulse is missed and that it is decided as the wrong symbol."""
    sigma_mv = receiver.noise_uv * 1e-3
    time_us, _, seen = pulse_envelope_mv(receiver, pin_dbm, pulse_us)
    peak = seen.max()
    missed = norm.sf((peak - threshold_mv) / sigma_mv)
    above = np.flatnonzero(seen > threshold_mv)
    if above.size == 0:
        return missed, 0.0
    first, last = above[0], above[-1]
    slope = np.gradient(seen, time_us)
    start_jitter_us = sigma_mv / max(slope[first], 1e-12)
    end_jitter_us = sigma_mv / max(-slope[last], 1e-12)
    width_us = time_us[last] - time_us[first]
    width_sigma_us = np.hypot(start_jitter_us, end_jitter_us)
    margin_us = width_us - receiver.decision_us
    if pulse_us > receiver.decision_us:
        wrong = norm.sf(margin_us / width_sigma_us)
    else:
        wrong = norm.cdf(margin_us / width_sigma_us)
    return missed, wrong


def false_pulse_probability(receiver, gap_us):
    rate = rice_rate_hz(receiver, rest_threshold_mv(receiver))
    return 1 - np.exp(-rate * gap_us * 1e-6)


def symbol_errors(receiver, pin_dbm):
    """Error probabilities of a one and a zero: missed pulse, wrong decision, false pulse in the gap.

    Misses and decisions use the threshold at the end of a packet of ones, where the weak side
    has moved it furthest; false pulses use the threshold at rest, which is the lowest.
    """
    late_threshold = rest_threshold_mv(receiver) + packet_drift_mv(receiver)
    errors = {}
    for symbol, pulse_us in (("one", ONE_PULSE_US), ("zero", ZERO_PULSE_US)):
        missed, wrong = pulse_errors(receiver, pin_dbm, pulse_us, late_threshold)
        false = false_pulse_probability(receiver, SYMBOL_US - pulse_us)
        errors[symbol] = {"missed": missed, "wrong": wrong, "false": false}
    return errors


def bit_error_rate(receiver, pin_dbm):
    total = 0.0
    for parts in symbol_errors(receiver, pin_dbm).values():
        good = (1 - parts["missed"]) * (1 - parts["wrong"]) * (1 - parts["false"])
        total += 0.5 * (1 - good)
    return total


def sensitivity_dbm(receiver, target=1e-3, low_dbm=-90.0, high_dbm=-20.0):
    """Lowest available power with a bit error rate of at most target.

    The rate rises again for strong pulses, whose stretch turns zeros into ones, so the search
    walks up from low_dbm and refines the first step that meets the target.
    """
    def excess(pin_dbm):
        return np.log10(max(bit_error_rate(receiver, pin_dbm), 1e-300)) - np.log10(target)

    grid = np.arange(low_dbm, high_dbm + 0.25, 0.5)
    if excess(grid[0]) <= 0:
        raise ModelError(f"the bit error rate is within {target:g} already at {low_dbm} dBm")
    for below, above in zip(grid[:-1], grid[1:]):
        if excess(above) <= 0:
            return brentq(excess, below, above, xtol=0.01)
    raise ModelError(f"the bit error rate stays above {target:g} from {low_dbm} to {high_dbm} dBm")


def peak_mv(receiver, pin_dbm, pulse_us=ONE_PULSE_US):
    _, detector, _ = pulse_envelope_mv(receiver, pin_dbm, pulse_us)
    return detector.max()


def received_bits(receiver, pin_dbm, sent_bits, rng):
    """Bits at successive rising edges of rx_clk for a stream sent at pin_dbm.

    A missed pulse gives no clock edge, a wrong decision flips the bit, and a false pulse in a
    gap is a short pulse, so it adds a zero.
    """
    errors = symbol_errors(receiver, pin_dbm)
    received = []
    for bit in sent_bits:
        if bit not in (0, 1):
            raise ModelError(f"a sent bit must be 0 or 1, not {bit!r}")
        parts = errors["one" if bit else "zero"]
        if rng.random() >= parts["missed"]:
            received.append(bit ^ int(rng.random() < parts["wrong"]))
        if rng.random() < parts["false"]:
            received.append(0)
    return received


# the model bench at tt on the extracted core (doc/runs/model.txt), for benches with no corner
TYPICAL = Receiver(
    ocvs_mv_per_nw=0.7671,
    compression_nw=1492.0,
    rise_us=0.479,
    fall_us=0.585,
    gain_db=23.28,
    bandwidth_hz=85.73e3,
    offset_mv=3.693,
    noise_uv=99.83,
    crossing_rate_hz=84.53e3,
    strong_weak_ratio=297.95,
    drift_mv_per_ms=0.3805,
    decision_us=23.81,
)
