import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "shifter_edges.ngc"
VLOGIC = 1.8


def pwl(edges, top=VLOGIC):
    # edges: (start in us, 0 to 100 % time in ns, rising)
    points = [(0.0, 0.0)]
    level = 0.0
    for start, duration, rising in edges:
        target = top if rising else 0.0
        points.append((start * 1e-6, level))
        points.append((start * 1e-6 + duration * 1e-9, target))
        level = target
    points.append((30e-6, level))
    return " ".join(f"{moment:.6e} {value}" for moment, value in points)


def run_deck(tmp_path, clock, data, clock_top=VLOGIC):
    deck = tmp_path / "edges.sp"
    deck.write_text(
        "shifter edge test\n"
        f".csparam vlog = {VLOGIC}\n"
        f"vclk rx_clk 0 pwl({pwl(clock, clock_top)})\n"
        f"vdata rx_data 0 pwl({pwl(data)})\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.1n 30u 0 0.05n\n"
        f"source {SCRIPT}\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"^shifter_edge_max_ns = (\S+)$", result.stdout, re.MULTILINE)
    return result, float(match.group(1)) if match else None


CLOCK = [(2, 1.0, True), (12, 1.0, False), (22, 1.0, True)]
DATA = [(5, 1.0, True), (15, 1.0, False)]


def slowed(edges, index, duration):
    edges = list(edges)
    start, _, rising = edges[index]
    edges[index] = (start, duration, rising)
    return edges


def test_equal_edges(tmp_path):
    result, edge = run_deck(tmp_path, CLOCK, DATA)

    assert result.returncode == 0, result.stdout
    assert edge == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize(
    "clock, data",
    [
        (slowed(CLOCK, 1, 3.0), DATA),
        (CLOCK, slowed(DATA, 0, 3.0)),
        (slowed(CLOCK, 2, 2.0), slowed(DATA, 1, 3.0)),
        (slowed(CLOCK, 0, 3.0), slowed(DATA, 1, 2.0)),
    ],
)
def test_slowest_edge_wins(tmp_path, clock, data):
    result, edge = run_deck(tmp_path, clock, data)

    assert result.returncode == 0, result.stdout
    assert edge == pytest.approx(2.4, abs=0.01)


def test_data_without_edge_fails(tmp_path):
    result, edge = run_deck(tmp_path, CLOCK, [])

    assert result.returncode != 0
    assert edge is None
    assert "rx_data has no full edge" in result.stdout


def test_clock_without_edge_fails(tmp_path):
    result, edge = run_deck(tmp_path, [], DATA)

    assert result.returncode != 0
    assert edge is None
    assert "rx_clk has no full edge" in result.stdout


def test_runt_is_no_edge(tmp_path):
    # a clock that reaches only 60 % of the rail has no 10 to 90 % edge
    result, edge = run_deck(tmp_path, [(2, 1.0, True), (12, 1.0, False)], DATA, clock_top=0.6 * VLOGIC)

    assert result.returncode != 0
    assert "rx_clk has no full edge" in result.stdout
