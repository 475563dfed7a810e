import math
from pathlib import Path

import pytest

from model import spice
from model.blocks import bandwidth
from model.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "model_header.spice"
NETLIST = CASES / "model_cells.spice"

DIVIDER = """\
vtop top 0 {vdd}
xdivider top mid 0 divider
.control
op
let level_mv = v(mid)*1e3
echo "level_mv = $&level_mv"
"""


def run(tmp_path, body, **options):
    return spice.run(tmp_path, "case", body, header=HEADER, netlist=NETLIST, **options)


def divider(*lines):
    return DIVIDER + "".join(line + "\n" for line in lines) + ".endc\n"


# good runs

def test_figure_through_header_and_netlist(tmp_path):
    result = run(tmp_path, divider(), figures=["level_mv"])

    assert result.values["level_mv"] == pytest.approx(450.0, rel=1e-6)
    assert result.cpu_s >= 0
    assert result.log == tmp_path / "case.log"
    assert "level_mv = " in result.log.read_text()


def test_deck_layout(tmp_path):
    result = run(tmp_path, divider())
    lines = result.deck.read_text().splitlines()

    assert lines[0] == "lahra case block run"
    assert lines[1] == f".include {HEADER.resolve()}"
    assert lines[2] == f".include {NETLIST.resolve()}"
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[-1] == ".end"


def test_known_first_order_response(tmp_path):
    body = """\
vin in 0 dc 0 ac 1
xlowpass in out 0 lowpass
.control
ac dec 20 10 10meg
let gain = mag(v(out))
set wr_singlescale
set wr_vecnames
wrdata lowpass.dat gain
.endc
"""
    result = run(tmp_path, body, data=["lowpass.dat"])
    columns = result.data["lowpass.dat"]
    gain_db, bandwidth_hz = bandwidth(columns["frequency"], columns["gain"])

    assert list(columns) == ["frequency", "gain"]
    assert gain_db == pytest.approx(0.0, abs=0.01)
    assert bandwidth_hz == pytest.approx(100e3 * math.sqrt(10**0.3 - 1), rel=0.003)


# failed runs

def test_nonzero_exit(tmp_path):
    with pytest.raises(SpiceError, match="exited with 1"):
        run(tmp_path, divider("quit 1"))


def test_failed_measure(tmp_path):
    with pytest.raises(SpiceError, match="failed measure"):
        run(tmp_path, divider("dc vtop 0 0.6 0.1", "meas dc never when v(mid)=2"))


def test_error_in_log(tmp_path):
    with pytest.raises(SpiceError, match="error"):
        run(tmp_path, divider('echo "other_mv = $&nosuch"'))


def test_missing_vector(tmp_path):
    with pytest.raises(SpiceError):
        run(tmp_path, divider("let other = v(nosuch)*2"))


def test_missing_figure(tmp_path):
    with pytest.raises(SpiceError, match="prints no vos_mv"):
        run(tmp_path, divider(), figures=["level_mv", "vos_mv"])


@pytest.mark.parametrize("text", ["4.5.0", "12abc", "nan", "inf", ""])
def test_garbled_figure(tmp_path, text):
    with pytest.raises(SpiceError, match="level_mv|other_mv"):
        run(tmp_path, divider(f'echo "other_mv = {text}"'), figures=["level_mv"])


def test_figure_printed_twice(tmp_path):
    with pytest.raises(SpiceError, match="printed twice"):
        run(tmp_path, divider('echo "level_mv = 1"'))


def test_missing_data_file(tmp_path):
    # an old file of the same name must not be taken for this run's
    (tmp_path / "stale.dat").write_text(" frequency gain\n 1 2\n 2 3\n")

    with pytest.raises(SpiceError, match="cannot read"):
        run(tmp_path, divider(), data=["stale.dat"])
    assert not (tmp_path / "stale.dat").exists()


def test_missing_simulator(tmp_path):
    with pytest.raises(SpiceError, match="cannot run"):
        run(tmp_path, divider(), command=str(tmp_path / "nongspice"))


def test_missing_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    with pytest.raises(SpiceError, match="SIGNOFF_HEADER is not set"):
        spice.run(tmp_path, "case", divider(), netlist=NETLIST)
    with pytest.raises(SpiceError, match="no file"):
        spice.run(tmp_path, "case", divider(), header=tmp_path / "header.spice", netlist=NETLIST)


def test_deck_name_stays_in_folder(tmp_path):
    with pytest.raises(SpiceError, match="no run folder"):
        run(tmp_path / "sub", divider())
    with pytest.raises(SpiceError, match="plain file name"):
        spice.run(tmp_path, "../case", divider(), header=HEADER, netlist=NETLIST)


# data files

def test_read_data_columns():
    columns = spice.read_data(CASES / "burst_pwl.dat")

    assert list(columns) == ["time", "env", "cmp", "clk_lv", "data_lv", "rx_clk", "rx_data"]
    assert columns["time"][0] == 0.0
    assert columns["rx_clk"][0] == pytest.approx(1.8)


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_garbled.dat", "cannot be read"),
        ("model_one_row.dat", "1 data rows"),
        ("model_no_header.dat", "not a header"),
        ("model_complex.dat", "repeated vector names"),
        ("model_extra_column.dat", "cannot be read"),
        ("model_time_back.dat", "does not increase"),
        ("model_nan.dat", "not finite"),
        ("absent.dat", "cannot read"),
    ],
)
def test_read_data_rejects(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_data(CASES / name)


@pytest.mark.parametrize(
    "line, meaning",
    [
        (" meas tran tcross when v(xdec.cmp)=0.3 rise=1 failed!", "failed measure"),
        ("Error: measure  tcross  when(WHEN) : out of interval", "failed measure"),
        ("Note: Transient op started", "transient one"),
        ("doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-21: cause unrecorded.", "too small"),
        ("tran simulation(s) aborted", "aborted"),
        ("Warning from checkvalid: vector tcross is not available or has zero length.", "missing vector"),
        ("ERROR: could not find a valid modelname", "error"),
    ],
)
def test_log_failures(line, meaning):
    with pytest.raises(SpiceError, match=meaning):
        spice.check_log(f"Circuit: case\n\n{line}\nvos_mv = 3.69\n", "case.log")
    spice.check_log("Circuit: case\n\nNote: Dynamic gmin stepping completed\nvos_mv = 3.69\n", "case.log")
