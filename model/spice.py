import math
import os
import re
import subprocess
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    values: dict
    data: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    deck: Path = None
    log: Path = None


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(.*)$")
NAME = re.compile(r"^[A-Za-z0-9_][\w.-]*$")

# ngspice reports most trouble on stderr and still exits 0, so the log is read for these
LOG_FAILURES = (
    (re.compile(r"^\s*error: measure\b", re.IGNORECASE), "failed measure"),
    (re.compile(r"\bmeas\w*\b.*\bfailed!"), "failed measure"),
    (re.compile(r"^\s*error\b", re.IGNORECASE), "error"),
    (re.compile(r"not available or has zero length"), "missing vector"),
    (re.compile(r"timestep too small", re.IGNORECASE), "time step too small"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "analysis aborted"),
    (re.compile(r"transient op started", re.IGNORECASE), "no operating point, ngspice fell back to a transient one"),
)


def environment_file(variable, given):
    if given is not None:
        path = Path(given)
    else:
        text = os.environ.get(variable)
        if not text:
            raise SpiceError(f"{variable} is not set")
        path = Path(text)
    if not path.is_file():
        raise SpiceError(f"{variable}: no file {path}")
    return path.resolve()


def write_deck(path, name, body, header, netlist):
    lines = body.rstrip("\n").splitlines()

    # one thread a run, whatever the body asks for later
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(index + 1, "set num_threads=1")
            break

    if not lines or lines[-1].strip().lower() != ".end":
        lines.append(".end")
    text = [f"lahra {name} block run", f".include {header}", f".include {netlist}", "", *lines]
    path.write_text("\n".join(text) + "\n")


def check_log(text, log):
    for number, line in enumerate(text.splitlines(), 1):
        for pattern, meaning in LOG_FAILURES:
            if pattern.search(line):
                raise SpiceError(f"{log} line {number}: {meaning}: {line.strip()}")


def parse_figures(text, log):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        name, field_text = match.group(1), match.group(2).strip()
        try:
            value = float(field_text)
        except ValueError:
            raise SpiceError(f"{log} line {number}: {name} is not a number: {field_text!r}")
        if not math.isfinite(value):
            raise SpiceError(f"{log} line {number}: {name} is not finite: {field_text!r}")
        if name in values and values[name] != value:
            raise SpiceError(f"{log} line {number}: {name} printed twice, {values[name]:g} and {value:g}")
        values[name] = value
    return values


def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}")

    if not header:
        raise SpiceError(f"{path}: empty, or no header line of vector names")
    if any(is_number(name) for name in header):
        raise SpiceError(f"{path}: the first line is not a header of vector names")
    if len(set(header)) != len(header):
        raise SpiceError(f"{path}: repeated vector names {header} (a complex vector writes two columns)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = numpy.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise SpiceError(f"{path}: data rows cannot be read: {error}")

    if rows.shape[0] < 2:
        raise SpiceError(f"{path}: {rows.shape[0]} data rows, at least 2 needed")
    if rows.shape[1] != len(header):
        raise SpiceError(f"{path}: {rows.shape[1]} columns, header names {len(header)}")
    if not numpy.isfinite(rows).all():
        raise SpiceError(f"{path}: a value is not finite")
    if not (numpy.diff(rows[:, 0]) > 0).all():
        raise SpiceError(f"{path}: the {header[0]} column does not increase")
    return {name: rows[:, index] for index, name in enumerate(header)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def tail(text, count=15):
    return "\n".join(text.splitlines()[-count:])


def run(folder, name, body, figures=(), data=(), header=None, netlist=None, command="ngspice"):
    """Write folder/NAME.sp around body, run it in batch mode and return its printed figures.

    The deck includes header and netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST unless given). Every
    name in figures must be printed as a "name = value" line, and every file in data must be written
    by wrdata into folder.
    """
    if not NAME.match(name):
        raise SpiceError(f"deck name {name!r} is not a plain file name")
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise SpiceError(f"no run folder {folder}")
    header = environment_file("SIGNOFF_HEADER", header)
    netlist = environment_file("SIGNOFF_NETLIST", netlist)

    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    write_deck(deck, name, body, header, netlist)

    # a file left by an earlier run must not stand in for one this run failed to write
    for file_name in data:
        if not NAME.match(file_name):
            raise SpiceError(f"data file {file_name!r} is not a plain file name")
        (folder / file_name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen([command, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=handle, stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise SpiceError(f"{name}: cannot run {command}: {error.strerror}")

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{name}: {command} exited with {process.returncode}, see {log}:\n{tail(text)}")
    check_log(text, log)

    values = parse_figures(text, log)
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise SpiceError(f"{name}: {log} prints no {', '.join(missing)}")

    records = {file_name: read_data(folder / file_name) for file_name in data}
    return Run(values, records, usage.ru_utime, deck, log)
