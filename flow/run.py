#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lahra_correlator.sdc"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
DRC_SOURCES = re.compile(r"^\s+srcs: \S.*$")
DRC_BOX = re.compile(
    rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$"
)
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
UNROUTED_LINE = re.compile(r"^unrouted nets: (\d+)\s*$")
DERATE_LINE = re.compile(rf"^set_timing_derate -(early|late) ({NUMBER})\s*$")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# report parsing

def worst_slack(text, corner):
    starts = 0
    slacks = []
    corners = []
    for line in text.splitlines():
        if line.startswith("Startpoint: "):
            starts += 1
        if "slack (" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed slack line: {line.strip()}")
            slack = float(match.group(1))
            if match.group(1).startswith("-") != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack and verdict disagree: {line.strip()}")
            slacks.append(slack)
        match = CORNER_LINE.match(line)
        if match:
            corners.append(match.group(1))
    if not slacks:
        raise ReportError(f"no path slack in the {corner} report")
    if starts != len(slacks):
        raise ReportError(f"{starts} paths and {len(slacks)} slacks in the {corner} report")
    if corners != [corner] * len(slacks):
        raise ReportError(f"paths of corners {corners} in the {corner} report")
    return min(slacks)


def worst_of_corners(slacks):
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no slack at corner {', '.join(missing)}")
    return min(slacks[corner] for corner in CORNERS)


def drc_count(text):
    entries = []
    for line in text.splitlines():
        if line.startswith("violation type: "):
            entries.append(False)
        elif entries and DRC_SOURCES.match(line):
            continue
        elif entries and DRC_BOX.match(line):
            entries[-1] = True
        elif line.strip():
            raise ReportError(f"unparsed routing check line: {line.strip()}")
    if not all(entries):
        raise ReportError("a routing violation without its box")
    return len(entries)


def single_count(text, pattern, what):
    counts = [int(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise ReportError(f"{len(counts)} {what} counts in the timing log, expected one")
    return counts[0]


def check_derate(text):
    found = {}
    for line in text.splitlines():
        match = DERATE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if found != DERATE:
        raise ReportError(f"derate in the final constraints is {found}, expected {DERATE}")


def check_constraints(text):
    if text.strip():
        raise ReportError("check_setup: " + " / ".join(text.strip().splitlines()[:5]))


def figures(flow_reports, flow_results, final):
    check_derate(read_report(Path(flow_results) / "6_final.sdc"))
    check_constraints(read_report(Path(final) / "check_setup.rpt"))
    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner] = worst_slack(read_report(Path(final) / f"{corner}_setup.rpt"), corner)
        hold[corner] = worst_slack(read_report(Path(final) / f"{corner}_hold.rpt"), corner)
    log = read_report(Path(final) / "final_timing.log")
    violations = (
        drc_count(read_report(Path(flow_reports) / "5_route_drc.rpt"))
        + single_count(log, ANTENNA_LINE, "antenna")
        + single_count(log, UNROUTED_LINE, "unrouted net")
    )
    return setup, hold, violations


# flow

def output_folder(arguments):
    if len(arguments) > 1:
        raise ReportError("usage: flow/run.py [OUTPUT_FOLDER]")
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise ReportError("no output folder: give one or set SIGNOFF_DIR")
    folder = folder.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise ReportError(f"{folder} is in the source tree; use a folder under build/ or outside")
    return folder


def make_variables(environment, folder, names):
    command = [
        "make", "-s", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
    ] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if result.returncode != 0 or set(values) != set(names):
        raise ReportError(f"make could not read the flow configuration: {result.stderr.strip()}")
    return values


def run_flow(folder):
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    folder.mkdir(parents=True, exist_ok=True)

    # a stale run would be taken as up to date by make
    for name in ("logs", "objects", "reports", "results", "final"):
        shutil.rmtree(folder / name, ignore_errors=True)

    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(
            ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "NUM_CORES=2", "finish"],
            cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))

    names = ["RESULTS_DIR", "REPORTS_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = make_variables(environment, folder, names)
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        if not variables[name] or not all(Path(file).is_file() for file in variables[name].split()):
            raise ReportError(f"{name} names no Liberty file: {variables[name]!r}")

    final = folder / "final"
    final.mkdir()
    environment.update(
        RESULTS_DIR=variables["RESULTS_DIR"],
        REPORT_DIR=str(final),
        TIMING_SDC=str(SDC),
        SLOW_LIB_FILES=variables["SLOW_LIB_FILES"],
        FAST_LIB_FILES=variables["FAST_LIB_FILES"],
    )
    with open(final / "final_timing.log", "w") as log:
        result = subprocess.run(
            [variables["OPENROAD_EXE"], "-no_init", "-threads", "2", "-exit", str(TIMING_SCRIPT)],
            cwd=final, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        tail = (final / "final_timing.log").read_text(errors="replace").splitlines()[-20:]
        raise ReportError("the final timing run failed:\n" + "\n".join(tail))
    return variables["REPORTS_DIR"], variables["RESULTS_DIR"], final


def main(arguments):
    try:
        folder = output_folder(arguments)
        setup, hold, violations = figures(*run_flow(folder))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    print(f"setup_slack_ns = {worst_of_corners(setup):.4f}")
    print(f"hold_slack_ns = {worst_of_corners(hold):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
