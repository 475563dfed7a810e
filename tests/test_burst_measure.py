import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest


ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "burst_measure.py"
CASES = ROOT / "tests" / "cases"
VDD = 0.6
VLOGIC = 1.8
HEADER = "time env cmp clk_lv data_lv rx_clk rx_data"
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


# synthetic burst, times in us
# default figures worked by hand from the toggle times below
#   cmp high 41, 39.5, 12.2 (zero), 40.3 us
#   decisions 23, 24.5, 22 us
#   rx_clk rises 52.5, 101.5, 123.5, 202 us; rx_data crosses 34.25, 62.05, 86.25, 111.35, 183.45 us
#   setups 18.25, 15.25, 12.15, 18.55 us; holds 9.55, 9.85, 59.95, 28 us

def burst(
    bits=(1, 1, 0, 1),
    widths=None,
    comparator_delays=(1.0, 1.5, 0.8, 1.2),
    stretches=(2.0, 1.0, 3.0, 1.5),
    decisions=(23.0, 24.5, 0.0, 22.0),
    clock_delay=0.3,
    data_delay=0.25,
    start=10.0,
):
    if widths is None:
        widths = [40.0 if bit else 10.0 for bit in bits]
    signals = {
        "env": {"initial": 0, "rail": 1.0, "toggles": []},
        "cmp": {"initial": 0, "rail": VDD, "toggles": []},
        "clk_lv": {"initial": 1, "rail": VDD, "toggles": []},
        "data_lv": {"initial": 0, "rail": VDD, "toggles": []},
    }
    data_high = False
    for index, bit in enumerate(bits):
        pulse_start = start + 50.0 * index
        rise = pulse_start + comparator_delays[index]
        fall = pulse_start + widths[index] + stretches[index]
        signals["env"]["toggles"] += [[pulse_start, 0.1], [pulse_start + widths[index], 0.1]]
        signals["cmp"]["toggles"] += [[rise, 0.05], [fall, 0.05]]
        signals["clk_lv"]["toggles"] += [[rise + 0.2, 0.05], [fall + 0.2, 0.05]]
        if data_high:
            signals["data_lv"]["toggles"].append([rise + 0.3, 0.05])
            data_high = False
        if bit:
            signals["data_lv"]["toggles"].append([rise + decisions[index], 0.05])
            data_high = True

    signals["rx_clk"] = shifted(signals["clk_lv"], clock_delay)
    signals["rx_data"] = shifted(signals["data_lv"], data_delay)
    return signals


def shifted(signal, delay):
    return {
        "initial": signal["initial"],
        "rail": VLOGIC,
        "toggles": [[moment + delay, 0.001] for moment, _ in signal["toggles"]],
    }


def breakpoints(signal, first, last):
    level = signal["initial"]
    times = [first]
    values = [level]
    for moment, edge in sorted(signal["toggles"]):
        times += [moment - edge / 2, moment + edge / 2]
        values += [level, 1 - level]
        level = 1 - level
    times.append(last)
    values.append(level)
    return numpy.array(times) * 1e-6, numpy.array(values) * signal["rail"]


def write_burst(path, signals, first=2.0, last=230.0):
    shapes = {name: breakpoints(signal, first, last) for name, signal in signals.items()}

    # irregular steps, and every breakpoint so that the waveforms are exactly piecewise linear
    generator = numpy.random.default_rng(7)
    steps = generator.uniform(0.005, 0.7, size=2000) * 1e-6
    grid = first * 1e-6 + numpy.cumsum(steps)
    grid = grid[grid < last * 1e-6]
    corners = numpy.concatenate([times for times, _ in shapes.values()])
    time = numpy.unique(numpy.round(numpy.concatenate([grid, corners]), 13))

    columns = [time]
    for name in ("env", "cmp", "clk_lv", "data_lv", "rx_clk", "rx_data"):
        times, values = shapes[name]
        columns.append(numpy.interp(time, times, values))
    rows = numpy.column_stack(columns)
    lines = [HEADER] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def remove_toggles(signal, *moments):
    for moment in moments:
        kept = [toggle for toggle in signal["toggles"] if abs(toggle[0] - moment) > 1e-9]
        assert len(kept) == len(signal["toggles"]) - 1, f"no toggle at {moment}"
        signal["toggles"] = kept


def set_edge(signal, moment, edge):
    for toggle in signal["toggles"]:
        if abs(toggle[0] - moment) < 1e-9:
            toggle[1] = edge
            return
    raise AssertionError(f"no toggle at {moment}")


