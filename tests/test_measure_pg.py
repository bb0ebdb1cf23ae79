"""Tests of bench/measure_pg.py on synthetic pg.dat records with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import measure_pg as m  # noqa: E402

VDD, VDDL = 1.2, 0.15
T = 1 / 32768
STEP = 20e-9
RAMP = 40e-9  # every edge: a linear ramp, so the VDD/2 crossing is its midpoint exactly
SHOT_NODES = ["d", "e", "f", "vr", "vc", "fb", "fd", "t", "t2", "da", "fn", "f2", "h"]


def square(t, spans, high):
    """0 outside and `high` inside each (start, end) span, linear ramps of RAMP centred on the edges."""
    pts_t, pts_v = [t[0]], [0.0]
    for a, b in spans:
        pts_t += [a - RAMP / 2, a + RAMP / 2, b - RAMP / 2, b + RAMP / 2]
        pts_v += [0.0, high, high, 0.0]
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


def record(tp_v=1.0e-6, tp_p=1.0e-6, delay=100e-9, ipg=200e-12, iddl=300e-12, ixa=-12e-12, ixb=5e-12,
           kick=8e-3, pin_err=(0.0, 0.0), shot_high=None, second_pair=True, vdd=VDD, settle=(60e-9, 60e-9)):
    """Columns of a pg.dat record: two pulse pairs as bench/pg.sp makes them."""
    t = np.arange(0.0, 10 * T, STEP)
    lead = 0.5e-6
    fv_starts = [0.75 * T - lead] + ([8.75 * T - lead] if second_pair else [])
    fp_starts = [1.25 * T - lead] + ([9.25 * T - lead] if second_pair else [])
    d = {"time": t}
    d["v(fire_v)"] = square(t, [(a, a + 0.5 * T - 1e-6) for a in fv_starts], vdd)
    d["v(fire_p)"] = square(t, [(a, a + 0.5 * T - 1e-6) for a in fp_starts], vdd)
    d["v(gv)"] = square(t, [(a + delay, a + delay + tp_v) for a in fv_starts], vdd)
    d["v(gp)"] = square(t, [(a + delay, a + delay + tp_p) for a in fp_starts], vdd)
    # pins: a sine about VDDL/2; at each pulse's end the target level plus pin_err (valley: XA low)
    xa = VDDL / 2 + 0.06 * np.sin(2 * np.pi * t / T)
    xb = VDDL - xa
    # each pin steps to its target settle[0] (XA) or settle[1] (XB) after the gate's rising VDD/2 crossing
    for starts, tp, xa_t, xb_t in ((fv_starts, tp_v, 0.0, VDDL), (fp_starts, tp_p, VDDL, 0.0)):
        for a in starts:
            r, f = a + delay, a + delay + tp
            wa = (t >= r + settle[0]) & (t < f + 200e-9)
            wb = (t >= r + settle[1]) & (t < f + 200e-9)
            xa[wa] = abs(xa_t - pin_err[0])
            xb[wb] = abs(xb_t - pin_err[1])
    d["v(xa)"], d["v(xb)"] = xa, xb
    line = np.full_like(t, 0.069)
    line[np.abs(t - (fv_starts[0] + 0.3e-6)) < 100e-9] += kick
    d["v(line)"] = line
    d["v(ib_pg)"] = square(t, [(a, a + 1e-6) for a in fv_starts + fp_starts], 0.15)
    d["ipg"] = np.full_like(t, ipg)
    d["iddl"] = np.full_like(t, iddl)
    d["ixa"] = np.full_like(t, ixa)
    d["ixb"] = np.full_like(t, ixb)
    d["v(vdd)"] = np.full_like(t, vdd)
    d["v(vddl)"] = np.full_like(t, VDDL)
    for ch in ("xv", "xp"):
        for n in SHOT_NODES:
            d[f"v(xpg.{ch}.{n})"] = np.zeros_like(t)
    if shot_high is not None:
        (col, value) = shot_high
        d[col] = np.full_like(t, value)
    return d


def write(tmp_path, d, drop=None):
    names = [k for k in d if k != drop]
    data = np.column_stack([d[k] for k in names])
    path = tmp_path / "pg.dat"
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    return tmp_path


def run(tmp_path, **kw):
    return m.measure(m.load(str(write(tmp_path, record(**kw)) / "pg.dat")))


def test_known_answer(tmp_path):
    r = run(tmp_path)
    assert r["tpulse_v_us"] == pytest.approx(1.0, abs=1e-3)
    assert r["tpulse_p_us"] == pytest.approx(1.0, abs=1e-3)
    assert r["delay_max_ns"] == pytest.approx(100.0, abs=1.0)
    assert r["centre_v_us"] == pytest.approx(0.6, abs=1e-3)
    assert r["centre_spread_us"] == pytest.approx(0.0, abs=1e-3)
    assert r["gate_high_v"] == pytest.approx(VDD, abs=1e-6)
    assert r["p_pg_frame_nw"] == pytest.approx(VDD * 0.2, rel=1e-3)
    assert r["p_pg_idle_nw"] == pytest.approx(VDD * 0.2, rel=1e-3)
    assert r["p_vddl_frame_nw"] == pytest.approx(VDDL * 0.3, rel=1e-3)
    assert r["kick_mv"] == pytest.approx(8.0, abs=0.01)
    assert r["ibpg_max_v"] == pytest.approx(0.15, abs=1e-6)
    assert r["pin_end_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert r["pin_settle_ns"] == pytest.approx(60.0, abs=STEP * 1e9 + 0.1)
    assert r["leak_xa_pa"] == pytest.approx(12.0, rel=1e-3)
    assert r["leak_xb_pa"] == pytest.approx(5.0, rel=1e-3)
    assert r["leak_pin_pa"] == pytest.approx(12.0, rel=1e-3)
    # every gate node at 0 but FIRE, G and the rails: the largest gate voltage is VDD
    assert r["vgate_max_v"] == pytest.approx(VDD, abs=1e-6)


def test_power_scales_with_vdd(tmp_path):
    r = run(tmp_path, vdd=1.32, ipg=100e-12)
    assert r["p_pg_frame_nw"] == pytest.approx(0.132, rel=1e-3)


def test_widths_worst_in_both_orders(tmp_path):
    a = run(tmp_path, tp_v=1.1e-6, tp_p=0.85e-6)
    b = run(tmp_path, tp_v=0.85e-6, tp_p=1.1e-6)
    for r in (a, b):
        assert r["tpulse_max_us"] == pytest.approx(1.1, abs=1e-3)
        assert r["tpulse_min_us"] == pytest.approx(0.85, abs=1e-3)
        assert r["centre_spread_us"] == pytest.approx(0.125, abs=1e-3)
    assert a["tpulse_v_us"] == pytest.approx(1.1, abs=1e-3)
    assert b["tpulse_p_us"] == pytest.approx(1.1, abs=1e-3)


def test_leak_worst_pin_in_both_orders_and_sign(tmp_path):
    a = run(tmp_path, ixa=-18e-12, ixb=4e-12)
    b = run(tmp_path, ixa=4e-12, ixb=-18e-12)
    assert a["leak_pin_pa"] == pytest.approx(18.0, rel=1e-3)
    assert b["leak_pin_pa"] == pytest.approx(18.0, rel=1e-3)
    assert a["leak_xa_pa"] == pytest.approx(18.0, rel=1e-3)
    assert b["leak_xb_pa"] == pytest.approx(18.0, rel=1e-3)


def test_pin_end_error_both_pins(tmp_path):
    a = run(tmp_path, pin_err=(0.004, 0.001))
    b = run(tmp_path, pin_err=(0.001, 0.004))
    assert a["pin_end_err_mv"] == pytest.approx(4.0, abs=1e-3)
    assert b["pin_end_err_mv"] == pytest.approx(4.0, abs=1e-3)


def test_settle_worst_pin_in_both_orders(tmp_path):
    a = run(tmp_path, settle=(300e-9, 80e-9))
    b = run(tmp_path, settle=(80e-9, 300e-9))
    assert a["pin_settle_ns"] == pytest.approx(300.0, abs=STEP * 1e9 + 0.1)
    assert b["pin_settle_ns"] == pytest.approx(300.0, abs=STEP * 1e9 + 0.1)


def test_pins_never_reaching_their_targets_fail(tmp_path):
    # a swapped driver: the pins settle at the opposite levels
    with pytest.raises(m.MeasureError):
        run(tmp_path, pin_err=(VDDL, VDDL))


def test_gate_voltage_sees_a_lifted_node(tmp_path):
    # E of the peak one-shot lifted to 1.5 V: its gate (Mq) faces F at 0 V
    r = run(tmp_path, shot_high=("v(xpg.xp.e)", 1.5))
    assert r["vgate_max_v"] == pytest.approx(1.5, abs=1e-6)
    # VC of the valley one-shot at -0.3 V faces IB_PG up to 0.15 V and VSS
    r = run(tmp_path, shot_high=("v(xpg.xv.vc)", -0.3))
    assert r["vgate_max_v"] == pytest.approx(max(VDD, 0.45), abs=1e-6)


def test_missing_pulse_fails(tmp_path):
    d = record()
    d["v(gp)"] = np.zeros_like(d["time"])
    with pytest.raises(m.MeasureError):
        m.measure(m.load(str(write(tmp_path, d) / "pg.dat")))


def test_gate_before_fire_fails(tmp_path):
    # a gate pulse that comes before its FIRE edge (a swapped edge) leaves no pulse after the edge
    with pytest.raises(m.MeasureError):
        run(tmp_path, delay=-2e-6)


def test_one_pair_only_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        run(tmp_path, second_pair=False)


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load(str(tmp_path / "pg.dat"))
    assert m.main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, record(), drop="ixa")
    with pytest.raises(m.MeasureError):
        m.load(str(tmp_path / "pg.dat"))


def test_missing_node_column_fails(tmp_path):
    write(tmp_path, record(), drop="v(xpg.xv.fn)")
    with pytest.raises(m.MeasureError):
        m.measure(m.load(str(tmp_path / "pg.dat")))


def test_garbled_file_fails(tmp_path):
    write(tmp_path, record())
    path = tmp_path / "pg.dat"
    lines = path.read_text().splitlines()
    lines[500] = "garbled 1.0 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        m.load(str(path))
    assert m.main([str(tmp_path)]) == 1


def test_repeated_time_kept_and_backwards_time_fails(tmp_path):
    d = record()
    for k in d:
        d[k] = np.insert(d[k], 1000, d[k][1000])  # one sample repeated, as ngspice writes at breakpoints
    r = m.measure(m.load(str(write(tmp_path, d) / "pg.dat")))
    assert r["tpulse_v_us"] == pytest.approx(1.0, abs=1e-3)
    d["time"][2000] = d["time"][1990]
    with pytest.raises(m.MeasureError):
        m.load(str(write(tmp_path, d) / "pg.dat"))


def test_nan_fails(tmp_path):
    d = record()
    d["ipg"][100] = np.nan
    with pytest.raises(m.MeasureError):
        m.load(str(write(tmp_path, d) / "pg.dat"))


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, record())
    assert m.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tpulse_max_us = 1" in out and "leak_pin_pa = 12" in out
