"""Tests of the jitter bench's measurement (the .control block of bench/jitter.sp) on a resistor divider
whose input-referred noise is known: two 1 kohm resistors, 4kT*500 ohm at the output, gain 1/2."""
import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K = 1.380649e-23
T = 300.15  # 27 C

CIRCUIT = """jitter control test
.param vddl={vddl}
.param amp={{0.8895*vddl}}
.param slope={{2*3.141592653589793*32768*amp/2}}
.subckt inner in{port}
R1 in vc 1k
R2 vc 0 1k
.ends
.subckt outer in
Xsl in{port} inner
.ends
Vin xin 0 dc 0 ac 1
Xc xin outer
Vsl slp 0 {{slope}}
Rsl slp 0 1g
"""


def control_block():
    s = open(os.path.join(ROOT, "bench", "jitter.sp")).read()
    return s[s.index(".control\n"):s.index(".endc")] + ".endc\n.end\n"


def run(tmp_path, vddl=0.15, port=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "t.sp"
    deck.write_text(CIRCUIT.format(vddl=vddl, port=port) + control_block())
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    fig = {}
    for line in r.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] in ("vn_in_mv", "slope_mv_us", "edge_jitter_ns"):
            fig[parts[0]] = float(parts[1])
    return fig, r.stdout


def test_known_answer(tmp_path):
    fig, out = run(tmp_path)
    vn = 2 * math.sqrt(4 * K * T * 500 * (1e6 - 1))
    slope = 2 * math.pi * 32768 * 0.8895 * 0.15 / 2
    assert fig["vn_in_mv"] == pytest.approx(vn * 1e3, rel=0.01), out
    assert fig["slope_mv_us"] == pytest.approx(slope * 1e-3, rel=1e-4)
    assert fig["edge_jitter_ns"] == pytest.approx(vn / slope * 1e9, rel=0.01)


def test_slope_follows_vddl(tmp_path):
    a, _ = run(tmp_path, vddl=0.15)
    b, _ = run(tmp_path, vddl=0.30)
    assert b["edge_jitter_ns"] == pytest.approx(a["edge_jitter_ns"] / 2, rel=0.01)


def test_missing_output_node_prints_no_figure(tmp_path):
    # vc as a port of the inner cell: xc.xsl.vc is then no node; ngspice reports zero noise (or stops),
    # and the deck must print no figure, so that the row fails
    fig, out = run(tmp_path, port=" vc")
    assert "edge_jitter_ns" not in fig, out