def run_script(*arguments, environment=None):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update(environment or {})
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=settings,
        cwd=ROOT,
    )


def measure(path, vdd=VDD, vlogic=VLOGIC):
    result = run_script(path, "--vdd", vdd, "--vlogic", vlogic)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match.group(1) not in figures
        figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr


def measure_burst(tmp_path, signals, **window):
    return measure(write_burst(tmp_path / "burst.dat", signals, **window))


# whole burst

def test_clean_burst(tmp_path):
    figures, errors = measure_burst(tmp_path, burst())

    assert errors == ""
    assert figures == pytest.approx(
        {
            "symbols_ok": 4,
            "extra_edges": 0,
            "one_width_min_us": 39.5,
            "zero_width_max_us": 12.2,
            "decision_min_us": 22.0,
            "decision_max_us": 24.5,
            "setup_min_us": 12.15,
            "hold_min_us": 9.55,
            "shifter_delay_max_us": 0.3,
        },
        abs=1e-3,
    )
    assert list(figures)[:2] == ["symbols_ok", "extra_edges"]


def test_ngspice_file():
    # written by ngspice from the same burst as pwl sources, tests/cases/burst_pwl.sp
    figures, errors = measure(CASES / "burst_pwl.dat")

    assert errors == ""
    assert figures == pytest.approx(
        {
            "symbols_ok": 4,
            "extra_edges": 0,
            "one_width_min_us": 39.5,
            "zero_width_max_us": 12.2,
            "decision_min_us": 22.0,
            "decision_max_us": 24.5,
            "setup_min_us": 12.15,
            "hold_min_us": 9.55,
            "shifter_delay_max_us": 0.3,
        },
        abs=1e-3,
    )


