import importlib.util
import os
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import spice
from model.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
LMATCH = ROOT / "benches" / "lmatch.spice"
BURST_MEASURE = ROOT / "benches" / "burst_measure.py"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

BAND_LOW_HZ = 100.0
BAND_HIGH_HZ = 1e6
NOISE_HIGH_HZ = 200e3


@dataclass
class Amplifier:
    gain_db: float
    bandwidth_hz: float
    frequency_hz: numpy.ndarray
    gain_v_per_v: numpy.ndarray
    cpu_s: float


@dataclass
class Threshold:
    threshold_mv: float
    rest_mv: float
    cpu_s: float


@dataclass
class Noise:
    frequency_hz: numpy.ndarray
    density_v2_per_hz: numpy.ndarray
    vn_in_uv: float
    vn_density_uv: float
    cpu_s: float


@dataclass
class Servo:
    weak_slew_mv_per_ms: float
    strong_na: float
    weak_pa: float
    strong_weak_ratio: float
    cpu_s: float


@dataclass
class Decoder:
    decision_min_us: float
    decision_max_us: float
    symbols_ok: int
    cpu_s: float


# measurements

def bandwidth(frequency_hz, gain_v_per_v):
    """Peak gain in dB and the frequency where the gain last falls through 3 dB below it."""
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    gain_v_per_v = numpy.asarray(gain_v_per_v, dtype=float)
    if frequency_hz.shape != gain_v_per_v.shape or frequency_hz.size < 2:
        raise SpiceError("the response needs two or more points, one gain a frequency")
    if not (numpy.isfinite(gain_v_per_v).all() and (gain_v_per_v > 0).all()):
        raise SpiceError("the response has a gain that is zero, negative or not finite")
    if not (frequency_hz > 0).all() or not (numpy.diff(frequency_hz) > 0).all():
        raise SpiceError("the response frequencies must be positive and increasing")

    gain_db = 20 * numpy.log10(gain_v_per_v)
    peak_db = gain_db.max()
    level_db = peak_db - 3.0
    above = gain_db > level_db
    falls = numpy.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0 or above[-1]:
        raise SpiceError(f"the gain does not fall 3 dB below its {peak_db:.2f} dB peak within the sweep")

    # interpolated in log frequency, where a pole's roll-off is straight
    index = falls[-1]
    log_frequency = numpy.log10(frequency_hz[index:index + 2])
    fraction = (level_db - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
    return peak_db, 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))


def band(frequency_hz, values, low_hz, high_hz):
    """The points from low_hz to high_hz, which must both be grid points."""
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    inside = (frequency_hz >= low_hz * (1 - 1e-6)) & (frequency_hz <= high_hz * (1 + 1e-6))
    if not inside.any():
        raise SpiceError(f"no point between {low_hz:g} and {high_hz:g} Hz")
    first, last = frequency_hz[inside][[0, -1]]
    if abs(first / low_hz - 1) > 1e-6 or abs(last / high_hz - 1) > 1e-6:
        raise SpiceError(f"the grid runs from {first:g} to {last:g} Hz, not from {low_hz:g} to {high_hz:g} Hz")
    return frequency_hz[inside], numpy.asarray(values, dtype=float)[inside]


def integrate_density(frequency_hz, density, low_hz, high_hz):
    """Integral of a density from low_hz to high_hz, taking it as a power law between grid points."""
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or frequency_hz.size < 2:
        raise SpiceError("the density needs two or more points, one value a frequency")
    if not (numpy.isfinite(density).all() and (density > 0).all()):
        raise SpiceError("the density has a value that is zero, negative or not finite")
    if not (frequency_hz > 0).all() or not (numpy.diff(frequency_hz) > 0).all():
        raise SpiceError("the density frequencies must be positive and increasing")
    if not frequency_hz[0] * (1 - 1e-9) <= low_hz < high_hz <= frequency_hz[-1] * (1 + 1e-9):
        raise SpiceError(f"the band {low_hz:g} to {high_hz:g} Hz is not inside the grid "
                         f"{frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz")

    total = 0.0
    for index in range(frequency_hz.size - 1):
        f1, f2 = frequency_hz[index:index + 2]
        start, stop = max(f1, low_hz), min(f2, high_hz)
        if stop <= start:
            continue
        exponent = numpy.log(density[index + 1] / density[index]) / numpy.log(f2 / f1)
        scale = density[index] / f1**exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * numpy.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return total


