#!/usr/bin/env python3
"""Figures of the enable benches: bench/enable.sp (enable_a.dat, enable_b.dat) and, with --bias,
bench/enable_bias.sp (bias_1.dat, bias_0.dat, bias_2.dat).

Each file holds time and, by name: v(en), v(clk32k), v(clk4k), v(xdut.clks), v(xdut.fire_v),
v(xdut.fire_p), v(xdut.gv), v(xdut.gp), v(xdut.su) and pin, the power into the VDD, VDDL and IBIAS pins.
T is the crystal period (1/32768 s); edges are crossings of VDD/2.

Run a (EN falls mid-frame, rises two periods later), run b (EN low from the start: idle):
  off_ns          longest time from EN's fall until each of CLK32K, CLK4K, CLKS, FIRE_V, FIRE_P, GV, GP
                  is last above VDD/2 before EN rises (0 if none is high after the fall; the whole low
                  span if one is still high when EN rises)
  off_rail_pct    over the window from one period after EN's fall to its rise: the largest distance of any
                  of those signals from its nearer rail, in % of VDD (a node left mid-rail draws crowbar)
  off_power_nw, idle_power_nw   power over that window in run a and in run b
  off_excess_pct  (off_power - idle_power) / idle_power in %: current above idle after EN falls
  restart_su      1 if SU is above VDD/2 half a period after EN rises (start-up mode again), else 0
  restart_edges   CLK32K rising edges from 2 T to 5 T after EN rises (3 when the clock has come back)
--bias: the runs with IBIAS at 1 nA, 0 and 2 nA (EN high), each over the window T .. 3 T:
  ibias1_power_nw, ibias0_power_nw, ibias2_power_nw
  ibias0_ratio    ibias0_power / ibias1_power (no crowbar without bias: at most 1)
  ibias2_ratio    ibias2_power / ibias1_power (twice the bias: at most 2)
  ibias_clks_mid_ns  longest time CLKS spends in one go between 10 % and 90 % of VDD at 0 and 2 nA
                  (CLKS held low or running with sharp edges, never stalled mid-rail)

Usage: measure_enable.py [DIR] [--vdd V] [--bias]  (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD). A missing file or
column, a non-finite sample, a run too short, or EN without its edges exits with status 1.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure_whole import MeasureError, crossings, mean_over, read_table  # noqa: E402

T = 1 / 32768
HEADER = {"time": "time", "v(en)": "en", "v(clk32k)": "clk32k", "v(clk4k)": "clk4k", "v(xdut.clks)": "clks",
          "v(xdut.fire_v)": "fire_v", "v(xdut.fire_p)": "fire_p", "v(xdut.gv)": "gv", "v(xdut.gp)": "gp",
          "v(xdut.su)": "su", "pin": "pin"}
OUTPUTS = ("clk32k", "clk4k", "clks", "fire_v", "fire_p", "gv", "gp")
RUNS = {"a": 9.5 * T, "b": 4.75 * T}
BIAS_RUNS = {"1": 3.125 * T, "0": 3.125 * T, "2": 3.125 * T}


def load(path, t_end):
    """One enable run's table: every column of HEADER and no other, running to t_end."""
    d = read_table(path, HEADER, HEADER.values(), 20)
    if sorted(d) != sorted(HEADER.values()):
        raise MeasureError(f"{path}: columns {sorted(d)}, expected {sorted(HEADER.values())}")
    if d["time"][-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {d['time'][-1]:.6g} s before {t_end:.6g} s")
    return d


def average(d, name, t0, t1):
    return mean_over(d["time"], d[name], t0, t1)


def longest_mid(t, x, lo, hi):
    """Longest time that x stays strictly between lo and hi in one go (crossings interpolated linearly)."""
    marks = [t[0], t[-1]]
    for level in (lo, hi):
        for rising in (True, False):
            marks.extend(crossings(t, x, level, rising))
    marks = np.unique(marks)
    mids = 0.5 * (marks[:-1] + marks[1:])
    xm = np.interp(mids, t, x)
    inside = (xm > lo) & (xm < hi)
    return float(np.max(np.diff(marks)[inside])) if np.any(inside) else 0.0


def measure(runs, vdd):
    a, b = runs["a"], runs["b"]
    half = 0.5 * vdd
    falls = crossings(a["time"], a["en"], half, rising=False)
    rises = crossings(a["time"], a["en"], half, rising=True)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise MeasureError(f"run a: EN must fall once and then rise once (falls {falls}, rises {rises})")
    tf, tr = falls[0], rises[0]
    fig = {}
    t = a["time"]
    last = 0.0
    for s in OUTPUTS:
        high = (a[s] > half) & (t >= tf) & (t <= tr)
        if np.any(high):
            last = max(last, t[high][-1] - tf)
    fig["off_ns"] = last * 1e9
    w = (t >= tf + T) & (t <= tr)
    if np.sum(w) < 2:
        raise MeasureError("run a: no samples a period after EN's fall")
    dist = max(float(np.max(np.minimum(a[s][w], vdd - a[s][w]))) for s in OUTPUTS)
    fig["off_rail_pct"] = 100 * max(dist, 0.0) / vdd
    p_off = average(a, "pin", tf + T, tr)
    b_rises = crossings(b["time"], b["en"], half, rising=True)
    if len(b_rises) != 1 or crossings(b["time"], b["en"], half, rising=False).size:
        raise MeasureError("run b: EN must start low and rise once")
    p_idle = average(b, "pin", tf + T, tr)
    if p_idle <= 0:
        raise MeasureError(f"run b: idle power {p_idle:.3g} W is not positive")
    fig["off_power_nw"] = p_off * 1e9
    fig["idle_power_nw"] = p_idle * 1e9
    fig["off_excess_pct"] = 100 * (p_off - p_idle) / p_idle
    fig["restart_su"] = int(np.interp(tr + 0.5 * T, t, a["su"]) > half)
    up = crossings(t, a["clk32k"], half, rising=True)
    fig["restart_edges"] = int(np.sum((up > tr + 2 * T) & (up <= tr + 5 * T)))
    return fig


def measure_bias(runs, vdd):
    half = 0.5 * vdd
    fig = {}
    for k, r in runs.items():
        if crossings(r["time"], r["en"], half, rising=False).size:
            raise MeasureError(f"run with IBIAS {k} nA: EN falls")
        fig[f"ibias{k}_power_nw"] = average(r, "pin", T, 3 * T) * 1e9
    if fig["ibias1_power_nw"] <= 0:
        raise MeasureError(f"power {fig['ibias1_power_nw']:.3g} nW at 1 nA is not positive")
    fig["ibias0_ratio"] = fig["ibias0_power_nw"] / fig["ibias1_power_nw"]
    fig["ibias2_ratio"] = fig["ibias2_power_nw"] / fig["ibias1_power_nw"]
    fig["ibias_clks_mid_ns"] = 1e9 * max(longest_mid(runs[k]["time"], runs[k]["clks"], 0.1 * vdd, 0.9 * vdd)
                                         for k in ("0", "2"))
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir", nargs="?", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--bias", action="store_true", help="the enable_bias bench's runs")
    a = ap.parse_args(argv)
    try:
        folder = a.dir or os.environ["SIGNOFF_DIR"]
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"measure_enable: {e} is not set and no argument gives it", file=sys.stderr)
        return 1
    try:
        if a.bias:
            runs = {k: load(os.path.join(folder, f"bias_{k}.dat"), t_end) for k, t_end in BIAS_RUNS.items()}
            fig = measure_bias(runs, vdd)
        else:
            runs = {k: load(os.path.join(folder, f"enable_{k}.dat"), t_end) for k, t_end in RUNS.items()}
            fig = measure(runs, vdd)
    except MeasureError as e:
        print(f"measure_enable: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
