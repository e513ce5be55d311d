import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import clockgen_bench as bench  # noqa: E402

PERIOD = 976.5625
HALF = PERIOD / 2
READY = 3000.0
CLEAR = 800.0 + 5 * PERIOD

# rise and fall of every phase in ns from the rising edge of clk, in the order the design needs
EDGES = {
    "lat": (8, 150), "r2": (160, 7), "qdr": (160, 7), "r2b": (12, 155), "u2": (14, 155),
    "z2": (12.5, 150), "qdz": (26, 150), "r1": (HALF + 70, 151), "r1b": (151.3, HALF + 70.3),
    "qsv": (HALF + 10, 151), "qss": (160, HALF), "z1": (166, HALF + 1), "u1": (172, HALF + 50),
    "smp": (178, HALF + 60), "ref": (HALF + 80, 2),
}
INVERSE = {"u1b": "u1", "u2b": "u2"}
CLEAR_HIGH = set(bench.clear_high)


def phase_source(name, edges, vdd=1.2):
    rise, fall = edges
    start = 800.0 + 5 * PERIOD
    level = vdd if name in CLEAR_HIGH else 0.0
    points = [(0.0, level), (start, level)]
    for k in range(12):
        base = start + k * PERIOD
        for at, new in sorted(((base + rise, vdd), (base + fall, 0.0))):
            points += [(at, vdd - new), (at + 0.1, new)]
    text = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})"


def write_deck(path, edges, missing=()):
    lines = ["order check on ideal edges", "vdd vdd 0 1.2",
             "vclk clk 0 pulse(0 1.2 800n 0.1n 0.1n {} {})".format(f"{HALF - 0.1}n", f"{PERIOD}n"),
             f"vready ready 0 pwl(0 0 {READY}n 0 {READY + 1}n 1.2)",
             f"vclear clear 0 pwl(0 1.2 {CLEAR + 0.5}n 1.2 {CLEAR + 1}n 0)"]
    for name, pair in edges.items():
        if name not in missing:
            lines.append(phase_source(name, pair))
    for name, of in INVERSE.items():
        lines.append(f"b{name} {name} 0 v=1.2-v({of})")
    lines += ["rclk clk 0 1meg", ".control", "let order_errors = 0", "let clear_errors = 0",
              "let gap_min_ns = 1e3"]
    lines += bench.mode("fast", f"{PERIOD}n", "12u", "0.1n", "0.5n")
    lines += ["echo order_errors = $&order_errors", "echo clear_errors = $&clear_errors",
              "echo hold_fast_ns = $hold_fast_ns", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, edges, missing=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "order.sp"
    write_deck(deck, edges, missing)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {key: float(value) for key, value in figures.items() if re.match(r"^-?[\d.]", value)}


def test_edges_in_the_design_order_pass(tmp_path):
    figures = run(tmp_path, EDGES)
    assert figures["order_errors"] == 0
    assert figures["clear_errors"] == 0
    assert figures["hold_fast_ns"] == pytest.approx(49, abs=0.5)


def test_swapped_or_late_edges_are_counted(tmp_path):
    swapped = dict(EDGES, u1=(166, HALF + 50), z1=(172, HALF + 1))
    assert run(tmp_path, swapped)["order_errors"] == 1
    late_s_r = dict(EDGES, r1=(HALF + 70, 170))
    assert run(tmp_path, late_s_r)["order_errors"] == 2


def test_a_short_hold_before_s_u1_opens_is_an_error(tmp_path):
    short = dict(EDGES, u1=(172, HALF + 39))
    assert run(tmp_path, short)["order_errors"] == 1
    long = dict(EDGES, u1=(172, HALF + 41))
    assert run(tmp_path, long)["order_errors"] == 0


def test_a_phase_that_never_switches_fails(tmp_path):
    figures = run(tmp_path, EDGES, missing=("smp",))
    assert figures.get("order_errors", 1) >= 1
