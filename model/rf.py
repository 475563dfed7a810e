"""Carrier runs of the detector through the match, loaded by the amplifier and its bias."""

from dataclasses import dataclass

import numpy as np

from model.fit import fit_envelope, time_constant_us
from model.receiver import ZERO_PULSE_US, ModelError

CARRIER_HZ = 433.92e6
EDGE_US = 0.1
SAMPLE_NS = 10

# a weak step from zero for the rise, a gap for the fall, then two steps up for the compression.
# -50 dBm is left out, so the symbol run checks the law between the fitted points
STEPS = ((-58.0, 0.0, 4.0), (None, 4.0, 6.5), (-46.0, 6.5, 10.5), (-36.0, 10.5, 14.5))
SETTLE_WINDOW_US = 0.5
SETTLE_TOLERANCE = 0.02

# a zero: its 10 us pulse is some twenty rise time constants, so its peak is a one's peak, and a
# one's 40 us would cost about 11 cpu minutes more at each corner
SYMBOL_DBM = -50.0
SYMBOL_START_US = 0.5
SYMBOL_PULSE_US = ZERO_PULSE_US
PEAK_WINDOW_US = 0.25

CIRCUIT = """\
.include {lmatch}
brf rf 0 v=v(amplitude)*sin(2*pi*{carrier_hz}*time)
venv amplitude 0 pwl({amplitude})
rsrc rf src 50
xmatch src rfin 0 lahra_lmatch
vdd vdd 0 {{vdd}}
xdet rfin op on vbias start vdd 0 lahra_detector
xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
.nodeset v(vbias)={{vdd-0.3}}
bdet det 0 v=v(op)-v(on)
.save v(det) v(xdet.vg)

* a rectified mV on a carrier of hundreds of mV: the step stays under a twentieth of a carrier
* cycle, and vntol and abstol are tightened for the pA nodes of the gate bias
.options gmin=1e-15 reltol=1e-4 abstol=1e-14 vntol=1e-6
.tran {sample_ns}n {stop_us}u 0 0.1n

.control
set num_threads=1
run

* a failed operating point falls back to a transient one, which can settle with the reference off
let vg_start = -1
meas tran vg_start find v(xdet.vg) at=0
if vg_start < 0.1
  echo "the bias did not start: vg at 0 is $&vg_start V"
  quit 1
end
"""


def peak_volts(pin_dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def amplitude_pwl(segments):
    """Open-circuit source amplitude for segments of (dBm or None for no carrier, start us, end us)."""
    points = [(0.0, 0.0)]
    for pin_dbm, start_us, _ in segments:
        level = 0.0 if pin_dbm is None else peak_volts(pin_dbm)
        if start_us > points[-1][0]:
            points.append((start_us, points[-1][1]))
        points.append((start_us + EDGE_US, level))
    return " ".join(f"{time_us:.4f}u {volts:.6g}" for time_us, volts in points)


def window_average(name, start_us, stop_us):
    return f"""\
let {name} = -1e9
meas tran {name} avg v(det) from={start_us:.4f}u to={stop_us:.4f}u
if {name} < -1e8
  echo "measure {name} failed"
  quit 1
end
let {name}_mv = {name}*1e3
echo "{name}_mv = $&{name}_mv"
"""


def staircase_deck(lmatch):
    deck = CIRCUIT.format(lmatch=lmatch, carrier_hz=CARRIER_HZ, amplitude=amplitude_pwl(STEPS),
                          sample_ns=SAMPLE_NS, stop_us=STEPS[-1][2])
    for index, (pin_dbm, _, end_us) in enumerate(STEPS):
        if pin_dbm is not None:
            deck += window_average(f"step{index}_late", end_us - SETTLE_WINDOW_US, end_us)
            deck += window_average(f"step{index}_early", end_us - 2 * SETTLE_WINDOW_US, end_us - SETTLE_WINDOW_US)
    deck += "linearize det\nset wr_singlescale\nset wr_vecnames\nwrdata staircase.dat det\nquit 0\n.endc\n.end\n"
    return deck


def symbol_deck(lmatch):
    end_us = SYMBOL_START_US + SYMBOL_PULSE_US
    segments = ((SYMBOL_DBM, SYMBOL_START_US, end_us), (None, end_us, end_us + 0.5))
    deck = CIRCUIT.format(lmatch=lmatch, carrier_hz=CARRIER_HZ, amplitude=amplitude_pwl(segments),
                          sample_ns=SAMPLE_NS, stop_us=end_us + 0.5)
    # the peak of the baseband, read as the largest average over windows shorter than the rise
    deck += f"""\
let peak = -1e9
let from = {SYMBOL_START_US}u
while from < {end_us + 0.5 - PEAK_WINDOW_US}u
  let to = from + {PEAK_WINDOW_US}u
  let level = -1e9
  meas tran level avg v(det) from=$&from to=$&to
  if level < -1e8
    echo "symbol: a window measure failed"
    quit 1
  end
  if level > peak
    let peak = level
  end
  let from = to
end
let peak_mv = peak*1e3
echo "peak_mv = $&peak_mv"
linearize det
set wr_singlescale
set wr_vecnames
wrdata symbol.dat det
quit 0
.endc
.end
"""
    return deck


@dataclass(frozen=True)
class Envelope:
    pin_dbm: tuple
    settled_mv: tuple
    ocvs_mv_per_nw: float
    compression_nw: float
    rise_us: float
    fall_us: float


def read_staircase(figures, time_s, det_v):
    """Envelope law and time constants from the staircase run's figures and its sampled output."""
    powers, levels = [], []
    for index, (pin_dbm, _, _) in enumerate(STEPS):
        if pin_dbm is None:
            continue
        late = figures[f"step{index}_late_mv"]
        early = figures[f"step{index}_early_mv"]
        if late <= 0 or abs(late - early) > SETTLE_TOLERANCE * late:
            raise ModelError(f"the step at {pin_dbm} dBm did not settle: {early:.4g} then {late:.4g} mV")
        powers.append(pin_dbm)
        levels.append(late)
    ocvs, compression = fit_envelope(powers, levels)
    time_us = np.asarray(time_s) * 1e6
    det_mv = np.asarray(det_v) * 1e3
    rise_us = time_constant_us(time_us, det_mv, STEPS[0][1] + EDGE_US, STEPS[0][2])
    fall_us = time_constant_us(time_us, det_mv, STEPS[1][1] + EDGE_US, STEPS[1][2])
    return Envelope(tuple(powers), tuple(levels), ocvs, compression, rise_us, fall_us)
