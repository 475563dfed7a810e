import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "correlator_tb.sv"
DESIGN = ROOT / "rtl" / "lahra_correlator.sv"

# numpy's BLAS starts a thread a core at import, and the bench shares the machine
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

# model streams
POWERS_DBM = (-60, -54, -51, -45)
SEEDS = (1, 2, 3)
STREAM_MAX_ERRORS = (0, 3, 6)
ID_SEED = 43392
PREAMBLE_BITS = 40
TRAILING_BITS = 16

# checks of a case besides one for each bit: after rst_n falls, after it rises, and idle at the end
CASE_CHECKS = 3

DIRECTED_CHECKS = {
    "reset": 66,
    "exact match 8f3a5c21": 44,
    "exact match ffffffff": 44,
    "exact match 00000001": 44,
    "max_errors 0 with 0 errors": 36,
    "max_errors 0 with 1 error": 36,
    "max_errors 1 with 1 error": 36,
    "max_errors 1 with 2 errors": 36,
    "max_errors 4 with 4 errors": 36,
    "max_errors 4 with 5 errors": 36,
    "max_errors 17 with 17 errors": 36,
    "max_errors 17 with 18 errors": 36,
    "max_errors 30 with 30 errors": 36,
    "max_errors 30 with 31 errors": 36,
    "max_errors 31 with 31 errors": 36,
    "max_errors 31 with 32 errors": 36,
    "max_errors 0 with the last bit wrong": 36,
    "31 bits since reset": 35,
    "31 bits since reset at max_errors 31": 37,
    "wake held after later bits": 108,
    "rst_n asserted in a pulse": 69,
    "rst_n asserted in a gap": 71,
    "word sent lsb first": 69,
}

FAIL_LINE = re.compile(r"^FAIL (.+?): (.+)$")
CASE_LINE = re.compile(r"^case (.+): (\d+) checks, (\d+) failures, wake ([01])$")
SUMMARY_LINE = re.compile(r"^summary: (\d+) checks, (\d+) failures$")


class BenchError(Exception):
    pass


def stream_name(power_dbm, seed):
    return f"stream {power_dbm} dBm seed {seed}"


def make_streams():
    import numpy

    sys.path.append(str(ROOT))
    try:
        from model import receiver
    except ImportError as error:
        raise BenchError(f"the receiver model cannot be imported: {error}") from error
    for name in ("TYPICAL", "received_bits"):
        if not hasattr(receiver, name):
            raise BenchError(f"the receiver model has no {name}")

    words = numpy.random.default_rng(ID_SEED).integers(0, 2**32, size=len(POWERS_DBM) * len(SEEDS))
    streams = []
    for power_index, power_dbm in enumerate(POWERS_DBM):
        for seed_index, seed in enumerate(SEEDS):
            word = int(words[power_index * len(SEEDS) + seed_index])
            rng = numpy.random.default_rng(seed)
            sent = [int(bit) for bit in rng.integers(0, 2, size=PREAMBLE_BITS)]
            sent += [(word >> position) & 1 for position in range(31, -1, -1)]
            sent += [int(bit) for bit in rng.integers(0, 2, size=TRAILING_BITS)]
            received = receiver.received_bits(receiver.TYPICAL, power_dbm, sent, rng)
            streams.append({
                "power_dbm": power_dbm,
                "seed": seed,
                "id_code": word,
                "max_errors": STREAM_MAX_ERRORS[seed_index],
                "bits": checked_bits(received, stream_name(power_dbm, seed)),
            })
    return streams


def checked_bits(bits, name):
    try:
        values = [int(bit) for bit in bits]
    except (TypeError, ValueError) as error:
        raise BenchError(f"{name}: the model returned bits that are not integers") from error
    if any(value not in (0, 1) or value != bit for value, bit in zip(values, bits)):
        raise BenchError(f"{name}: the model returned a bit that is neither 0 nor 1")
    return values


