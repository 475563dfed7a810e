import importlib.util
import shutil
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, drc="flow_route_drc.rpt", sdc="flow_final.sdc", setup=None):
    reports = tmp_path / "reports"
    results = tmp_path / "results"
    final = tmp_path / "final"
    for folder in (reports, results, final):
        folder.mkdir()
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / sdc, results / "6_final.sdc")
    (final / "check_setup.rpt").write_text("")
    shutil.copy(CASES / "flow_timing.log", final / "final_timing.log")
    shutil.copy(CASES / (setup or "flow_slow_setup.rpt"), final / "slow_setup.rpt")
    shutil.copy(CASES / "flow_fast_setup.rpt", final / "fast_setup.rpt")
    shutil.copy(CASES / "flow_slow_hold.rpt", final / "slow_hold.rpt")
    shutil.copy(CASES / "flow_fast_hold.rpt", final / "fast_hold.rpt")
    return reports, results, final


# slack

def test_worst_path_group():
    assert flow.worst_slack(case("flow_slow_setup.rpt"), "slow") == pytest.approx(7.3065, abs=1e-6)
    assert flow.worst_slack(case("flow_fast_setup.rpt"), "fast") == pytest.approx(17.0148, abs=1e-6)


def test_hold_slack():
    assert flow.worst_slack(case("flow_slow_hold.rpt"), "slow") == pytest.approx(0.7456, abs=1e-6)
    assert flow.worst_slack(case("flow_fast_hold.rpt"), "fast") == pytest.approx(0.2191, abs=1e-6)


def test_negative_slack_stays_negative():
    assert flow.worst_slack(case("flow_violated_setup.rpt"), "slow") == pytest.approx(-0.4120, abs=1e-6)


@pytest.mark.parametrize("slow, fast, worst", [(7.3065, 17.0148, 7.3065), (0.7456, 0.2191, 0.2191)])
def test_worst_corner_in_either_order(slow, fast, worst):
    assert flow.worst_of_corners({"slow": slow, "fast": fast}) == worst
    assert flow.worst_of_corners({"fast": fast, "slow": slow}) == worst
    assert flow.worst_of_corners({"slow": fast, "fast": slow}) == worst


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_of_corners({"slow": 1.0})


@pytest.mark.parametrize("name", ["flow_truncated_setup.rpt", "flow_garbled_setup.rpt", "flow_no_paths.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case(name), "slow")


def test_report_of_other_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_fast_setup.rpt"), "slow")


def test_verdict_against_sign_fails():
    text = case("flow_slow_hold.rpt").replace("0.7456   slack (MET)", "0.7456   slack (VIOLATED)")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "slow")


# violations

def test_routing_violations_counted():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 3
    assert flow.drc_count("") == 0


def test_garbled_routing_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_count(case("flow_route_drc_garbled.rpt"))


def test_antenna_and_unrouted_counts():
    log = case("flow_timing.log")
    assert flow.single_count(log, flow.ANTENNA_LINE, "antenna") == 2
    assert flow.single_count(log, flow.UNROUTED_LINE, "unrouted net") == 1


def test_missing_or_repeated_count_fails():
    log = case("flow_timing.log")
    with pytest.raises(flow.ReportError):
        flow.single_count(log.replace("unrouted nets: 1\n", ""), flow.UNROUTED_LINE, "unrouted net")
    with pytest.raises(flow.ReportError):
        flow.single_count(log + log, flow.ANTENNA_LINE, "antenna")


# constraints

def test_derate_present():
    flow.check_derate(case("flow_final.sdc"))


@pytest.mark.parametrize("text", [
    case("flow_final_late_only.sdc"),
    case("flow_final.sdc").replace("-late 1.0500", "-late 1.0000"),
])
def test_lost_derate_fails(text):
    with pytest.raises(flow.ReportError):
        flow.check_derate(text)


def test_incomplete_constraints_fail():
    flow.check_constraints("")
    with pytest.raises(flow.ReportError):
        flow.check_constraints("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")


# whole run folder

def test_figures_of_run_folder(tmp_path):
    setup, hold, violations = flow.figures(*run_folder(tmp_path))
    assert setup == pytest.approx({"slow": 7.3065, "fast": 17.0148}, abs=1e-6)
    assert hold == pytest.approx({"slow": 0.7456, "fast": 0.2191}, abs=1e-6)
    assert violations == 3 + 2 + 1


def test_run_folder_with_violated_setup(tmp_path):
    setup, _, _ = flow.figures(*run_folder(tmp_path, setup="flow_violated_setup.rpt"))
    assert flow.worst_of_corners(setup) == pytest.approx(-0.4120, abs=1e-6)


def test_run_folder_without_drc_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.figures(*run_folder(tmp_path, drc=None))


def test_output_in_source_tree_refused():
    with pytest.raises(flow.ReportError):
        flow.output_folder([str(ROOT / "flow")])
    assert flow.output_folder([str(ROOT / "build" / "flow")]) == ROOT / "build" / "flow"
