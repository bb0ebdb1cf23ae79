"""Tests of bench/measure_startup_amp.py on synthetic records with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure_startup_amp as m  # noqa: E402

T = m.T
W = 2 * math.pi / T
VDD, VDDL = 1.2, 0.15


def record(thr=0.78, gl=4.0, gh=-6.0, al=0.85, ah=1.05, off_l=(-2.0, 1.0), off_h=(-1.0, -4.0),
           amp_drop=False, amp_never=False, su_low_amp=0.0, p_l=30e-9):
    """Copy d: from DRIVE, differential amplitude rising linearly 0.6 -> 1.0 VDDL over 100 periods, AMP rising at the
    first sample past the peak where the amplitude reaches thr; copies l and h: amplitude al, ah (x VDDL)
    growing as exp(g t); off_*: each pin's mean offset from VDDL/2 in mV."""
    t = np.arange(0, m.SU_LOW[1] + 1e-6, T / 128)
    td = np.maximum(t - m.DRIVE, 0)
    env = VDDL * (0.6 + 0.4 * td / (100 * T)) * (t > m.DRIVE)
    vd = env * np.sin(W * td)
    xad, xbd = VDDL / 2 + vd / 2, VDDL / 2 - vd / 2
    su = np.where((t < m.SU_HIGH - 2e-6) | (t > m.SU_LOW[0] - 5e-6), 0.0, VDD)
    amp = np.zeros_like(t)
    if not amp_never:
        # first positive peak (sin = 1 at t = (k + 1/4) T) whose envelope passes thr * VDDL
        k = np.arange(0, 100)
        peaks = m.DRIVE + (k + 0.25) * T
        kp = peaks[np.nonzero(VDDL * (0.6 + 0.4 * (peaks - m.DRIVE) / (100 * T)) >= thr * VDDL)[0][0]]
        amp = np.where((t > kp + T / 16) & (t < m.SU_LOW[0] - 4e-6), VDD, 0.0)
        if amp_drop:
            amp[(t > kp + 10 * T) & (t < kp + 10.5 * T)] = 0.0
    amp[(t > m.SU_LOW[0]) & (t < m.SU_LOW[1])] = su_low_amp
    cols = {"time": t, "v(xad)": xad, "v(xbd)": xbd, "v(ampd)": amp, "v(sud)": su,
            "i(vddd)": -20e-9 + 0 * t, "i(vddld)": -1e-9 + 0 * t, "v(vddld)": VDDL + 0 * t}
    for c, a, g, off in (("l", al, gl, off_l), ("h", ah, gh, off_h)):
        d = a * VDDL * np.exp(g * t) * np.cos(W * t)
        cols[f"v(xa{c})"] = VDDL / 2 + off[0] * 1e-3 + d / 2
        cols[f"v(xb{c})"] = VDDL / 2 + off[1] * 1e-3 - d / 2
    cols["i(vdl)"] = -(p_l / VDD) + 0 * t
    cols["i(vll)"] = 0 * t
    cols["i(vdh)"] = 0 * t
    return cols


def write(tmp_path, cols, drop=None):
    names = [n for n in ["time"] + m.COLUMNS + ["i(vdh)"] if n != drop and n in cols]
    data = np.column_stack([cols[n] for n in names])
    path = tmp_path / "startup_amp.dat"
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data)
    return path