def ngspice_input_noise(frequency_hz, output_density, input_density, low_hz, high_hz):
    """Input noise power from low_hz to the last grid point at or below high_hz, as ngspice sums inoise_total.

    ngspice integrates each interval's output density as a power law and refers it to the input
    with the gain at the interval's upper point, so where the gain falls this reads above the
    integral of the input density itself.
    """
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    output_density = numpy.asarray(output_density, dtype=float)
    input_density = numpy.asarray(input_density, dtype=float)
    if not (frequency_hz.shape == output_density.shape == input_density.shape):
        raise SpiceError("the frequencies and the two densities differ in length")
    for name, density in (("output", output_density), ("input", input_density)):
        if not (numpy.isfinite(density).all() and (density > 0).all()):
            raise SpiceError(f"the {name} density has a value that is zero, negative or not finite")

    inside = (frequency_hz >= low_hz * (1 - 1e-6)) & (frequency_hz <= high_hz * (1 + 1e-6))
    if inside.sum() < 2 or abs(frequency_hz[inside][0] / low_hz - 1) > 1e-6:
        raise SpiceError(f"the grid has no interval from {low_hz:g} Hz up to {high_hz:g} Hz")
    first, last = numpy.flatnonzero(inside)[[0, -1]]

    total = 0.0
    for index in range(first, last):
        interval = slice(index, index + 2)
        power = integrate_density(frequency_hz[interval], output_density[interval], *frequency_hz[interval])
        total += power * input_density[index + 1] / output_density[index + 1]
    return total


# amplifier

AMPLIFIER_DECK = """\
vdd vdd 0 {vdd}

* the servo is held at its operating point by a choke at the replica input
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
xamp acp acn vbias vcm start vout vfb vdd 0 lahra_bbamp
lhold vout sense 1e9
xbias sense vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

.control
save vout
ac dec 20 10 10meg
let gain = mag(v(vout))
set wr_singlescale
set wr_vecnames
wrdata amplifier.dat gain
.endc
"""


def amplifier(folder):
    result = spice.run(folder, "amplifier", AMPLIFIER_DECK, data=["amplifier.dat"])
    columns = result.data["amplifier.dat"]
    frequency_hz, gain_v_per_v = columns["frequency"], columns["gain"]
    gain_db, bandwidth_hz = bandwidth(frequency_hz, gain_v_per_v)
    frequency_hz, gain_v_per_v = band(frequency_hz, gain_v_per_v, BAND_LOW_HZ, BAND_HIGH_HZ)
    return Amplifier(gain_db, bandwidth_hz, frequency_hz, gain_v_per_v, result.cpu_s)


# threshold

THRESHOLD_DECK = """\
.param ramp = 50m
.param tramp = 500u
vdd vdd 0 {vdd}
vinp inp 0 pwl(0 0 {tramp} {ramp/2})
vinn inn 0 pwl(0 0 {tramp} {-ramp/2})
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

.control
save vdd inp inn vout xdec.cmp xbias.vcb
op
let cmp0 = v(xdec.cmp)
let half = v(vdd)/2
let vout0 = v(vout)*1e3
echo "vout_rest_mv = $&vout0"
if cmp0 < half
  tran 1u 500u
  meas tran vsup find v(vdd) at=1u
  let half = vsup/2
  let tcross = -1
  meas tran tcross when v(xdec.cmp)=$&half rise=1
else
  alterparam ramp = -50m
  reset
  tran 1u 500u
  meas tran vsup find v(vdd) at=1u
  let half = vsup/2
  let tcross = -1
  meas tran tcross when v(xdec.cmp)=$&half fall=1
end
if tcross < 0
  echo "threshold: the comparator did not switch within the ramp"
  quit 1
end
meas tran vp find v(inp) at=tcross
meas tran vn find v(inn) at=tcross
let vos_mv = (vp - vn)*1e3
echo "vos_mv = $&vos_mv"
.endc
"""


def threshold(folder):
    result = spice.run(folder, "threshold", THRESHOLD_DECK, figures=["vos_mv", "vout_rest_mv"])
    return Threshold(result.values["vos_mv"], result.values["vout_rest_mv"], result.cpu_s)


# noise

NOISE_DECK = """\
.include {lmatch}

vdd vdd 0 {{vdd}}
vsrc srcv 0 0
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias 0 vdd 0 lahra_detector
* differential test input in series with op; it carries no noise of its own
vtest inp op dc 0 ac 1
xamp inp on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

* klu has no noise analysis, so sparse is chosen whatever the header's options say
.options sparse

.control
noise v(vout) vtest dec 20 {low_hz:g} {high_hz:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
"""


