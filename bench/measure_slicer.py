"""Figures of the slicer bench (bench/slicer.sp), read from the files it writes in its run folder.

slicer.dat and slicer_start.dat (time, v(REFC), v(CLKS), i(Vmc), v(VDD)): REFC is an unloaded cos(w (t - t_s))
of the drive, zero before t_s, so its falling zero crossings are XA's peaks and its rising ones XA's valleys.
Each peak from t_s + T on owns the window of +-T/4 around it and must hold exactly one rising CLKS edge (at
VDD/2), each valley one falling edge; an extremum with none counts as a lost edge, every further edge in its
window and every edge outside the windows (before t_s too) as an extra edge; edges in the first period after
t_s (the ramp's first lobe) are not judged. Printed per run (the start run with the prefix start_):
  rise_err_max_us, fall_err_max_us   the edge error (edge minus extremum) of largest magnitude, signed
  rise_err_mean_us, fall_err_mean_us the mean edge error
  lost_edges, extra_edges            counts
  clks_edge_ns                       the slowest 10-90 % CLKS edge
  power_nw                           VDD times the core's VDD current, averaged over the last three frames
op.dat (one row: v(G1), v(G2), v(BN2) with EN high and the pins at rest) and ac.dat (frequency, |v(G1)/v(XA)|,
|v(G2)/v(XB)|) give
  gate_offset_mv   the larger offset of the coupled gates from their reference BN2
  corner_hz        the higher of the two coupling corners (|H| at 0.7071 of its value at the sweep's top)
A missing file or vector, a run without extrema or edges, or a corner outside the sweep is an error (exit 1).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure_whole import MeasureError, read_table  # noqa: E402
from measure_whole import crossings as whole_crossings  # noqa: E402

T = 1.0 / 32768


def read(path, names, scale="time"):
    """The named columns of an ngspice table (bench/measure_whole.py's reader: one row at least; scale None
    for an operating point's table, whose first column is whatever vector ngspice lists first)."""
    d = read_table(path, None, names, 1, scale)
    return {n: d[n] for n in names}


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (direction +1) or falling (-1): bench/measure_whole.py's crossings."""
    return whole_crossings(t, v, level, direction > 0)


def edge_times_10_90(t, v, vdd):
    """Slowest 10-90 % transition of v (s), over every edge."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    worst = 0.0
    for direction in (1, -1):
        mids = crossings(t, v, 0.5 * vdd, direction)
        a = crossings(t, v, lo, direction)
        b = crossings(t, v, hi, direction)
        for m in mids:
            if direction > 0:
                s, e = a[a <= m], b[b >= m]
                if len(s) and len(e):
                    worst = max(worst, e[0] - s[-1])
            else:
                s, e = b[b <= m], a[a >= m]
                if len(s) and len(e):
                    worst = max(worst, e[0] - s[-1])
    return worst


def judge(extrema, edges):
    """Errors of the edges against the extrema; lost and extra counts, and which edges fell in a window.

    extrema: times of the extrema that own a +-T/4 window; edges: edge times. Edges outside every window
    are judged by the caller (run())."""
    errs, lost, extra = [], 0, 0
    used = np.zeros(len(edges), bool)
    for x in extrema:
        k = np.nonzero(np.abs(edges - x) <= T / 4)[0]
        used[k] = True
        if len(k) == 0:
            lost += 1
        else:
            errs.append(edges[k[0]] - x)
            extra += len(k) - 1
    return errs, lost, extra, used


def run(path):
    d = read(path, ["time", "v(refc)", "v(clks)", "imc", "vddv"])
    t, refc, clks, imc, vdd = d["time"], d["v(refc)"], d["v(clks)"], d["imc"], d["vddv"]
    vddv = float(np.median(vdd))
    on = np.nonzero(np.abs(refc) > 1e-9)[0]
    if len(on) == 0:
        raise MeasureError(f"{path}: REFC never starts")
    ts = t[on[0]]
    tend = t[-1]
    peaks = crossings(t, refc, 0.0, -1)
    valleys = crossings(t, refc, 0.0, 1)
    peaks = peaks[(peaks >= ts + T) & (peaks <= tend - T / 4)]
    valleys = valleys[(valleys >= ts + T) & (valleys <= tend - T / 4)]
    if len(peaks) < 2 or len(valleys) < 2:
        raise MeasureError(f"{path}: too few extrema")
    figs = {}
    lost = extra = 0
    for name, ext, direction in (("rise", peaks, 1), ("fall", valleys, -1)):
        edges = crossings(t, clks, 0.5 * vddv, direction)
        errs, lo, ex, used = judge(ext, edges)
        # edges outside every window: extra, except in the first period after t_s and after the last window
        free = edges[~used]
        free = free[(free < ts) | ((free >= ts + T) & (free <= ext[-1] + T / 4))]
        lost += lo
        extra += ex + len(free)
        if errs:
            e = np.array(errs)
            figs[f"{name}_err_max_us"] = e[np.argmax(np.abs(e))] * 1e6
            figs[f"{name}_err_mean_us"] = float(np.mean(e)) * 1e6
        else:
            figs[f"{name}_err_max_us"] = float("nan")
            figs[f"{name}_err_mean_us"] = float("nan")
    figs["lost_edges"] = lost
    figs["extra_edges"] = extra
    if len(crossings(t, clks, 0.5 * vddv, 1)) == 0:
        raise MeasureError(f"{path}: CLKS has no edge")
    figs["clks_edge_ns"] = edge_times_10_90(t, clks, vddv) * 1e9
    t0 = tend - 24 * T
    if t0 < t[0]:
        raise MeasureError(f"{path}: shorter than three frames")
    m = t >= t0
    figs["power_nw"] = vddv * np.sum(0.5 * (imc[m][1:] + imc[m][:-1]) * np.diff(t[m])) / (t[m][-1] - t[m][0]) * 1e9
    return figs


def corner(f, h):
    ref = h[-1]
    below = np.nonzero(h < ref / np.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("coupling corner below the AC sweep")
    i = below[-1]
    if i + 1 >= len(f):
        raise MeasureError("coupling corner above the AC sweep")
    # log-log interpolation between f[i] (below) and f[i+1] (above)
    lt = np.log(ref / np.sqrt(2))
    a, b = np.log(h[i]), np.log(h[i + 1])
    return float(np.exp(np.log(f[i]) + (np.log(f[i + 1]) - np.log(f[i])) * (lt - a) / (b - a)))


def coupling(folder):
    op = read(os.path.join(folder, "op.dat"), ["v(xc.xsl.g1)", "v(xc.xsl.g2)", "v(xc.xsl.bn2)"], None)
    ga, gb, g0 = op["v(xc.xsl.g1)"][0], op["v(xc.xsl.g2)"][0], op["v(xc.xsl.bn2)"][0]
    ac = read(os.path.join(folder, "ac.dat"), ["frequency", "ha", "hb"], "frequency")
    f = ac["frequency"]
    return {
        "gate_offset_mv": max(abs(ga - g0), abs(gb - g0)) * 1e3,
        "corner_hz": max(corner(f, ac["ha"]), corner(f, ac["hb"])),
    }


def main(folder):
    out = {}
    for k, v in run(os.path.join(folder, "slicer.dat")).items():
        out[k] = v
    for k, v in run(os.path.join(folder, "slicer_start.dat")).items():
        out["start_" + k] = v
    out.update(coupling(folder))
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as e:
        print(f"measure_slicer: {e}", file=sys.stderr)
        sys.exit(1)