def write_streams(path, streams):
    lines = [f"streams {len(streams)}"]
    for stream in streams:
        lines.append(
            f"stream {stream['power_dbm']} {stream['seed']} {stream['id_code']:08x} "
            f"{stream['max_errors']} {len(stream['bits'])}"
        )
        lines.append(" ".join(str(bit) for bit in stream["bits"]))
    path.write_text("\n".join(lines) + "\n")


def expected_checks(streams):
    expected = dict(DIRECTED_CHECKS)
    for stream in streams:
        name = stream_name(stream["power_dbm"], stream["seed"])
        if name in expected:
            raise BenchError(f"{name} appears twice")
        expected[name] = len(stream["bits"]) + CASE_CHECKS
    return expected


def read_summary(text, expected):
    failure_lines = {}
    cases = {}
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        if match := SUMMARY_LINE.match(line):
            summary = (int(match[1]), int(match[2]))
        elif match := CASE_LINE.match(line):
            if match[1] in cases:
                raise BenchError(f"case {match[1]!r} is reported twice")
            cases[match[1]] = (int(match[2]), int(match[3]), int(match[4]))
        elif match := FAIL_LINE.match(line):
            if match[1] in cases:
                raise BenchError(f"line {number} is a failure of case {match[1]!r} after its count")
            failure_lines[match[1]] = failure_lines.get(match[1], 0) + 1
        else:
            raise BenchError(f"line {number} is not a testbench line: {line!r}")

    if summary is None:
        raise BenchError("the testbench printed no summary line")

    missing = sorted(set(expected) - set(cases))
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")
    unexpected = sorted(set(cases) - set(expected))
    if unexpected:
        raise BenchError(f"cases not expected: {', '.join(unexpected)}")
    stray = sorted(set(failure_lines) - set(cases))
    if stray:
        raise BenchError(f"failures outside any case: {', '.join(stray)}")

    for name, (checks, failures, _) in cases.items():
        if checks != expected[name]:
            raise BenchError(f"case {name!r} made {checks} checks, {expected[name]} expected")
        if failures != failure_lines.get(name, 0):
            raise BenchError(f"case {name!r} counts {failures} failures but prints {failure_lines.get(name, 0)}")

    checks = sum(case[0] for case in cases.values())
    failures = sum(case[1] for case in cases.values())
    if summary != (checks, failures):
        raise BenchError(f"the summary gives {summary[0]} checks and {summary[1]} failures, "
                         f"the cases {checks} and {failures}")
    return failures, {name: case[2] for name, case in cases.items()}


def run_testbench(folder, streams_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    if not streams_path.is_file():
        raise BenchError(f"no stream file {streams_path}")

    compiled = folder / "correlator_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), "-s", "correlator_tb", str(TESTBENCH), str(DESIGN)],
        capture_output=True, text=True,
    )
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.is_file():
        raise BenchError(f"iverilog exited {build.returncode}: {build.stderr.strip()}")

    run = subprocess.run(
        ["vvp", "-n", str(compiled), f"+streams={streams_path}"],
        capture_output=True, text=True,
    )
    (folder / "correlator_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def output_folder(argument):
    if argument is not None:
        folder = Path(argument).resolve()
        if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
            raise BenchError(f"{folder} is in the source tree, use build/ or a folder outside the project")
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise BenchError("give an output folder, or run under signoff with SIGNOFF_DIR set")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench of lahra_correlator with the model's bit streams")
    parser.add_argument("folder", nargs="?", help="output folder when run by hand (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = output_folder(arguments.folder)
        streams = make_streams()
        streams_path = folder / "streams.txt"
        write_streams(streams_path, streams)
        output = run_testbench(folder, streams_path)
        expected = expected_checks(streams)
        failures, wakes = read_summary(output, expected)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    streams_woken = sum(wakes[stream_name(stream["power_dbm"], stream["seed"])] for stream in streams)
    print(f"{sum(expected.values())} checks in {len(expected)} cases")
    print(f"{streams_woken} of {len(streams)} model streams end with wake expected")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