def noise(folder):
    deck = NOISE_DECK.format(lmatch=LMATCH, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ)
    result = spice.run(folder, "noise", deck, data=["noise.dat"])
    columns = result.data["noise.dat"]
    frequency_hz, density = band(columns["frequency"], columns["inoise_spectrum"] ** 2, BAND_LOW_HZ, BAND_HIGH_HZ)
    _, output_density = band(columns["frequency"], columns["onoise_spectrum"] ** 2, BAND_LOW_HZ, BAND_HIGH_HZ)
    band_power = ngspice_input_noise(frequency_hz, output_density, density, BAND_LOW_HZ, NOISE_HIGH_HZ)
    vn_in_uv = numpy.sqrt(band_power) * 1e6
    vn_density_uv = numpy.sqrt(integrate_density(frequency_hz, density, BAND_LOW_HZ, NOISE_HIGH_HZ)) * 1e6
    return Noise(frequency_hz, density, vn_in_uv, vn_density_uv, result.cpu_s)


# servo

SLEW_DECK = """\
.param step = 20m
vdd vdd 0 {vdd}
vinp inp 0 pwl(0 0 10u {step/2})
vinn inn 0 pwl(0 0 10u {-step/2})
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder
vbreak sense vout dc 0
xbias sense vbias vcm vfb start vdd 0 lahra_fbbias

.control
tran 10u 3m
meas tran vcb1 find v(xbias.vcb) at=1m
meas tran vcb3 find v(xbias.vcb) at=3m
let weak_slew_mv_per_ms = (vcb1 - vcb3)/2*1e3
echo "weak_slew_mv_per_ms = $&weak_slew_mv_per_ms"
.endc
"""

PUMP_DECK = """\
vdd vdd 0 {vdd}

* the receiver's loop closed, inputs at rest, sets c_b's level
vinp inp 0 0
vinn inn 0 0
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

* a second feedback bias with c_b held at the closed loop's level and the replica input set,
* so the pump's two sides are read as the current into the holding source
vsw sw 0 0
vhold xbias2.vcb 0 0
xamp2 inp inn vbias2 vcm2 start2 vout2 vfb2 vdd 0 lahra_bbamp
xbias2 sw vbias2 vcm2 vfb2 start2 vdd 0 lahra_fbbias

.control
op
let vcb_op = v(xbias.vcb)
let vout_op = v(vout)
alter vhold dc = vcb_op
* each op opens a new plot, so the values carried across are kept as variables
let vlo = vout_op - 0.05
let vhi = vout_op + 0.05
set vlo = "$&vlo"
set vhi = "$&vhi"
alter vsw dc = $vlo
op
let vr_below = v(xbias2.vr)
set vr_below = "$&vr_below"
set iweak = "$&i(vhold)"
alter vsw dc = $vhi
op
let vr_below = $vr_below
let vr_above = v(xbias2.vr)
let half = v(vdd)/2
if vr_below < half or vr_above > half
  echo "servo: the replica did not switch 50 mV either side of the loop's vout"
  quit 1
end
let iweak = $iweak
let istrong = i(vhold)
let strong_na = istrong*1e9
let weak_pa = -iweak*1e12
let ratio = -istrong/iweak
echo "strong_na = $&strong_na"
echo "weak_pa = $&weak_pa"
echo "ratio = $&ratio"
.endc
"""


def servo(folder):
    slew = spice.run(folder, "servo_slew", SLEW_DECK, figures=["weak_slew_mv_per_ms"])
    pump = spice.run(folder, "servo_pump", PUMP_DECK, figures=["strong_na", "weak_pa", "ratio"])
    return Servo(slew.values["weak_slew_mv_per_ms"], pump.values["strong_na"], pump.values["weak_pa"],
                 pump.values["ratio"], slew.cpu_s + pump.cpu_s)


# decoder

