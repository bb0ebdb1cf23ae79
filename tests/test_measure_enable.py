"""Tests of bench/measure_enable.py on synthetic runs of the enable bench with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure_enable as me  # noqa: E402

T = me.T
VDD = 1.2
NAMES = ["v(EN)", "v(CLK32K)", "v(CLK4K)", "v(xdut.clks)", "v(xdut.fire_v)", "v(xdut.fire_p)", "v(xdut.gv)",
         "v(xdut.gp)", "v(xdut.su)", "pin"]


def square(t, edge=1e-9):
    """CLKS-like 0..VDD square wave rising at 0.25 T + k T, 50 % duty, linear edges."""
    ph = np.mod(t - 0.25 * T, T)
    x = np.clip(ph / edge, 0, 1)
    x = np.where(ph >= T / 2, np.clip(1 - (ph - T / 2) / edge, 0, 1), x)
    return VDD * x


def run(kind, late=None, mid=None, p_run=5e-9, p_off=2e-9, clks_edge=1e-9, su_after=True, restart=True):
    """One run's columns. kind a: EN falls at 2.5 T and rises at 4.5 T; b: EN low until 4.5 T; 1, 0, 2: EN high
    (the enable_bias runs).
    late maps an output to how long after EN's fall it stays high (s); mid holds one output at VDD/2."""
    t_end = {**me.RUNS, **me.BIAS_RUNS}[kind]
    edges = np.arange(0, t_end, T / 2) + 0.25 * T
    fine = (edges[:, None] + np.linspace(0, 25e-9, 251)[None, :]).ravel()
    t = np.unique(np.concatenate((np.linspace(0, t_end, 40001), fine)))
    t = t[t <= t_end]
    tf, tr = 2.5 * T, 4.5 * T
    if kind == "a":
        en = np.where((t >= tf) & (t < tr), 0.0, VDD)
        low = (t >= tf + 0.2e-6) & (t < tr)
    elif kind == "b":
        en = np.where(t < tr, 0.0, VDD)
        low = t < tr
    else:
        en = np.full_like(t, VDD)
        low = np.zeros_like(t, dtype=bool)
    cols = {"v(EN)": en}
    clk = square(t, clks_edge)
    if not restart:
        low = low | (t >= tr)
    for n in NAMES[1:8]:
        x = np.where(low, 0.0, clk if n in ("v(CLK32K)", "v(xdut.clks)") else 0.0)
        if late and n in late:
            x = np.where((t >= tf) & (t < tf + late[n]), VDD, x)
        if mid == n:
            x = np.where((t >= tf + 1.5 * T) & (t < tr), 0.5 * VDD, x)
        cols[n] = x
    su = np.where((t >= tf) & (t < tr + T), VDD, 0.0) if su_after else np.zeros_like(t)
    cols["v(xdut.su)"] = su
    pin = np.full_like(t, p_run)
    if kind in ("a", "b"):
        pin = np.where(en < VDD / 2, p_off, p_run)
    cols["pin"] = pin
    return t, cols


def fname(kind):
    return f"enable_{kind}.dat" if kind in me.RUNS else f"bias_{kind}.dat"


def write(folder, kind, t, cols, names=None):
    names = names or NAMES
    data = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(folder / fname(kind), data, header="time " + " ".join(names), comments="")


def make(folder, a=None, b=None, i1=None, i0=None, i2=None):
    for kind, kw in (("a", a), ("b", b), ("1", i1), ("0", i0), ("2", i2)):
        t, cols = run(kind, **(kw or {}))
        write(folder, kind, t, cols)
    return str(folder)


def figures(folder):
    runs = {k: me.load(os.path.join(folder, fname(k)), t_end) for k, t_end in me.RUNS.items()}
    fig = me.measure(runs, VDD)
    runs = {k: me.load(os.path.join(folder, fname(k)), t_end) for k, t_end in me.BIAS_RUNS.items()}
    fig.update(me.measure_bias(runs, VDD))
    return fig