def test_rails_from_environment(tmp_path):
    write_burst(tmp_path / "burst.dat", burst())
    result = run_script(environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.6", "SIGNOFF_VLOGIC": "1.8"})

    assert result.returncode == 0, result.stderr
    assert "symbols_ok = 4" in result.stdout.splitlines()


def test_options_override_environment(tmp_path):
    path = write_burst(tmp_path / "burst.dat", burst())

    # a logic rail read as 4 V leaves rx_clk below half the rail, so no symbol decodes
    result = run_script(path, "--vlogic", "4.0", environment={"SIGNOFF_VDD": "0.6", "SIGNOFF_VLOGIC": "1.8"})

    assert result.returncode == 0, result.stderr
    assert "symbols_ok = 0" in result.stdout.splitlines()


# decoding

def test_wrong_one(tmp_path):
    signals = burst()
    remove_toggles(signals["rx_data"], 86.25, 111.35)

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 3
    assert figures["extra_edges"] == 0
    assert "symbol 2 (1)" in errors


def test_wrong_zero(tmp_path):
    signals = burst()
    remove_toggles(signals["rx_data"], 111.35, 183.45)

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 3
    assert "symbol 3 (0)" in errors


def test_envelope_width_sets_the_bit(tmp_path):
    ones_as_zero = burst(widths=(24.5, 40.0, 10.0, 40.0), stretches=(17.5, 1.0, 3.0, 1.5))
    zero_as_one = burst(widths=(40.0, 40.0, 25.5, 40.0))

    first, _ = measure_burst(tmp_path, ones_as_zero)
    second, _ = measure_burst(tmp_path, zero_as_one)

    assert first["symbols_ok"] == 3
    assert second["symbols_ok"] == 3


@pytest.mark.parametrize("centre, expected", [(101.52, 4), (101.48, 3)])
def test_data_level_is_interpolated_at_the_clock_edge(tmp_path, centre, expected):
    # a 4 us fall of rx_data across a 100 ns rise of rx_clk at 101.5 us leaves 0.909 or 0.891 V at the crossing
    signals = burst()
    set_edge(signals["rx_clk"], 101.5, 0.1)
    remove_toggles(signals["rx_data"], 111.35)
    signals["rx_data"]["toggles"].append([centre, 4.0])

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == expected


def test_missing_clock_edge(tmp_path):
    signals = burst()
    remove_toggles(signals["rx_clk"], 62.0, 101.5)

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 3
    assert figures["extra_edges"] == 0
    assert "symbol 2 (1): 0 rising rx_clk edges" in errors


def test_second_clock_edge_in_a_window(tmp_path):
    signals = burst()
    signals["rx_clk"]["toggles"] += [[55.0, 0.001], [55.5, 0.001]]

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 3
    assert figures["extra_edges"] == 0
    assert "symbol 1 (1): 2 rising rx_clk edges" in errors


@pytest.mark.parametrize(
    "glitches, expected",
    [
        ([[4.0, 0.001], [5.0, 0.001]], 1),
        ([[215.0, 0.001], [216.0, 0.001]], 1),
        ([[4.0, 0.001], [5.0, 0.001], [215.0, 0.001], [216.0, 0.001]], 2),
    ],
)
def test_extra_edges_outside_windows(tmp_path, glitches, expected):
    signals = burst()
    signals["rx_clk"]["toggles"] += glitches

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 4
    assert figures["extra_edges"] == expected
    assert "outside the symbol windows" in errors


def test_last_window_ends_50_us_after_its_pulse(tmp_path):
    late = burst(stretches=(2.0, 1.0, 3.0, 10.0))
    inside = burst(stretches=(2.0, 1.0, 3.0, 9.0))

    late_figures, _ = measure_burst(tmp_path, late)
    inside_figures, _ = measure_burst(tmp_path, inside)

    # clock rises at 160 + 40 + stretch + 0.5 us against a window end of 210 us
    assert late_figures["symbols_ok"] == 3
    assert late_figures["extra_edges"] == 1
    assert inside_figures["symbols_ok"] == 4
    assert inside_figures["extra_edges"] == 0


def test_late_clock_edge_falls_in_the_next_window(tmp_path):
    signals = burst()
    remove_toggles(signals["rx_clk"], 52.5)
    signals["rx_clk"]["toggles"].append([61.0, 0.001])

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 2
    assert figures["extra_edges"] == 0


# comparator widths

@pytest.mark.parametrize(
    "stretches, expected",
    [
        ((-1.0, 1.0, 3.0, 1.5), 38.0),
        ((2.0, 1.0, 3.0, 1.5), 39.5),
        ((2.0, 1.0, 3.0, -0.5), 38.3),
    ],
)
def test_one_width_min(tmp_path, stretches, expected):
    figures, _ = measure_burst(tmp_path, burst(stretches=stretches))

    assert figures["one_width_min_us"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize(
    "stretches, expected",
    [
        ((5.0, 1.0, 3.0, 1.5), 14.0),
        ((2.0, 1.0, 3.0, 6.0), 15.0),
    ],
)
def test_zero_width_max(tmp_path, stretches, expected):
    # pattern 0110 puts a zero first and last, 14 and 15 us high
    signals = burst(bits=(0, 1, 1, 0), comparator_delays=(1.0, 1.5, 0.8, 1.0), stretches=stretches, decisions=(0, 23.0, 24.0, 0))

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["zero_width_max_us"] == pytest.approx(expected, abs=1e-3)


def test_one_without_comparator_pulse(tmp_path):
    signals = burst()
    remove_toggles(signals["cmp"], 61.5, 101.0)

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["one_width_min_us"] == 0
    assert "decision_min_us" not in figures
    assert "decision_max_us" not in figures
    assert "symbol 2 (1): no rising cmp crossing" in errors


def test_comparator_chatter_counts_as_the_worst_pulse(tmp_path):
    signals = burst()
    signals["cmp"]["toggles"] += [[30.0, 0.05], [30.4, 0.05], [125.0, 0.05], [140.0, 0.05]]

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["one_width_min_us"] == pytest.approx(19.0, abs=1e-3)
    assert figures["zero_width_max_us"] == pytest.approx(15.0, abs=1e-3)


# decision time

@pytest.mark.parametrize(
    "decisions, low, high",
    [
        ((23.0, 24.5, 0.0, 22.0), 22.0, 24.5),
        ((21.0, 24.5, 0.0, 23.0), 21.0, 24.5),
        ((26.0, 24.5, 0.0, 23.0), 23.0, 26.0),
        ((23.0, 22.5, 0.0, 25.0), 22.5, 25.0),
    ],
)
def test_decision_time(tmp_path, decisions, low, high):
    figures, _ = measure_burst(tmp_path, burst(decisions=decisions))

    assert figures["decision_min_us"] == pytest.approx(low, abs=0.1)
    assert figures["decision_max_us"] == pytest.approx(high, abs=0.1)


def test_one_without_decision(tmp_path):
    signals = burst()
    remove_toggles(signals["data_lv"], 86.0)
    remove_toggles(signals["data_lv"], 111.1)

    figures, errors = measure_burst(tmp_path, signals)

    assert "decision_min_us" not in figures
    assert "no rising data_lv crossing" in errors
    assert figures["symbols_ok"] == 4


def test_burst_of_zeros(tmp_path):
    signals = burst(bits=(0, 0, 0, 0), stretches=(2.0, 1.0, 3.0, 1.5))

    figures, errors = measure_burst(tmp_path, signals)

    assert figures["symbols_ok"] == 4
    assert figures["extra_edges"] == 0
    assert figures["zero_width_max_us"] == pytest.approx(12.2, abs=1e-3)
    for name in ("one_width_min_us", "decision_min_us", "decision_max_us"):
        assert name not in figures
    assert "no ones" in errors


def test_burst_of_ones(tmp_path):
    figures, errors = measure_burst(tmp_path, burst(bits=(1, 1, 1, 1), decisions=(23.0, 24.5, 25.0, 22.0)))

    assert figures["symbols_ok"] == 4
    assert "zero_width_max_us" not in figures
    assert figures["decision_max_us"] == pytest.approx(25.0, abs=1e-3)
    assert "no zeros" in errors


# setup and hold

def test_setup_min_on_first_symbol(tmp_path):
    figures, _ = measure_burst(tmp_path, burst(decisions=(30.0, 24.5, 0.0, 22.0)))

    # rx_data rises at 41.25 us, rx_clk at 52.5 us
    assert figures["setup_min_us"] == pytest.approx(11.25, abs=1e-3)


def test_setup_min_on_last_symbol(tmp_path):
    figures, _ = measure_burst(tmp_path, burst(decisions=(23.0, 24.5, 0.0, 30.0)))

    # rx_data rises at 191.45 us, rx_clk at 202 us
    assert figures["setup_min_us"] == pytest.approx(10.55, abs=1e-3)


def test_setup_from_record_start(tmp_path):
    signals = burst(
        bits=(0, 1, 1, 0),
        comparator_delays=(1.0, 1.5, 0.8, 1.0),
        stretches=(2.0, 1.0, 3.0, 6.0),
        decisions=(0, 23.0, 24.0, 0),
    )

    figures, _ = measure_burst(tmp_path, signals, first=9.0)

    # the first clock rise, at 10 + 10 + 2 + 0.5 us, has no data crossing before it; the other setups are 16.75, 18.45 and 14.95 us
    assert figures["setup_min_us"] == pytest.approx(13.5, abs=1e-3)


def test_hold_min_on_last_symbol(tmp_path):
    signals = burst()
    signals["rx_data"]["toggles"].append([203.0, 0.001])

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["hold_min_us"] == pytest.approx(1.0, abs=1e-3)


def test_hold_to_record_end(tmp_path):
    figures, _ = measure_burst(tmp_path, burst(), last=204.5)

    assert figures["hold_min_us"] == pytest.approx(2.5, abs=1e-3)


def test_hold_falls_with_early_reset(tmp_path):
    signals = burst()
    remove_toggles(signals["rx_data"], 62.05)
    signals["rx_data"]["toggles"].append([53.0, 0.001])

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["hold_min_us"] == pytest.approx(0.5, abs=1e-3)
    assert figures["symbols_ok"] == 4


# level shifters

@pytest.mark.parametrize(
    "signal, moment, delayed, expected",
    [
        ("rx_clk", 11.5, 11.9, 0.7),
        ("rx_clk", 202.0, 202.6, 0.9),
        ("rx_data", 34.25, 34.45, 0.45),
        ("rx_data", 111.35, 111.65, 0.55),
    ],
)
def test_shifter_delay_max(tmp_path, signal, moment, delayed, expected):
    signals = burst()
    remove_toggles(signals[signal], moment)
    signals[signal]["toggles"].append([delayed, 0.001])

    figures, _ = measure_burst(tmp_path, signals)

    assert figures["shifter_delay_max_us"] == pytest.approx(expected, abs=1e-3)


def test_shifter_delay_matches_edge_direction(tmp_path):
    # rx_data rises only after data_lv has fallen again, so data_lv's rise at 86 us has no answer
    signals = burst()
    remove_toggles(signals["rx_data"], 86.25)
    signals["rx_data"]["toggles"].append([111.5, 0.001])

    figures, errors = measure_burst(tmp_path, signals)

    assert "shifter_delay_max_us" not in figures
    assert "rising data_lv crossing at 86.000 us has no matching rx_data crossing" in errors


def test_inverted_shifter_is_not_matched(tmp_path):
    signals = burst()
    signals["rx_data"]["initial"] = 1

    figures, errors = measure_burst(tmp_path, signals)

    assert "shifter_delay_max_us" not in figures
    assert "rising data_lv crossing at 34.000 us has no matching rx_data crossing" in errors


# inputs that must fail

def write_text(tmp_path, text):
    path = tmp_path / "burst.dat"
    path.write_text(text)
    return path


def good_lines(tmp_path):
    return write_burst(tmp_path / "burst.dat", burst()).read_text().splitlines()


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file(tmp_path):
    assert_fails(run_script(tmp_path / "none.dat", "--vdd", VDD, "--vlogic", VLOGIC), "cannot read")


def test_missing_directory_variable():
    assert_fails(run_script("--vdd", VDD, "--vlogic", VLOGIC), "SIGNOFF_DIR is not set")


def test_missing_file_in_directory(tmp_path):
    result = run_script("--vdd", VDD, "--vlogic", VLOGIC, environment={"SIGNOFF_DIR": str(tmp_path)})

    assert_fails(result, "cannot read")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "is empty"),
        ("\n\n", "is empty"),
        (HEADER + "\n", "0 data rows"),
        ("0 0 0 0.6 0 1.8 0\n1e-6 0 0 0.6 0 1.8 0\n", "no header line"),
        ("time env cmp clk_lv data_lv rx_clk\n0 0 0 0.6 0 1.8\n1e-6 0 0 0.6 0 1.8\n", "header has 6 names"),
    ],
)
def test_garbled_file(tmp_path, text, message):
    path = write_text(tmp_path, text)

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), message)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda fields: fields[:6], "6 columns, expected 7"),
        (lambda fields: fields + ["0"], "8 columns, expected 7"),
        (lambda fields: fields[:3] + ["abc"] + fields[4:], "non-numeric value"),
        (lambda fields: fields[:3] + ["1.0.0"] + fields[4:], "non-numeric value"),
        (lambda fields: fields[:5] + ["nan"] + fields[6:], "value is not finite"),
    ],
)
def test_garbled_row(tmp_path, change, message):
    lines = good_lines(tmp_path)
    lines[100] = " ".join(change(lines[100].split()))
    path = write_text(tmp_path, "\n".join(lines) + "\n")

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), f"line 101: {message}")


