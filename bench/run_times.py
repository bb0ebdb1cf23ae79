#!/usr/bin/env python3
"""Elapsed time of every ngspice run of a signoff output folder, by bench and corner.

A run's folder holds the deck signoff wrote (run.sp) and ngspice's log (run.log); the run's elapsed time is
the log's last write less the deck's. Runs of one bench at one corner (the nominal run and its mismatch
samples, tt and tt_sample_N) are added up. Prints one line a bench and corner, then each bench's sum and
the total, in seconds.

Usage: run_times.py SPEC_DIR (for example build/signoff/nagtick/spec). A folder without runs, or a run
folder with its deck but no log (or the reverse), exits with status 1.
"""
import os
import re
import sys


def runs(spec):
    """{(bench, corner): [elapsed seconds of each run]} of the run folders under spec."""
    out = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            deck, log = os.path.join(rdir, "run.sp"), os.path.join(rdir, "run.log")
            if not (os.path.isfile(deck) or os.path.isfile(log)):
                continue
            if not (os.path.isfile(deck) and os.path.isfile(log)):
                raise ValueError(f"{rdir}: no run.sp or run.log")
            corner = re.sub(r"_sample_\d+$", "", run)
            out.setdefault((bench, corner), []).append(os.path.getmtime(log) - os.path.getmtime(deck))
    if not out:
        raise ValueError(f"{spec}: no runs")
    return out


def report(table):
    lines = []
    sums = {}
    for (bench, corner), times in sorted(table.items()):
        lines.append(f"{bench:16s} {corner:6s} {len(times):3d} runs {sum(times):9.1f} s")
        sums[bench] = sums.get(bench, 0.0) + sum(times)
    for bench, s in sorted(sums.items()):
        lines.append(f"{bench:16s} all    {s:18.1f} s")
    lines.append(f"{'total':16s}        {sum(sums.values()):18.1f} s")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: run_times.py SPEC_DIR", file=sys.stderr)
        return 1
    try:
        lines = report(runs(argv[0]))
    except (OSError, ValueError) as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
