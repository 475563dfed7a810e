import math
from pathlib import Path

import numpy
import pytest
from scipy.optimize import brentq

from model import blocks, spice
from model.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"


def log_grid(start, stop, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return start * 10 ** (numpy.arange(count + 1) / per_decade)


SWEEP = log_grid(10, 10e6)


def first_order(frequency, gain, pole_hz):
    return gain / numpy.sqrt(1 + (frequency / pole_hz) ** 2)


def second_order(frequency, gain, natural_hz, quality):
    ratio = frequency / natural_hz
    return gain / numpy.abs(1 - ratio**2 + 1j * ratio / quality)


# gain and bandwidth

def test_first_order_bandwidth():
    # 3 dB below the peak, as the amplifier bench reads it, is a little under the pole
    gain_db, bandwidth_hz = blocks.bandwidth(SWEEP, first_order(SWEEP, 14.56, 85.7e3))

    assert gain_db == pytest.approx(20 * math.log10(14.56), abs=0.01)
    assert bandwidth_hz == pytest.approx(85.7e3 * math.sqrt(10**0.3 - 1), rel=0.003)


def test_peaking_response():
    # the peak lies inside the sweep, so the level is set by it and not by the first point
    gain = second_order(SWEEP, 10.0, 50e3, 2.0)
    peak = gain.max()

    def excess_db(frequency):
        return 20 * math.log10(second_order(frequency, 10.0, 50e3, 2.0) / peak) + 3
    expected_hz = brentq(excess_db, 50e3, 1e6)

    gain_db, bandwidth_hz = blocks.bandwidth(SWEEP, gain)

    assert gain_db == pytest.approx(20 * math.log10(peak))
    assert gain_db > 20 * math.log10(gain[0]) + 5
    assert bandwidth_hz == pytest.approx(expected_hz, rel=0.003)


def test_last_fall_is_taken():
    # a notch at 1 kHz dips below the level and recovers before the roll-off at 100 kHz
    notch = 1 - 0.9 * numpy.exp(-numpy.log(SWEEP / 1e3) ** 2 / 0.1)
    gain = first_order(SWEEP, 10.0, 100e3) * notch

    _, bandwidth_hz = blocks.bandwidth(SWEEP, gain)

    assert bandwidth_hz == pytest.approx(100e3 * math.sqrt(10**0.3 - 1), rel=0.003)


@pytest.mark.parametrize(
    "gain, message",
    [
        (numpy.full(SWEEP.size, 10.0), "does not fall"),
        (first_order(SWEEP, 10.0, 100e3)[::-1], "does not fall"),
        (-first_order(SWEEP, 10.0, 100e3), "zero, negative"),
        (numpy.where(SWEEP > 1e3, numpy.nan, 10.0), "not finite"),
    ],
)
def test_bandwidth_rejects(gain, message):
    with pytest.raises(SpiceError, match=message):
        blocks.bandwidth(SWEEP, gain)


def test_bandwidth_rejects_short_response():
    with pytest.raises(SpiceError, match="two or more points"):
        blocks.bandwidth(SWEEP[:1], numpy.ones(1))


def test_band_slice():
    frequency, values = blocks.band(SWEEP, numpy.arange(SWEEP.size), 100, 1e6)

    assert frequency.size == 81
    assert frequency[0] == pytest.approx(100)
    assert frequency[-1] == pytest.approx(1e6)
    assert values[0] == 20


def test_band_needs_its_ends_on_the_grid():
    with pytest.raises(SpiceError, match="not from 100"):
        blocks.band(log_grid(150, 1e6), numpy.ones(log_grid(150, 1e6).size), 100, 1e6)
    with pytest.raises(SpiceError, match="no point"):
        blocks.band(SWEEP, numpy.ones(SWEEP.size), 20e6, 30e6)


# noise integrals

def test_white_density():
    grid = log_grid(100, 1e6)

    power = blocks.integrate_density(grid, numpy.full(grid.size, 4e-14), 100, 200e3)

    assert power == pytest.approx(4e-14 * (200e3 - 100), rel=1e-9)


def test_flicker_density():
    grid = log_grid(100, 1e6)

    power = blocks.integrate_density(grid, 1e-10 / grid, 100, 200e3)

    assert power == pytest.approx(1e-10 * math.log(2000), rel=1e-9)


def test_rising_density_between_grid_points():
    # a power law is integrated exactly, also from and to frequencies off the grid
    grid = log_grid(100, 1e6, per_decade=5)

    power = blocks.integrate_density(grid, 1e-20 * grid**2, 150, 200e3)

    assert power == pytest.approx(1e-20 * (200e3**3 - 150**3) / 3, rel=1e-9)


@pytest.mark.parametrize(
    "low, high, density, message",
    [
        (50, 200e3, 1e-14, "not inside the grid"),
        (100, 2e6, 1e-14, "not inside the grid"),
        (200e3, 100, 1e-14, "not inside the grid"),
        (100, 200e3, -1e-14, "zero, negative"),
        (100, 200e3, numpy.nan, "not finite"),
    ],
)
def test_integral_rejects(low, high, density, message):
    grid = log_grid(100, 1e6)

    with pytest.raises(SpiceError, match=message):
        blocks.integrate_density(grid, numpy.full(grid.size, density), low, high)


def test_ngspice_rule_with_flat_gain():
    grid = log_grid(100, 1e6)
    input_density = 1e-10 / grid

    power = blocks.ngspice_input_noise(grid, 25 * input_density, input_density, 100, 1e6)

    assert power == pytest.approx(1e-10 * math.log(1e4), rel=1e-9)


@pytest.mark.parametrize("gain_squared, expected", [((1.0, 4.0), 0.25), ((4.0, 1.0), 1.0)])
def test_ngspice_rule_takes_the_upper_gain(gain_squared, expected):
    # one interval with a flat output density: it is referred to the input by the upper point's gain
    grid = numpy.array([1e3, 2e3])
    output_density = numpy.array([1e-12, 1e-12])
    input_density = output_density / numpy.array(gain_squared)

    power = blocks.ngspice_input_noise(grid, output_density, input_density, 1e3, 2e3)

    assert power == pytest.approx(1e-12 * 1e3 * expected, rel=1e-9)


def test_ngspice_rule_stops_at_the_last_grid_point():
    # as the noise bench's sweep from 100 Hz to 200 kHz, which ends at 199.526 kHz
    grid = log_grid(100, 1e6)
    density = numpy.full(grid.size, 1e-14)

    power = blocks.ngspice_input_noise(grid, density, density, 100, 200e3)

    assert power == pytest.approx(1e-14 * (100 * 10 ** (66 / 20) - 100), rel=1e-9)


def test_ngspice_rule_rejects():
    grid = log_grid(100, 1e6)
    density = numpy.full(grid.size, 1e-14)

    with pytest.raises(SpiceError, match="no interval"):
        blocks.ngspice_input_noise(grid, density, density, 150, 200e3)
    with pytest.raises(SpiceError, match="differ in length"):
        blocks.ngspice_input_noise(grid, density[1:], density, 100, 200e3)
    with pytest.raises(SpiceError, match="input density"):
        blocks.ngspice_input_noise(grid, density, -density, 100, 200e3)


# decoder record

def test_decoder_decisions():
    # tests/cases/burst_pwl.sp: the comparator rises at 11.0, 61.5 and 161.2 us in the ones,
    # data_lv at 34.0, 86.0 and 183.2 us
    figures = blocks.decoder_figures(spice.read_data(CASES / "burst_pwl.dat"), 0.6, 1.8)

    assert figures["decision_min_us"] == pytest.approx(22.0, abs=1e-3)
    assert figures["decision_max_us"] == pytest.approx(24.5, abs=1e-3)
    assert figures["symbols_ok"] == 4


def test_decoder_without_decision():
    columns = spice.read_data(CASES / "burst_pwl.dat")
    columns["data_lv"] = numpy.zeros_like(columns["data_lv"])

    with pytest.raises(SpiceError, match="no decision time"):
        blocks.decoder_figures(columns, 0.6, 1.8)


def test_decoder_missing_column():
    columns = spice.read_data(CASES / "burst_pwl.dat")
    del columns["rx_data"]

    with pytest.raises(SpiceError, match="6 columns"):
        blocks.decoder_figures(columns, 0.6, 1.8)


# kit cells

def test_kit_subcircuit(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
        ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nX0 a b c d nfet\n.ends sky130_fd_sc_hd__dfxtp_1\n"
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n"
    )
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    text = blocks.kit_subcircuit("sky130_fd_sc_hd__dfxtp_1")

    assert text.splitlines() == [
        ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q",
        "X0 a b c d nfet",
        ".ends sky130_fd_sc_hd__dfxtp_1",
    ]
    with pytest.raises(SpiceError, match="no subcircuit"):
        blocks.kit_subcircuit("sky130_fd_sc_hd__nokit_1")


def test_kit_library_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    with pytest.raises(SpiceError, match="cannot read"):
        blocks.kit_subcircuit("sky130_fd_sc_hd__dfxtp_1")
