"""Tests of bench/measure_inject.py on synthetic runs with known answers."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure_inject as mi  # noqa: E402
from measure_whole import MeasureError  # noqa: E402

T = 1 / 32768.0
W = 2 * np.pi / T
VDD = 1.2


def run_file(tmp_path, name, dv_us=0.0, dp_us=0.0, wv_us=1.0, wp_us=1.0, order=True, n_v=1):
    t = np.arange(0, 9 * T, T / 2000)
    ils = -4e-8 * np.cos(W * t)          # peaks (rising zero crossings) at T/4 + kT
    gv = np.zeros_like(t)
    gp = np.zeros_like(t)
    cv = 6.75 * T + dv_us * 1e-6
    cp = 7.25 * T + dp_us * 1e-6
    if not order:
        cv, cp = 7.75 * T + dv_us * 1e-6, cp
    for k in range(n_v):
        c = cv - k * T
        gv[(t >= c - wv_us * 0.5e-6) & (t < c + wv_us * 0.5e-6)] = VDD
    gp[(t >= cp - wp_us * 0.5e-6) & (t < cp + wp_us * 0.5e-6)] = VDD
    p = tmp_path / name
    np.savetxt(p, np.column_stack([t, ils, gv, gp]), header="time ils v(xdut.gv) v(xdut.gp)", comments="")
    return str(p)


def test_known_answers(tmp_path):
    d0 = mi.load(run_file(tmp_path, "inject0.dat", dv_us=-1.0, dp_us=2.0, wv_us=0.9, wp_us=1.1))
    d1 = mi.load(run_file(tmp_path, "inject1.dat", dv_us=-1.05, dp_us=2.0))
    f = mi.measure(d0, VDD)
    assert f["centre_v_us"] == pytest.approx(-1.0, abs=0.01)
    assert f["centre_p_us"] == pytest.approx(2.0, abs=0.01)
    assert f["centre_error_us"] == pytest.approx(2.0, abs=0.01)
    assert f["tpulse_us"] == pytest.approx(1.1, abs=0.01)
    assert mi.measure_states(d0, d1, VDD)["start_diff_us"] == pytest.approx(0.05, abs=0.005)
    assert mi.measure_states(d1, d0, VDD)["start_diff_us"] == pytest.approx(0.05, abs=0.005)


def test_start_diff_takes_the_larger_change(tmp_path):
    d0 = mi.load(run_file(tmp_path, "a.dat", dv_us=0.5, dp_us=1.0))
    d1 = mi.load(run_file(tmp_path, "b.dat", dv_us=0.7, dp_us=0.6))
    assert mi.measure_states(d0, d1, VDD)["start_diff_us"] == pytest.approx(0.4, abs=0.005)
    d2 = mi.load(run_file(tmp_path, "c.dat", dv_us=0.1, dp_us=0.9))
    assert mi.measure_states(d0, d2, VDD)["start_diff_us"] == pytest.approx(0.4, abs=0.005)


def test_worse_of_the_two_in_both_orders(tmp_path):
    a = mi.load(run_file(tmp_path, "a.dat", dv_us=-2.2, dp_us=0.3))
    b = mi.load(run_file(tmp_path, "b.dat", dv_us=0.3, dp_us=-2.2))
    assert mi.measure(a, VDD)["centre_error_us"] == pytest.approx(2.2, abs=0.01)
    assert mi.measure(b, VDD)["centre_error_us"] == pytest.approx(2.2, abs=0.01)


def test_wrong_order_or_count_fails(tmp_path):
    with pytest.raises(MeasureError):
        mi.pair(mi.load(run_file(tmp_path, "a.dat", order=False)), VDD)
    with pytest.raises(MeasureError):
        mi.pair(mi.load(run_file(tmp_path, "b.dat", n_v=2)), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        mi.load(str(tmp_path / "none.dat"))
    p = run_file(tmp_path, "c.dat")
    lines = open(p).read().splitlines()
    lines[10] = "0.1 x"
    open(p, "w").write("\n".join(lines))
    with pytest.raises(MeasureError):
        mi.load(p)
    assert mi.main([str(tmp_path / "nowhere"), "--vdd", "1.2"]) == 1


def test_states_needs_both_runs(tmp_path):
    run_file(tmp_path, "inject0.dat")
    assert mi.main([str(tmp_path), "--vdd", "1.2"]) == 0
    assert mi.main([str(tmp_path), "--vdd", "1.2", "--states"]) == 1
    run_file(tmp_path, "inject1.dat", dv_us=0.2)
    assert mi.main([str(tmp_path), "--vdd", "1.2", "--states"]) == 0