def test_time_going_back(tmp_path):
    lines = good_lines(tmp_path)
    lines[50], lines[51] = lines[51], lines[50]
    path = write_text(tmp_path, "\n".join(lines) + "\n")

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), "line 52: time does not increase")


def test_time_repeated(tmp_path):
    lines = good_lines(tmp_path)
    lines.insert(60, lines[60])
    path = write_text(tmp_path, "\n".join(lines) + "\n")

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), "line 62: time does not increase")


def test_truncated_file(tmp_path):
    lines = good_lines(tmp_path)
    text = "\n".join(lines[:300]) + "\n" + lines[300][:20]
    path = write_text(tmp_path, text)

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), "line 301")


@pytest.mark.parametrize(
    "arguments, environment, message",
    [
        (["--vlogic", VLOGIC], {}, "give --vdd or set SIGNOFF_VDD"),
        (["--vdd", VDD], {}, "give --vlogic or set SIGNOFF_VLOGIC"),
        ([], {"SIGNOFF_VDD": "0.6", "SIGNOFF_VLOGIC": ""}, "give --vlogic or set SIGNOFF_VLOGIC"),
        ([], {"SIGNOFF_VDD": "0.6V", "SIGNOFF_VLOGIC": "1.8"}, "SIGNOFF_VDD is not a number"),
        (["--vdd", "-0.6", "--vlogic", VLOGIC], {}, "--vdd must be a positive voltage"),
    ],
)
def test_rails_must_be_given(tmp_path, arguments, environment, message):
    path = write_burst(tmp_path / "burst.dat", burst())

    assert_fails(run_script(path, *arguments, environment=environment), message)


def test_no_pulse_in_envelope(tmp_path):
    signals = burst()
    signals["env"]["toggles"] = []

    path = write_burst(tmp_path / "burst.dat", signals)

    assert_fails(run_script(path, "--vdd", VDD, "--vlogic", VLOGIC), "no pulse in env")


def test_decoded_listing():
    result = run_script(str(CASES / "burst_pwl.dat"), "--vdd", str(VDD), "--vlogic", str(VLOGIC), "--decoded")
    assert result.returncode == 0
    listing = [line for line in result.stdout.splitlines() if line.startswith("rx_clk rises")]
    assert [line.split()[-1] for line in listing] == ["1", "1", "0", "1"]
    assert [float(line.split()[3]) for line in listing] == pytest.approx([52.5, 101.5, 123.5, 202.0], abs=0.01)
