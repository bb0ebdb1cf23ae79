"""Tests of bench/measure_slicer.py on synthetic records with known answers."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure_slicer as ms  # noqa: E402

T = 1.0 / 32768
TS = 10 * T
TEND = 35 * T
VDD = 1.2
TR = 1e-9  # 0-100 % edge of the synthetic clock: 10-90 % is 0.8 ns


def record(path, rise_err, fall_err, drop_rise=(), glitch_at=None, current=2e-9, invert=False):
    """REFC and a CLKS that rises rise_err(k) after peak k and falls fall_err(k) after valley k."""
    edges = []
    k = 0
    while TS + (k + 0.75) * T < TEND - T / 8:
        tp, tv = TS + (k + 0.25) * T, TS + (k + 0.75) * T
        if k not in drop_rise:
            edges.append((tp + rise_err(k), 1))
            edges.append((tv + fall_err(k), 0))
        k += 1
    if glitch_at is not None:
        edges.append((glitch_at, 1))
        edges.append((glitch_at + 0.2e-6, 0))
    edges.sort()
    t = [0.0]
    v = [0.0]
    level = 0.0
    for te, to in edges:
        if to == level:
            continue
        t += [te - TR / 2, te + TR / 2]
        v += [level * VDD, to * VDD]
        level = to
    t.append(TEND)
    v.append(level * VDD)
    t = np.array(t)
    v = np.array(v)
    if invert:
        v = VDD - v
    # a fine grid for REFC, with the clock's corners kept
    grid = np.union1d(np.linspace(0, TEND, 40001), t)
    grid = np.union1d(grid, [TS])
    clks = np.interp(grid, t, v)
    refc = np.where(grid < TS, 0.0, np.cos(2 * np.pi * (grid - TS) / T))
    imc = np.full_like(grid, current)
    vdd = np.full_like(grid, VDD)
    with open(path, "w") as f:
        f.write("time v(refc) v(clks) imc vddv\n")
        np.savetxt(f, np.column_stack([grid, refc, clks, imc, vdd]))


def test_known_answer(tmp_path):
    p = tmp_path / "s.dat"
    record(p, lambda k: 0.5e-6, lambda k: -0.3e-6)
    f = ms.run(str(p))
    assert f["rise_err_max_us"] == pytest.approx(0.5, abs=0.01)
    assert f["rise_err_mean_us"] == pytest.approx(0.5, abs=0.01)
    assert f["fall_err_max_us"] == pytest.approx(-0.3, abs=0.01)
    assert f["fall_err_mean_us"] == pytest.approx(-0.3, abs=0.01)
    assert f["lost_edges"] == 0
    assert f["extra_edges"] == 0
    assert f["clks_edge_ns"] == pytest.approx(0.8, rel=0.02)
    assert f["power_nw"] == pytest.approx(2.4, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    # the rising errors go from +0.9 us to -1.2 us (or back): the worst is -1.2 us whatever the order
    errs = np.linspace(0.9e-6, -1.2e-6, 20)[::order]
    p = tmp_path / "s.dat"
    record(p, lambda k: errs[min(max(k - 2, 0), 19)], lambda k: 0.1e-6)
    f = ms.run(str(p))
    assert f["rise_err_max_us"] == pytest.approx(-1.2, abs=0.02)
    assert f["fall_err_max_us"] == pytest.approx(0.1, abs=0.01)


def test_lost_and_extra_edges(tmp_path):
    p = tmp_path / "s.dat"
    record(p, lambda k: 0.0, lambda k: 0.0, drop_rise=(5,))
    f = ms.run(str(p))
    assert f["lost_edges"] == 2  # the rising edge and the falling edge of that period
    assert f["extra_edges"] == 0
    record(p, lambda k: 0.0, lambda k: 0.0, glitch_at=TS + 12.9 * T)
    f = ms.run(str(p))
    assert f["lost_edges"] == 0
    assert f["extra_edges"] == 2  # a glitch: one rising and one falling edge too many


def test_swapped_edges_are_caught(tmp_path):
    p = tmp_path / "s.dat"
    record(p, lambda k: 0.0, lambda k: 0.0, invert=True)
    f = ms.run(str(p))
    assert f["lost_edges"] > 0 or f["extra_edges"] > 0 or abs(f["rise_err_max_us"]) > 5


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(ms.MeasureError):
        ms.run(str(tmp_path / "none.dat"))
    p = tmp_path / "g.dat"
    p.write_text("time v(clks) imc vddv\n0 0 0 1.2\n1e-6 0 0 1.2\n")
    with pytest.raises(ms.MeasureError):
        ms.run(str(p))
    p.write_text("time v(refc) v(clks) imc vddv\n")
    with pytest.raises(ms.MeasureError):
        ms.run(str(p))


def test_coupling_corner_and_offset(tmp_path):
    f = np.logspace(-2, 4, 61)
    fc_a, fc_b = 3.0, 7.0
    ha = 0.95 * (f / fc_a) / np.sqrt(1 + (f / fc_a) ** 2)
    hb = 0.95 * (f / fc_b) / np.sqrt(1 + (f / fc_b) ** 2)
    with open(tmp_path / "ac.dat", "w") as fh:
        fh.write("frequency ha hb\n")
        np.savetxt(fh, np.column_stack([f, ha, hb]))
    with open(tmp_path / "op.dat", "w") as fh:
        fh.write("xc.xbias.enb v(xc.xsl.g1) v(xc.xsl.g2) v(xc.xsl.bn2)\n0 0.183 0.176 0.180\n")
    c = ms.coupling(str(tmp_path))
    assert c["corner_hz"] == pytest.approx(7.0, rel=0.03)
    assert c["gate_offset_mv"] == pytest.approx(4.0, rel=1e-3)
    # a corner below the sweep can't be read
    with open(tmp_path / "ac.dat", "w") as fh:
        fh.write("frequency ha hb\n")
        np.savetxt(fh, np.column_stack([f, ha * 0 + 0.9, hb]))
    with pytest.raises(ms.MeasureError):
        ms.coupling(str(tmp_path))
