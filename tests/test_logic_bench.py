import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

EXPECTED = {"reset": 5, "stream -60 dBm seed 1": 4}

CLEAN = """\
case reset: 5 checks, 0 failures, wake 1
case stream -60 dBm seed 1: 4 checks, 0 failures, wake 0
summary: 9 checks, 0 failures
"""

TWO_FAILURES = """\
FAIL reset: after a rising edge, wake 0, expected 1 after 32 bits since reset at 18.241 us
case reset: 5 checks, 1 failures, wake 1
FAIL stream -60 dBm seed 1: wake went x at 1.000 us
case stream -60 dBm seed 1: 4 checks, 1 failures, wake 0
summary: 9 checks, 2 failures
"""


def test_clean_summary():
    failures, wakes = logic.read_summary(CLEAN, EXPECTED)

    assert failures == 0
    assert wakes == {"reset": 1, "stream -60 dBm seed 1": 0}


def test_failures_counted_in_every_case():
    failures, _ = logic.read_summary(TWO_FAILURES, EXPECTED)

    assert failures == 2


def test_one_failure():
    text = TWO_FAILURES.replace("FAIL stream -60 dBm seed 1: wake went x at 1.000 us\n", "")
    text = text.replace("4 checks, 1 failures", "4 checks, 0 failures").replace("2 failures", "1 failures")

    failures, _ = logic.read_summary(text, EXPECTED)

    assert failures == 1


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("summary: 9 checks, 0 failures\n", ""),
    CLEAN.replace("summary: 9 checks, 0 failures", "summary: 9 checks, none"),
    CLEAN.replace("summary: 9 checks", "summary: nine checks"),
    CLEAN + "summary: 9 checks, 0 failures\n",
    CLEAN + "case reset: 5 checks, 0 failures, wake 1\n",
])
def test_missing_or_garbled_summary(text):
    with pytest.raises(logic.BenchError):
        logic.read_summary(text, EXPECTED)


def test_summary_must_agree_with_cases():
    with pytest.raises(logic.BenchError, match="summary gives"):
        logic.read_summary(CLEAN.replace("summary: 9 checks", "summary: 8 checks"), EXPECTED)
    with pytest.raises(logic.BenchError, match="summary gives"):
        logic.read_summary(TWO_FAILURES.replace("2 failures", "1 failures"), EXPECTED)


def test_fewer_checks_than_expected():
    text = CLEAN.replace("5 checks", "4 checks").replace("9 checks", "8 checks")

    with pytest.raises(logic.BenchError, match="made 4 checks, 5 expected"):
        logic.read_summary(text, EXPECTED)


def test_missing_and_unexpected_cases():
    with pytest.raises(logic.BenchError, match="cases not run: word sent lsb first"):
        logic.read_summary(CLEAN, {**EXPECTED, "word sent lsb first": 69})
    with pytest.raises(logic.BenchError, match="cases not expected: reset"):
        logic.read_summary(CLEAN, {"stream -60 dBm seed 1": 4})


def test_failure_lines_must_match_counts():
    with pytest.raises(logic.BenchError, match="prints 0"):
        logic.read_summary(CLEAN.replace("5 checks, 0 failures", "5 checks, 1 failures")
                           .replace("0 failures\n", "1 failures\n"), EXPECTED)
    with pytest.raises(logic.BenchError, match="prints 1"):
        logic.read_summary("FAIL reset: wake went x at 1.000 us\n" + CLEAN, EXPECTED)


@pytest.mark.parametrize("line", [
    "failures = 0",
    "ERROR: cannot open streams.txt",
    "FAIL no colon here",
    "case reset: 5 checks, 0 failures",
])
def test_stray_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.read_summary(line + "\n" + CLEAN, EXPECTED)


def test_stream_file_and_check_count(tmp_path):
    streams = [
        {"power_dbm": -54, "seed": 2, "id_code": 0x0f3a5c21, "max_errors": 3, "bits": [1, 0, 0, 1, 1]},
        {"power_dbm": -60, "seed": 2, "id_code": 0xffffffff, "max_errors": 31, "bits": []},
    ]
    path = tmp_path / "streams.txt"

    logic.write_streams(path, streams)
    expected = logic.expected_checks(streams)

    assert path.read_text() == "streams 2\nstream -54 2 0f3a5c21 3 5\n1 0 0 1 1\nstream -60 2 ffffffff 31 0\n\n"
    assert expected["stream -54 dBm seed 2"] == 5 + logic.CASE_CHECKS
    assert expected["stream -60 dBm seed 2"] == logic.CASE_CHECKS
    assert len(expected) == len(logic.DIRECTED_CHECKS) + 2


@pytest.mark.parametrize("bits", [[0, 1, 2], [0, 1, 0.5], [0, None]])
def test_model_bits_not_binary(bits):
    with pytest.raises(logic.BenchError):
        logic.checked_bits(bits, "stream -45 dBm seed 1")


def test_missing_stream_file(tmp_path):
    with pytest.raises(logic.BenchError, match="no stream file"):
        logic.run_testbench(tmp_path, tmp_path / "streams.txt")


def test_unreadable_stream_file(tmp_path):
    path = tmp_path / "streams.txt"
    path.write_text("streams 1\nstream -45 1 8f3a5c21 2 3\n1 x 0\n")

    with pytest.raises(logic.BenchError, match="vvp exited"):
        logic.run_testbench(tmp_path, path)


def test_no_output_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert logic.main([]) == 1
    assert logic.main([str(ROOT / "tb")]) == 1


def test_missing_simulator(tmp_path, monkeypatch):
    path = tmp_path / "streams.txt"
    path.write_text("streams 0\n")
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)

    with pytest.raises(logic.BenchError, match="vvp is not on the PATH"):
        logic.run_testbench(tmp_path, path)