DECODER_DECK = """\
.param rest = 0.3
.param swing = 0.1
.param edge = 1.5u
.options gmin=1e-15

vdd vdd 0 {{vdd}}
vdec vdec 0 {{vdd}}
vlogic vlogic 0 {{vlogic}}

* pattern 1101, symbols of 50 us from 20 us
vrest rest 0 {{rest}}
vpattern drive rest pwl(0 0 20u 0 {{20u+edge}} {{-swing}} 60u {{-swing}} {{60u+edge}} 0
+ 70u 0 {{70u+edge}} {{-swing}} 110u {{-swing}} {{110u+edge}} 0
+ 120u 0 {{120u+edge}} {{-swing}} 130u {{-swing}} {{130u+edge}} 0
+ 170u 0 {{170u+edge}} {{-swing}} 210u {{-swing}} {{210u+edge}} 0)
venv env 0 pwl(0 0 20u 0 {{20u+edge}} 1 60u 1 {{60u+edge}} 0
+ 70u 0 {{70u+edge}} 1 110u 1 {{110u+edge}} 0
+ 120u 0 {{120u+edge}} 1 130u 1 {{130u+edge}} 0
+ 170u 0 {{170u+edge}} 1 210u 1 {{210u+edge}} 0)

* amplifier output impedance
rout drive vout 2meg
cout vout 0 0.2p

* bias held at a fixed vout-like level, trim output on a small load
xbias rest vbias vcm vfb start vdd 0 lahra_fbbias
cfb vfb 0 0.1p

xdut vout vbias clk_lv data_lv vdec 0 lahra_decoder
xclk clk_lv rx_clk vdd vlogic 0 lahra_lshift
xdata data_lv rx_data vdd vlogic 0 lahra_lshift
xflop rx_clk rx_data 0 0 vlogic vlogic q {flop}

{flop_netlist}

.control
* rest level at the replica's trip, where the servo holds vout: coarse, then fine
let rest_v = -1
let trip_v = -1
dc vrest 0 0.7 10m
let half = v(vdd)[0]/2
meas dc rest_v when v(xbias.vr)=$&half
meas dc trip_v when v(xdut.cmp)=$&half
if ( rest_v < 0 ) or ( trip_v < 0 ) or ( trip_v > rest_v )
  echo "decoder: replica trip or comparator trip not found below it"
  quit 1
end

* vout falls 50 mV past the comparator's trip, a pulse some 3 mV above the threshold at the input
let swing_v = rest_v - trip_v + 50m
let swing_mv = swing_v*1e3
echo "decoder_swing_mv = $&swing_mv"
* a vector lives in its own plot, so the swing crosses the fine sweep as a variable
set swing_v = $&swing_v
let low = rest_v - 10m
let high = rest_v + 10m
dc vrest $&low $&high 0.5m
let half = v(vdd)[0]/2
let rest_v = -1
meas dc rest_v when v(xbias.vr)=$&half
if rest_v < 0
  echo "decoder: replica trip lost in the fine sweep"
  quit 1
end
alterparam rest = $&rest_v
alterparam swing = $swing_v
reset

save env xdut.cmp clk_lv data_lv rx_clk rx_data
tran 20n 235u 0 50n
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(env) v(xdut.cmp) v(clk_lv) v(data_lv) v(rx_clk) v(rx_data)
.endc
"""


def kit_subcircuit(name):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {library}: {error.strerror}")
    for start, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", name.lower()]:
            break
    else:
        raise SpiceError(f"{library} has no subcircuit {name}")
    for end in range(start, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return "\n".join(lines[start:end + 1])
    raise SpiceError(f"{library}: subcircuit {name} has no .ends")


def load_burst_measure():
    specification = importlib.util.spec_from_file_location("burst_measure", BURST_MEASURE)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def decoder_figures(columns, vdd, vlogic):
    """Decision times and decoded symbols from the decoder run's columns, by the burst bench's measurement."""
    burst_measure = load_burst_measure()
    columns = list(columns.values())
    if len(columns) != len(burst_measure.COLUMNS):
        raise SpiceError(f"the decoder record has {len(columns)} columns, its measurement reads "
                         f"{len(burst_measure.COLUMNS)}")
    waves = dict(zip(burst_measure.COLUMNS, columns))
    try:
        figures = burst_measure.measure(waves, vdd, vlogic)
    except burst_measure.MeasureError as error:
        raise SpiceError(f"decoder: {error}")
    if "decision_min_us" not in figures:
        raise SpiceError("decoder: no decision time was measured (the note above says why)")
    return figures


def decoder(folder):
    burst_measure = load_burst_measure()
    try:
        vdd = burst_measure.read_rail(None, "--vdd", "SIGNOFF_VDD")
        vlogic = burst_measure.read_rail(None, "--vlogic", "SIGNOFF_VLOGIC")
    except burst_measure.MeasureError as error:
        raise SpiceError(f"decoder: {error}")

    deck = DECODER_DECK.format(flop=FLOP, flop_netlist=kit_subcircuit(FLOP))
    result = spice.run(folder, "decoder", deck, data=["decoder.dat"])
    figures = decoder_figures(result.data["decoder.dat"], vdd, vlogic)
    return Decoder(figures["decision_min_us"], figures["decision_max_us"], figures["symbols_ok"], result.cpu_s)