def test_known_answers(tmp_path):
    f = figures(make(tmp_path, a={"p_off": 2.2e-9}, b={"p_off": 2.0e-9}, i1={"p_run": 5e-9},
                     i0={"p_run": 2.5e-9}, i2={"p_run": 8e-9}))
    assert f["off_ns"] == pytest.approx(200, abs=10)
    assert f["off_rail_pct"] == pytest.approx(0.0, abs=0.01)
    assert f["off_power_nw"] == pytest.approx(2.2, rel=1e-3)
    assert f["idle_power_nw"] == pytest.approx(2.0, rel=1e-3)
    assert f["off_excess_pct"] == pytest.approx(10.0, rel=1e-2)
    assert f["restart_su"] == 1
    assert f["restart_edges"] == 3
    assert f["ibias1_power_nw"] == pytest.approx(5.0, rel=1e-3)
    assert f["ibias0_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert f["ibias2_ratio"] == pytest.approx(1.6, rel=1e-3)
    assert f["ibias_clks_mid_ns"] == pytest.approx(0.8, abs=0.1)


def test_latest_output_in_both_orders(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "y").mkdir()
    f = figures(make(tmp_path / "x", a={"late": {"v(CLK4K)": 1e-6, "v(xdut.gv)": 3e-6}}))
    g = figures(make(tmp_path / "y", a={"late": {"v(CLK4K)": 3e-6, "v(xdut.gv)": 1e-6}}))
    assert f["off_ns"] == pytest.approx(3000, abs=10)
    assert g["off_ns"] == pytest.approx(3000, abs=10)


def test_stuck_output_reads_the_whole_low_span(tmp_path):
    f = figures(make(tmp_path, a={"late": {"v(xdut.fire_p)": 10 * T}}))
    assert f["off_ns"] == pytest.approx(2 * T * 1e9, abs=10)


def test_mid_rail_output(tmp_path):
    f = figures(make(tmp_path, a={"mid": "v(xdut.gp)"}))
    assert f["off_rail_pct"] == pytest.approx(50.0, abs=0.1)


def test_excess_sign(tmp_path):
    f = figures(make(tmp_path, a={"p_off": 1.8e-9}, b={"p_off": 2.0e-9}))
    assert f["off_excess_pct"] == pytest.approx(-10.0, rel=1e-2)


def test_no_restart(tmp_path):
    f = figures(make(tmp_path, a={"restart": False, "su_after": False}))
    assert f["restart_edges"] == 0
    assert f["restart_su"] == 0


def test_slow_clks_in_either_run(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "y").mkdir()
    f = figures(make(tmp_path / "x", i0={"clks_edge": 20e-9}, i2={"clks_edge": 2e-9}))
    g = figures(make(tmp_path / "y", i0={"clks_edge": 2e-9}, i2={"clks_edge": 20e-9}))
    assert f["ibias_clks_mid_ns"] == pytest.approx(16.0, abs=0.5)
    assert g["ibias_clks_mid_ns"] == pytest.approx(16.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    make(tmp_path)
    script = os.path.join(ROOT, "bench", "measure_enable.py")
    for gone, flags in (("enable_b.dat", []), ("bias_0.dat", ["--bias"])):
        make(tmp_path)
        os.remove(tmp_path / gone)
        r = subprocess.run([sys.executable, script, str(tmp_path), "--vdd", str(VDD)] + flags,
                           capture_output=True, text=True)
        assert r.returncode == 1 and "no file" in r.stderr


def test_command_prints_each_bench_figures(tmp_path):
    make(tmp_path, i0={"p_run": 2.5e-9})
    script = os.path.join(ROOT, "bench", "measure_enable.py")
    r = subprocess.run([sys.executable, script, str(tmp_path), "--vdd", str(VDD)], capture_output=True, text=True)
    assert r.returncode == 0 and "restart_edges = 3" in r.stdout and "ibias0_ratio" not in r.stdout
    r = subprocess.run([sys.executable, script, str(tmp_path), "--vdd", str(VDD), "--bias"], capture_output=True,
                       text=True)
    assert r.returncode == 0 and "ibias0_ratio = 0.5" in r.stdout and "restart_edges" not in r.stdout


def test_garbled_and_short_files_fail(tmp_path):
    make(tmp_path)
    with open(tmp_path / "enable_b.dat", "a") as f:
        f.write("1e-3 x y\n")
    with pytest.raises(me.MeasureError):
        figures(str(tmp_path))
    make(tmp_path)
    t, cols = run("2")
    keep = t < 2 * T
    write(tmp_path, "2", t[keep], {k: v[keep] for k, v in cols.items()})
    with pytest.raises(me.MeasureError):
        figures(str(tmp_path))


def test_missing_column_fails(tmp_path):
    make(tmp_path)
    t, cols = run("a")
    write(tmp_path, "a", t, cols, names=[n for n in NAMES if n != "v(xdut.su)"])
    with pytest.raises(me.MeasureError):
        figures(str(tmp_path))


def test_en_without_its_edges_fails(tmp_path):
    make(tmp_path)
    t, cols = run("1")  # EN high throughout, written as run a
    write(tmp_path, "a", t[t <= 4 * T], {k: v[t <= 4 * T] for k, v in cols.items()})
    with pytest.raises(me.MeasureError):
        figures(str(tmp_path))


def test_bias_run_with_en_falling_fails(tmp_path):
    make(tmp_path)
    t, cols = run("a")  # EN falls at 2.5 T: cut at the bias runs' length and written as the 1 nA run
    keep = t <= me.BIAS_RUNS["1"]
    cols = {k: v[keep] for k, v in cols.items()}
    cols["v(EN)"] = np.where(t[keep] > 2 * T, 0.0, VDD)
    write(tmp_path, "1", t[keep], cols)
    with pytest.raises(me.MeasureError):
        figures(str(tmp_path))
