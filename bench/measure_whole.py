#!/usr/bin/env python3
"""Figures of the whole-circuit bench (bench/whole.sp) from the samples it writes (whole.dat).

The deck writes, with ngspice's wrdata (one time column, a header of vector names):
  vd     v(XA) - v(XB)                     ils    motional current i(Ls), XA side to XB side
  vcs    voltage across the motional Cs    v(xdut.gv), v(xdut.gp)   driver gate pulses
  v(xdut.clks), v(CLK32K), v(CLK4K)        the slicer clock and the two outputs
  v(IBIAS), ivdd, ivddl, iib               pin voltage and the currents into VDD, VDDL, IBIAS
  icore, isu, ipg, iseq                    each block's VDD current (bench/nagtick_metered.sp's meters)

Crystal timing comes from the motional current: XA's peaks (differential maxima) are the rising zero
crossings of ils, its valleys the falling ones (ils = -C dvd/dt). Interval boundaries are the peaks
0, 8, ..., 64; each 8-period interval must hold exactly one valley pulse and then one peak pulse.

Printed figures (name = number):
  energy_rise_min_ppm  smallest rise of the motional energy 0.5 Ls ils^2 + 0.5 Cs vcs^2 over the
                       8 intervals, read at the boundaries
  clock_slips          |CLK32K rising edges - 64| + |CLK4K rising edges - 8| between the valleys half a
                       period after boundaries 0 and 8 (edges sit near peaks, so the window ends can't cut one)
  pair_slips           intervals without exactly one valley pulse (GV) followed by one peak pulse (GP)
  power_nw             VDD*I(VDD) + VDDL*I(VDDL) + V(IBIAS)*I(IBIAS), averaged over intervals 1-7
                       (whole frames, the first left out as the start-up of the logic state), and its terms
  power_core_nw, power_su_nw, power_pg_nw, power_seq_nw   each block's share of the VDD power over the
                       same frames (core: bias tree and slicer; seq: the sequencer with its output loads),
                       and power_vdd_rest_nw, the VDD power that no block meter carries (about 0)
  centre_v<k>_us, centre_p<k>_us   centre of each gate pulse (midpoint at VDD/2) minus the nearest
                       valley or peak; centre_error_max_us the largest magnitude
  clks_edge_ns         slowest 10-90 % edge of the slicer clock CLKS (rise or fall)
  vdd_charge_pc        charge from VDD per crystal period, average over the same frames
  amp_mv               differential pin amplitude in the first half period (the start state read back)

Usage: measure_whole.py [FILE] --vdd V --vddl V   (defaults: $SIGNOFF_DIR/whole.dat, $SIGNOFF_VDD,
$SIGNOFF_VDDL). Any missing input, column or event exits with status 1 and says why.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import budget  # noqa: E402  (crystal constants, one source for every bench)

N_INJ = budget.N_INJ
N_INTERVALS = 8
COLUMNS = ("time", "vd", "vcs", "ils", "gv", "gp", "clks", "clk32k", "clk4k", "vibias", "ivdd", "ivddl", "iib",
           "icore", "isu", "ipg", "iseq")
BLOCKS = ("core", "su", "pg", "seq")
# header names that ngspice writes for each column above
HEADER = {"v(xdut.gv)": "gv", "v(xdut.gp)": "gp", "v(xdut.clks)": "clks", "v(clk32k)": "clk32k",
          "v(clk4k)": "clk4k", "v(ibias)": "vibias"}


class MeasureError(Exception):
    pass


def read_table(path, header=None, required=(), min_rows=100, scale="time"):
    """Every column of an ngspice wrdata table (wr_singlescale, wr_vecnames): {name: samples}.

    Column names are the header's, lower case, renamed through the map header where it has them. The table
    must hold the required columns, parse as numbers throughout, have a value in every column of every
    line, at least min_rows lines, finite samples, and its first column named scale ("time", or "frequency"
    for an AC table; None for an operating point's table, whose first column is any vector) never running
    backwards (a repeated sample, at an equal time, is kept). Anything else raises MeasureError.
    """
    header = header or {}
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as f:
        first = f.readline().split()
    names = [header.get(h.lower(), h.lower()) for h in first]
    missing = [c for c in required if c not in names]
    if not names or (scale is not None and names[0] != scale) or missing:
        raise MeasureError(f"{path}: missing columns {missing or [scale]} (header {first})")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed line: {e}")
    if data.shape[1] != len(names) or data.shape[0] < min_rows:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(names)} "
                           f"columns and at least {min_rows} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    if scale is not None and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {n: data[:, i] for i, n in enumerate(names)}


def load(path):
    """The whole bench's table, by the names in COLUMNS."""
    d = read_table(path, HEADER, COLUMNS, 100)
    return {c: d[c] for c in COLUMNS}


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoidal, the end points interpolated); at least two samples
    must lie inside the window."""
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:.6g}..{t1:.6g} s")
    m = (t > t0) & (t < t1)
    if np.sum(m) < 2:
        raise MeasureError(f"fewer than two samples between {t0:.6g} and {t1:.6g} s")
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return np.trapezoid(yy, tt) / (t1 - t0)


def crossings(t, x, level, rising=True):
    """Times where x crosses level (linear interpolation), rising or falling."""
    a, b = x[:-1] - level, x[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a >= 0) & (b < 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def pulses(t, x, level):
    """(start, end) of each pulse above level; a pulse still high at the end has no end and is dropped."""
    up = crossings(t, x, level, True)
    down = crossings(t, x, level, False)
    out = []
    for u in up:
        later = down[down > u]
        if len(later):
            out.append((u, later[0]))
    return out


def edge_times(t, x, lo, hi):
    """10-90 % times of every full edge of x between the levels lo and hi."""
    times = []
    for rising in (True, False):
        start = crossings(t, x, lo if rising else hi, rising)
        end = crossings(t, x, hi if rising else lo, rising)
        for s in start:
            later = end[end > s]
            if len(later):
                times.append(later[0] - s)
    return np.array(times)


def interp(t, x, at):
    return np.interp(at, t, x)


def motional_energy(d):
    """0.5 Ls ils^2 + 0.5 Cs vcs^2 at every sample of a loaded record."""
    return 0.5 * budget.motional_inductance() * d["ils"] ** 2 + 0.5 * budget.motional_capacitance() * d["vcs"] ** 2


def measure(d, vdd, vddl):
    t = d["time"]
    peaks = crossings(t, d["ils"], 0.0, True)
    valleys = crossings(t, d["ils"], 0.0, False)
    need = N_INJ * N_INTERVALS + 1
    if len(peaks) < need:
        raise MeasureError(f"only {len(peaks)} crystal peaks, need {need} (run too short or crystal stopped)")
    bounds = peaks[0:need:N_INJ]
    energy = motional_energy(d)
    e_b = interp(t, energy, bounds)
    rises = (e_b[1:] - e_b[:-1]) / e_b[:-1] * 1e6
    fig = {"energy_rise_min_ppm": float(rises.min())}
    for k, r in enumerate(rises):
        fig[f"energy_rise_{k}_ppm"] = float(r)

    # clock count between the valleys half a period after boundaries 0 and 8
    v0 = valleys[valleys > bounds[0]]
    v8 = valleys[valleys > bounds[-1]]
    if not len(v0) or not len(v8):
        raise MeasureError("no valley after the first or the last boundary")
    w0, w1 = v0[0], v8[0]
    half = 0.5 * vdd
    e32 = crossings(t, d["clk32k"], half)
    e4 = crossings(t, d["clk4k"], half)
    n32 = int(np.sum((e32 > w0) & (e32 <= w1)))
    n4 = int(np.sum((e4 > w0) & (e4 <= w1)))
    fig["clk32k_edges"] = n32
    fig["clk4k_edges"] = n4
    fig["clock_slips"] = abs(n32 - N_INJ * N_INTERVALS) + abs(n4 - N_INTERVALS)

    # one valley pulse then one peak pulse in each interval
    gv = pulses(t, d["gv"], half)
    gp = pulses(t, d["gp"], half)
    slips = 0
    for k in range(N_INTERVALS):
        lo, hi = bounds[k], bounds[k + 1]
        v_in = [p for p in gv if lo <= p[0] < hi]
        p_in = [p for p in gp if lo <= p[0] < hi]
        if len(v_in) != 1 or len(p_in) != 1 or not v_in[0][0] < p_in[0][0]:
            slips += 1
    fig["pair_slips"] = slips

    # centre error of every pulse against the nearest extremum
    errs = []
    for name, plist, ext in (("v", gv, valleys), ("p", gp, peaks)):
        for k, (a, b) in enumerate(plist):
            c = 0.5 * (a + b)
            e = c - ext[np.argmin(np.abs(ext - c))]
            fig[f"centre_{name}{k}_us"] = float(e * 1e6)
            errs.append(abs(e))
    fig["centre_error_max_us"] = float(max(errs) * 1e6) if errs else float("nan")
    fig["pulses_v"] = len(gv)
    fig["pulses_p"] = len(gp)

    # power over whole frames 1..7
    m = (t >= bounds[1]) & (t <= bounds[-1])
    span = t[m][-1] - t[m][0]

    def avg(x):
        return np.trapezoid(x[m], t[m]) / span

    p_vdd = vdd * avg(d["ivdd"])
    p_vddl = vddl * avg(d["ivddl"])
    p_ib = avg(d["vibias"] * d["iib"])
    fig["power_vdd_nw"] = float(p_vdd * 1e9)
    fig["power_vddl_nw"] = float(p_vddl * 1e9)
    fig["power_ibias_nw"] = float(p_ib * 1e9)
    fig["power_nw"] = float((p_vdd + p_vddl + p_ib) * 1e9)
    p_blocks = 0.0
    for b in BLOCKS:
        p_b = vdd * avg(d["i" + b])
        fig[f"power_{b}_nw"] = float(p_b * 1e9)
        p_blocks += p_b
    fig["power_vdd_rest_nw"] = float((p_vdd - p_blocks) * 1e9)
    period = (bounds[-1] - bounds[1]) / (N_INJ * (N_INTERVALS - 1))
    fig["vdd_charge_pc"] = float(avg(d["ivdd"]) * period * 1e12)

    # slicer clock edges
    et = edge_times(t, d["clks"], 0.1 * vdd, 0.9 * vdd)
    if not len(et):
        raise MeasureError("no full CLKS edge")
    fig["clks_edge_ns"] = float(et.max() * 1e9)

    # start state read back
    t_half = bounds[0] + (peaks[1] - peaks[0]) / 4  # the first peak is a quarter period in
    first = t <= t_half
    fig["amp_mv"] = float(d["vd"][first].max() * 1e3)
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", nargs="?", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--vddl", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        path = a.file or os.path.join(os.environ["SIGNOFF_DIR"], "whole.dat")
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        vddl = a.vddl if a.vddl is not None else float(os.environ["SIGNOFF_VDDL"])
    except KeyError as e:
        print(f"measure_whole: {e} is not set and no argument gives it", file=sys.stderr)
        return 1
    try:
        fig = measure(load(path), vdd, vddl)
    except MeasureError as e:
        print(f"measure_whole: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