def test_known_answers():
    f = m.measure(record())
    # the first peak at or above 0.78 VDDL, less the half period of envelope rise that the valley before it
    # lags (peak-to-peak over a period), within one period's rise (0.004 VDDL)
    assert 0.777 <= f["thr_ratio"] < 0.785
    assert f["thr_mv"] == pytest.approx(1e3 * VDDL * f["thr_ratio"])
    # growth d ln A/dt read back
    assert f["growth_l_per_s"] == pytest.approx(4.0, rel=0.02)
    assert f["growth_h_per_s"] == pytest.approx(-6.0, rel=0.02)
    # zero of the line through (A_l, 4/s) and (A_h, -6/s): A_l + 0.4 (A_h - A_l), mean amplitudes
    al, ah = f["amp_l_ratio"], f["amp_h_ratio"]
    assert f["settled_ratio"] == pytest.approx(al + 0.4 * (ah - al), rel=1e-3)
    assert 0.9 < f["settled_ratio"] < 1.0
    assert f["settled_over_thr"] == pytest.approx(f["settled_ratio"] / f["thr_ratio"], rel=1e-6)
    # common mode: l has (-2 + 1)/2 = -0.5 mV, h has (-1 - 4)/2 = -2.5 mV: the larger magnitude, signed
    assert f["cm_err_mv"] == pytest.approx(-2.5, abs=0.05)
    assert f["xa_dc_err_mv"] == pytest.approx(-2.0, abs=0.05)
    assert f["xb_dc_err_mv"] == pytest.approx(-4.0, abs=0.05)
    assert f["amp_su_low_v"] == 0.0
    assert f["amp_min_after_v"] == pytest.approx(VDD)
    assert f["p_on_nw"] == pytest.approx(30.0, rel=1e-6)


def test_detector_offset_before_the_drive():
    # copy d's mean differential in the period before DRIVE, with its sign; the synthetic pins have none
    assert abs(m.measure(record())["d_offset_mv"]) < 1e-6
    cols = record()
    cols["v(xad)"] = cols["v(xad)"] + 2e-3 * (cols["time"] < m.DRIVE)
    assert m.measure(cols)["d_offset_mv"] == pytest.approx(2.0, abs=1e-6)
    cols = record()
    cols["v(xbd)"] = cols["v(xbd)"] + 3e-3 * (cols["time"] < m.DRIVE)
    assert m.measure(cols)["d_offset_mv"] == pytest.approx(-3.0, abs=1e-6)


def test_threshold_resolves_a_factor():
    # a different threshold reads a different figure (not a constant)
    assert m.measure(record(thr=0.7))["thr_ratio"] == pytest.approx(0.7, abs=0.005)
    assert m.measure(record(thr=0.9))["thr_ratio"] == pytest.approx(0.9, abs=0.005)


def test_worst_common_mode_in_both_orders():
    a = m.measure(record(off_l=(-1.0, -4.0), off_h=(-2.0, 1.0)))
    b = m.measure(record(off_l=(-2.0, 1.0), off_h=(-1.0, -4.0)))
    assert a["cm_err_mv"] == pytest.approx(-2.5, abs=0.05)
    assert b["cm_err_mv"] == pytest.approx(-2.5, abs=0.05)
    c = m.measure(record(off_l=(3.0, 3.0), off_h=(-1.0, -1.0)))
    assert c["cm_err_mv"] == pytest.approx(3.0, abs=0.05)    # positive kept


def test_growth_that_does_not_fall_with_amplitude_fails():
    with pytest.raises(m.MeasureError):
        m.measure(record(gl=-6.0, gh=4.0))


def test_amp_high_before_the_drive_fails():
    cols = record()
    cols["v(ampd)"][(cols["time"] > 40e-6) & (cols["time"] < 50e-6)] = VDD
    with pytest.raises(m.MeasureError):
        m.measure(cols)


def test_amp_never_rising_fails():
    with pytest.raises(m.MeasureError):
        m.measure(record(amp_never=True))


def test_amp_drop_and_su_low_level_show():
    f = m.measure(record(amp_drop=True, su_low_amp=0.6))
    assert f["amp_min_after_v"] == 0.0
    assert f["amp_su_low_v"] == pytest.approx(0.6)


def test_missing_column_and_garbled_file_fail(tmp_path):
    path = write(tmp_path, record(), drop="v(ampd)")
    with pytest.raises(m.MeasureError):
        m.measure(m.read(str(path)))
    path.write_text("time v(xad)\n1 2\nthree 4\n")
    with pytest.raises(m.MeasureError):
        m.read(str(path))


def test_script_exit_status(tmp_path):
    write(tmp_path, record())
    ok = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "measure_startup_amp.py"), str(tmp_path)],
                        capture_output=True, text=True)
    assert ok.returncode == 0 and "settled_ratio = " in ok.stdout
    (tmp_path / "startup_amp.dat").unlink()
    bad = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "measure_startup_amp.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "settled_ratio" not in bad.stdout
