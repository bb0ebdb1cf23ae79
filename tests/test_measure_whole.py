"""Tests of bench/measure_whole.py on synthetic whole-circuit records with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import measure_whole as mw  # noqa: E402

F = 32768.0
T = 1 / F
W = 2 * np.pi * F
LS = budget.motional_inductance()
CS = budget.motional_capacitance()
VDD = 1.2
VDDL = 0.15
HEADER = ("time vd vcs ils v(xdut.gv) v(xdut.gp) v(xdut.clks) v(CLK32K) v(CLK4K) v(IBIAS) ivdd ivddl iib"
          " icore isu ipg iseq")
# each block's share of the VDD current in record(): core, start-up, pulse generator, sequencer
SHARES = (0.2, 0.01, 0.09, 0.7)


def square(t, t_rise, period, high, edge):
    """0..high square wave, 50 % duty, rising at t_rise + k period, linear edges of length edge."""
    ph = np.mod(t - t_rise, period)
    x = np.clip(ph / edge, 0, 1) * high
    fall = period / 2
    x = np.where(ph >= fall, np.clip(1 - (ph - fall) / edge, 0, 1) * high, x)
    return x


def record(rises_ppm=(2000,) * 8, n_periods=65.0, drop_gp=None, swap=None, drop_clk=None,
           extra_clk=None, amp=0.1, ivdd=5e-9, late_v=None, late_p=None):
    """A record: amplitude steps at each peak pulse (period 8k+1.25) by the given energy rises.
    late_v and late_p map a pair's index to its valley or peak pulse's shift in us (later if positive)."""
    late_v, late_p = late_v or {}, late_p or {}
    t = np.arange(0, n_periods * T, T / 600)
    scale = np.ones_like(t)
    a = 1.0
    for k, r in enumerate(rises_ppm):
        a *= np.sqrt(1 + r * 1e-6)
        scale[t >= (8 * k + 1.25) * T] = a
    i0 = amp * W * 2e-12
    ils = -i0 * scale * np.cos(W * t)
    vcs = -(i0 / (W * CS)) * scale * np.sin(W * t)
    vd = amp * scale * np.sin(W * t)
    gv = np.zeros_like(t)
    gp = np.zeros_like(t)
    for k in range(8):
        cv = (8 * k + 0.75) * T + late_v.get(k, 0) * 1e-6
        cp = (8 * k + 1.25) * T + late_p.get(k, 0) * 1e-6
        if swap == k:  # the valley pulse half a period after the peak pulse instead of before it
            cv = (8 * k + 1.75) * T
        gv[(t >= cv - 0.5e-6) & (t < cv + 0.5e-6)] = VDD
        if drop_gp != k:
            gp[(t >= cp - 0.5e-6) & (t < cp + 0.5e-6)] = VDD
    clks = square(t, 0.25 * T, T, VDD, 1e-6)
    clk32 = square(t, 0.25 * T, T, VDD, 1e-6)
    if drop_clk is not None:
        c = (drop_clk + 0.25) * T
        clk32[(t > c - 0.1 * T) & (t < c + 0.6 * T)] = 0
    if extra_clk is not None:
        c = (extra_clk + 0.8) * T
        clk32[(t > c) & (t < c + 0.05 * T)] = VDD
    clk4 = square(t, 4.25 * T, 8 * T, VDD, 1e-6)
    cols = [t, vd, vcs, ils, gv, gp, clks, clk32, clk4,
            np.full_like(t, 0.1), np.full_like(t, ivdd), np.full_like(t, 1e-10), np.full_like(t, 1e-9)]
    cols += [np.full_like(t, ivdd * f) for f in SHARES]
    return np.column_stack(cols)


def write(tmp_path, data, header=HEADER, name="whole.dat"):
    p = tmp_path / name
    np.savetxt(p, data, header=header, comments="")
    return str(p)


def run(path, vdd=VDD):
    return mw.measure(mw.load(path), vdd, VDDL)


def test_known_answers(tmp_path):
    f = run(write(tmp_path, record(rises_ppm=(2000, 1800, 2200, 2100, 1900, 2000, 2050, 1950))))
    assert f["energy_rise_min_ppm"] == pytest.approx(1800, rel=0.01)
    assert f["clock_slips"] == 0
    assert f["clk32k_edges"] == 64 and f["clk4k_edges"] == 8
    assert f["pair_slips"] == 0
    # 1.2 V * 5 nA + 0.15 V * 0.1 nA + 0.1 V * 1 nA
    assert f["power_nw"] == pytest.approx(6.0 + 0.015 + 0.1, rel=0.005)
    assert f["power_vdd_nw"] == pytest.approx(6.0, rel=0.005)
    assert f["vdd_charge_pc"] == pytest.approx(5e-9 * T * 1e12, rel=0.01)
    assert f["amp_mv"] == pytest.approx(100, abs=0.5)
    # 10-90 % of a 1 us linear edge
    assert f["clks_edge_ns"] == pytest.approx(800, rel=0.02)
    assert f["centre_error_max_us"] < 0.05
    assert f["pulses_v"] == 8 and f["pulses_p"] == 8


def test_worst_rise_in_both_orders(tmp_path):
    first = run(write(tmp_path, record(rises_ppm=(300, 2000, 2000, 2000, 2000, 2000, 2000, 2000)), name="a.dat"))
    last = run(write(tmp_path, record(rises_ppm=(2000, 2000, 2000, 2000, 2000, 2000, 2000, 300)), name="b.dat"))
    assert first["energy_rise_min_ppm"] == pytest.approx(300, rel=0.02)
    assert last["energy_rise_min_ppm"] == pytest.approx(300, rel=0.02)


def test_falling_energy_is_negative(tmp_path):
    f = run(write(tmp_path, record(rises_ppm=(2000, 2000, -500, 2000, 2000, 2000, 2000, 2000))))
    assert f["energy_rise_min_ppm"] == pytest.approx(-500, rel=0.02)


def test_missing_and_swapped_pulses(tmp_path):
    assert run(write(tmp_path, record(drop_gp=3), name="a.dat"))["pair_slips"] == 1
    assert run(write(tmp_path, record(swap=5), name="b.dat"))["pair_slips"] == 1


def test_clock_slips(tmp_path):
    assert run(write(tmp_path, record(drop_clk=20), name="a.dat"))["clock_slips"] == 1
    assert run(write(tmp_path, record(extra_clk=30), name="b.dat"))["clock_slips"] == 1


def test_power_follows_current(tmp_path):
    f = run(write(tmp_path, record(ivdd=10e-9)))
    assert f["power_vdd_nw"] == pytest.approx(12.0, rel=0.005)


def test_block_shares_follow_their_meters(tmp_path):
    f = run(write(tmp_path, record(ivdd=10e-9)))
    for name, share in zip(("core", "su", "pg", "seq"), SHARES):
        assert f[f"power_{name}_nw"] == pytest.approx(12.0 * share, rel=0.005)
    assert f["power_vdd_rest_nw"] == pytest.approx(0.0, abs=1e-3)
    # the block columns named in another order are read by their names, not their places
    data = record(ivdd=10e-9)
    data[:, [-4, -1]] = data[:, [-1, -4]]
    hdr = HEADER.replace("icore isu ipg iseq", "iseq isu ipg icore")
    g = run(write(tmp_path, data, header=hdr, name="b.dat"))
    assert g["power_seq_nw"] == pytest.approx(12.0 * SHARES[3], rel=0.005)
    assert g["power_core_nw"] == pytest.approx(12.0 * SHARES[0], rel=0.005)


def test_block_meter_missing_fails(tmp_path):
    data = record()[:, :-1]
    with pytest.raises(mw.MeasureError):
        run(write(tmp_path, data, header=HEADER.replace(" iseq", "")))


def test_centre_error_sign(tmp_path):
    f = run(write(tmp_path, record(late_v={k: 2.0 for k in range(8)})))  # every valley pulse 2 us late
    assert f["centre_v0_us"] == pytest.approx(2.0, abs=0.05)
    assert f["centre_p0_us"] == pytest.approx(0.0, abs=0.05)


def test_centre_error_max_in_both_orders(tmp_path):
    # the worse pulse is the valley pulse (3 us late) in one record, the peak pulse (3 us early) in the
    # other; the row's figure is the larger magnitude, whatever its sign and place
    a = run(write(tmp_path, record(late_v={0: 3.0}, late_p={5: -1.0}), name="a.dat"))
    b = run(write(tmp_path, record(late_v={0: 1.0}, late_p={5: -3.0}), name="b.dat"))
    assert a["centre_v0_us"] == pytest.approx(3.0, abs=0.05)
    assert a["centre_p5_us"] == pytest.approx(-1.0, abs=0.05)
    assert a["centre_error_max_us"] == pytest.approx(3.0, abs=0.05)
    assert b["centre_p5_us"] == pytest.approx(-3.0, abs=0.05)
    assert b["centre_error_max_us"] == pytest.approx(3.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mw.MeasureError):
        mw.load(str(tmp_path / "none.dat"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "measure_whole.py"),
                        str(tmp_path / "none.dat"), "--vdd", "1.2", "--vddl", "0.15"], capture_output=True)
    assert r.returncode == 1


def test_garbled_file_fails(tmp_path):
    p = write(tmp_path, record())
    lines = open(p).read().splitlines()
    lines[500] = "1.0e-3 not-a-number 0 0"
    open(p, "w").write("\n".join(lines))
    with pytest.raises(mw.MeasureError):
        mw.load(p)


def test_missing_column_fails(tmp_path):
    p = write(tmp_path, record()[:, :-1], header=HEADER.rsplit(" ", 1)[0])
    with pytest.raises(mw.MeasureError):
        mw.load(p)


def test_stopped_crystal_fails(tmp_path):
    data = record(n_periods=30)
    with pytest.raises(mw.MeasureError):
        run(write(tmp_path, data))


def test_no_environment_fails(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(k, raising=False)
    assert mw.main([]) == 1


def table(tmp_path, lines, name="t.dat"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return str(p)


def test_read_table_known_and_renamed(tmp_path):
    rows = [f"{k * 1e-6:.6e} {0.5 * k:.6e} {2.0:.6e}" for k in range(5)]
    d = mw.read_table(table(tmp_path, ["time v(XDUT.GV) ivdd"] + rows), {"v(xdut.gv)": "gv"}, ["gv"], 5)
    assert sorted(d) == ["gv", "ivdd", "time"]
    assert d["gv"][4] == pytest.approx(2.0)
    assert d["time"][1] == pytest.approx(1e-6)


def test_read_table_bad_inputs_fail(tmp_path):
    good = [f"{k * 1e-6:.6e} {0.5 * k:.6e}" for k in range(5)]
    cases = {
        "short.dat": ["time gv"] + good[:4],                               # fewer rows than asked for
        "missing.dat": ["time gp"] + good,                                 # required column absent
        "ragged.dat": ["time gv"] + good[:2] + ["3e-6"] + good[3:],         # a line without its value
        "garbled.dat": ["time gv"] + good[:2] + ["3e-6 x.y"] + good[3:],   # an unparsed number
        "back.dat": ["time gv"] + good[:2] + ["1e-7 1.0"] + good[3:],      # time runs backwards
        "nan.dat": ["time gv"] + good[:2] + ["3e-6 nan"] + good[3:],       # a non-finite sample
        "notime.dat": ["gv time"] + good,                                  # first column is not time
    }
    for name, lines in cases.items():
        with pytest.raises(mw.MeasureError):
            mw.read_table(table(tmp_path, lines, name), None, ["gv"], 5)
    with pytest.raises(mw.MeasureError):
        mw.read_table(str(tmp_path / "none.dat"), None, ["gv"], 5)


def test_mean_over_known_and_empty():
    t = np.linspace(0.0, 1.0, 101)
    assert mw.mean_over(t, 3.0 * t, 0.0, 1.0) == pytest.approx(1.5, rel=1e-6)
    assert mw.mean_over(t, 3.0 * t, 0.5, 1.0) == pytest.approx(2.25, rel=1e-6)
    with pytest.raises(mw.MeasureError):
        mw.mean_over(t, t, 0.6, 0.6)
    with pytest.raises(mw.MeasureError):
        mw.mean_over(t, t, 0.501, 0.5095)
