#!/usr/bin/env python3
"""Figures of the inject benches (bench/inject.sp, bench/inject_states.sp) from their runs' samples.

Each file holds time, the motional current ils and the driver gate pulses v(xdut.gv), v(xdut.gp). XA's
valleys are the falling zero crossings of ils, its peaks the rising ones. Each run must hold exactly one
valley pulse (GV) followed by one peak pulse (GP); their centres (midpoints at VDD/2) are compared with the
nearest valley and peak.

inject (inject0.dat) prints:
  centre_v_us, centre_p_us  the valley and peak pulse centre minus the extremum (signed, us)
  centre_error_us           the larger magnitude of the two (the specification's row)
  tpulse_us                 the longer of the two gate pulses at VDD/2
inject_states (--states: inject0.dat and inject1.dat, the pair from two start states) prints:
  start_diff_us             largest change of a centre error between the two runs (design review 8)

Usage: measure_inject.py [DIR] [--vdd V] [--states]  (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD). A missing
file, a missing column or a run without exactly one pulse of each kind exits with status 1.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure_whole import MeasureError, crossings, pulses, read_table  # noqa: E402

HEADER = {"time": "time", "ils": "ils", "v(xdut.gv)": "gv", "v(xdut.gp)": "gp"}


def load(path):
    """The inject bench's table: every column of HEADER and no other."""
    d = read_table(path, HEADER, HEADER.values(), 100)
    if sorted(d) != sorted(HEADER.values()):
        raise MeasureError(f"{path}: columns {sorted(d)}, expected {sorted(HEADER.values())}")
    return d


def pair(d, vdd):
    """(valley centre error, peak centre error, longer pulse width) of the run's single pulse pair."""
    t = d["time"]
    gv = pulses(t, d["gv"], 0.5 * vdd)
    gp = pulses(t, d["gp"], 0.5 * vdd)
    if len(gv) != 1 or len(gp) != 1:
        raise MeasureError(f"{len(gv)} valley and {len(gp)} peak pulses, expected one of each")
    if not gv[0][0] < gp[0][0]:
        raise MeasureError("the peak pulse comes before the valley pulse")
    valleys = crossings(t, d["ils"], 0.0, False)
    peaks = crossings(t, d["ils"], 0.0, True)
    if not len(valleys) or not len(peaks):
        raise MeasureError("the motional current has no zero crossing")
    out = []
    for (a, b), ext in ((gv[0], valleys), (gp[0], peaks)):
        c = 0.5 * (a + b)
        out.append(c - ext[np.argmin(np.abs(ext - c))])
    out.append(max(gv[0][1] - gv[0][0], gp[0][1] - gp[0][0]))
    return out


def measure(d, vdd):
    v, p, w = pair(d, vdd)
    return {
        "centre_v_us": v * 1e6,
        "centre_p_us": p * 1e6,
        "centre_error_us": max(abs(v), abs(p)) * 1e6,
        "tpulse_us": w * 1e6,
    }


def measure_states(d0, d1, vdd):
    v0, p0, _ = pair(d0, vdd)
    v1, p1, _ = pair(d1, vdd)
    return {"start_diff_us": max(abs(v1 - v0), abs(p1 - p0)) * 1e6}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir", nargs="?", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--states", action="store_true", help="the inject_states bench's two runs")
    a = ap.parse_args(argv)
    try:
        folder = a.dir or os.environ["SIGNOFF_DIR"]
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        d0 = load(os.path.join(folder, "inject0.dat"))
        if a.states:
            fig = measure_states(d0, load(os.path.join(folder, "inject1.dat")), vdd)
        else:
            fig = measure(d0, vdd)
    except KeyError as e:
        print(f"measure_inject: {e} is not set and no argument gives it", file=sys.stderr)
        return 1
    except MeasureError as e:
        print(f"measure_inject: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
