#!/usr/bin/env python3
"""Measurement of bench/xtal_decay.sp: the crystal fixture's free decay.

Reads the record that the deck writes (xtal_decay.txt in $SIGNOFF_DIR, or the file given as the argument):
columns time, v(xa), v(xb), v(xxtal.m2), l.xxtal.ls#branch. The motional energy is
E = 0.5 Ls i(Ls)^2 + 0.5 Cs v(Cs)^2 with v(Cs) = v(xxtal.m2) - v(xb). E is averaged over each whole period
between rising zero crossings of v(xa) - v(xb) (which removes the exchange with the pin capacitances), and a
straight line through ln(mean E) against time gives the decay rate. Prints

    decay_err_pct = relative error (%) of the energy decay per period 1/fs against the ideal 2 pi/Q
    amp_mv        = differential amplitude (max - min)/2 over the first period, in mV
    decay_ppm     = the measured energy decay per period, in ppm

Any missing or garbled input is an error (exit 1), never a figure.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import budget  # noqa: E402  (the crystal's Ls, Cs, Q and fs come from the budget, as the fixture's do)

COLUMNS = ("time", "v(xa)", "v(xb)", "v(xxtal.m2)", "l.xxtal.ls#branch")
MIN_PERIODS = 16
RECORD = "xtal_decay.txt"


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""


def read_record(path):
    """The record as a dict of column name -> numpy array. Raises RecordError."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from None
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {missing} in the header {header}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in rows.splitlines() if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: a value that is not a number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value that is not finite")
    record = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return record


def rising_crossings(t, v):
    """Times where v crosses zero going up, by linear interpolation (a start exactly at zero is not one)."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def segment_mean(t, y, a, b):
    """Time average of y over [a, b], trapezoidal, with y interpolated at the ends."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (b - a))


def energy_decay(t, energy, edges, fs):
    """Energy decay per period 1/fs: the slope of ln(mean E over each period) against time, times -1/fs."""
    if len(edges) < MIN_PERIODS + 1:
        raise RecordError(f"{len(edges) - 1} whole periods, at least {MIN_PERIODS} needed")
    means = np.array([segment_mean(t, energy, a, b) for a, b in zip(edges[:-1], edges[1:])])
    if np.any(means <= 0):
        raise RecordError("a period with no motional energy")
    mids = (edges[:-1] + edges[1:]) / 2
    slope = np.polyfit(mids, np.log(means), 1)[0]
    return -slope / fs


def measure(record, ls, cs, q, fs):
    """dict of decay_err_pct, amp_mv and decay_ppm from a record."""
    t = record["time"]
    vd = record["v(xa)"] - record["v(xb)"]
    vcs = record["v(xxtal.m2)"] - record["v(xb)"]
    energy = 0.5 * ls * record["l.xxtal.ls#branch"] ** 2 + 0.5 * cs * vcs ** 2
    edges = rising_crossings(t, vd)
    if len(edges) < 2:
        raise RecordError("fewer than two rising zero crossings: no oscillation")
    decay = energy_decay(t, energy, edges, fs)
    first = (t >= t[0]) & (t <= t[0] + 1.0 / fs)
    if t[-1] < t[0] + 1.0 / fs:
        raise RecordError("the record is shorter than one period")
    ideal = 2 * math.pi / q
    return {
        "decay_err_pct": (decay - ideal) / ideal * 100,
        "amp_mv": (vd[first].max() - vd[first].min()) / 2 * 1e3,
        "decay_ppm": decay * 1e6,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], RECORD)
    else:
        raise RecordError("no record: give a file or set SIGNOFF_DIR")
    figures = measure(read_record(path), budget.motional_inductance(), budget.motional_capacitance(), budget.Q,
                      budget.FS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"xtal_decay.py: error: {error}", file=sys.stderr)
        sys.exit(1)
