#!/usr/bin/env python3
"""Figures of the pg bench (bench/pg.sp): the pulse generator and the driver onto the crystal pins.

pg.dat holds time and the columns in COLUMNS (ngspice wrdata with wr_singlescale and wr_vecnames). The run
must hold two pulse pairs: FIRE_V rises twice, FIRE_P rises twice, each after the FIRE_V before it, and
each FIRE rising edge is followed by exactly one gate pulse (GV for FIRE_V, GP for FIRE_P) before the next
FIRE edge of its kind. The frame runs from the first FIRE_V rising edge to the second; the idle window from
1 us after the first pair's last falling FIRE edge to 1 us before the second FIRE_V edge (driver off, pins
swinging, no bias current).

Printed figures (name = number):
  tpulse_v_us, tpulse_p_us      first pair: gate pulse width at VDD/2
  tpulse_max_us, tpulse_min_us  over all four pulses
  delay_max_ns                  largest delay from a FIRE rising edge to its gate's rising edge, at VDD/2
  centre_v_us, centre_p_us      first pair: pulse centre (midpoint at VDD/2) after its FIRE edge
  centre_spread_us              largest minus smallest centre offset of all four pulses
  gate_high_v                   highest level of GV and GP
  vgate_max_v                   largest voltage between a MOS gate and its drain, source or bulk, over every
                                device of the two one-shots and the driver (SHOT_GATES, DRIVER_GATES)
  p_pg_frame_nw                 the PG's VDD power averaged over the frame
  p_pg_idle_nw                  the PG's VDD power averaged over the idle window
  p_vddl_frame_nw               VDDL power (the driver's) averaged over the frame
  kick_mv                       largest excursion of the bias line from its idle median
  ibpg_max_v                    highest level of the sink's drain IB_PG
  pin_end_err_mv                largest distance of a pin from its target (VSS or VDDL) at the end of a pulse
  pin_settle_ns                 longest time from a gate's rising edge until both pins are within 5 % of VDDL
                                of their targets (the driver's Ron against the pins' capacitance)
  leak_xa_pa, leak_xb_pa        magnitude of the driver's mean current into XA and XB over the idle window
  leak_pin_pa                   the larger of the two

Usage: measure_pg.py [DIR]  (default $SIGNOFF_DIR). A missing file or column, a non-finite sample, or a
run whose edges and pulses are not as above exits with status 1.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure_whole import MeasureError, mean_over, read_table  # noqa: E402

COLUMNS = ["v(fire_v)", "v(fire_p)", "v(gv)", "v(gp)", "v(xa)", "v(xb)", "v(line)", "v(ib_pg)",
           "ipg", "iddl", "ixa", "ixb", "v(vdd)", "v(vddl)"]
IDLE_MARGIN = 1e-6
SETTLE_FRACTION = 0.05

# Every MOS gate of ip/pg.sp's one-shot and of ip/driver.sp with the nodes it faces (drain, source, bulk):
# node names inside a one-shot; FIRE and G are the channel's input and output, VDD and 0 the rails.
SHOT_GATES = [
    ("FIRE", ["fb", "VDD", "0"]),          # XI1p, XI1n
    ("fb", ["fd", "VDD", "0", "vr", "vc", "f", "G", "h"]),  # XI2, XMr, XMr2, XMfr, XN2p, XN1n
    ("vr", ["0", "e", "t"]),               # XC2 (gate capacitor), XMb
    ("vc", ["0", "t2", "IB_PG"]),          # XMcap, XMc
    ("FIRE", ["d", "e", "VDD"]),           # XMpre, XMpe
    ("d", ["da", "t", "0"]),               # XMa
    ("fn", ["d", "da", "0", "f2", "VDD"]), # XMcut, XB2
    ("fd", ["t", "t2", "0"]),              # XMsw
    ("e", ["f", "VDD"]),                   # XMq
    ("f", ["e", "0", "fn", "VDD"]),        # XMfb, XB1
    ("f2", ["h", "VDD", "G", "0"]),        # XN1p, XN2n
]
DRIVER_GATES = [(g, ["XA", "XB", "VDDL", "0"]) for g in ("GV", "GP")]
CHANNELS = (("xpg.xv.", "fire_v", "gv"), ("xpg.xp.", "fire_p", "gp"))


def load(path):
    """Columns of a wrdata file by lower-case name; the node columns beyond COLUMNS are kept too."""
    return read_table(path, None, ["time"] + COLUMNS, 100)


def node(d, name, prefix="", fire="", g=""):
    """Voltage of a node: a rail, a top-level node (upper case) or a one-shot node (lower case)."""
    if name == "0":
        return np.zeros_like(d["time"])
    key = {"FIRE": fire, "G": g}.get(name, name.lower() if name.isupper() else prefix + name)
    col = f"v({key})"
    if col not in d:
        raise MeasureError(f"missing column {col} for the gate voltages")
    return d[col]


def vgate_max(d):
    """Largest |V(gate) - V(terminal)| over time, every MOS of the one-shots and of the driver."""
    worst = 0.0
    for prefix, fire, g in CHANNELS:
        for gate, others in SHOT_GATES:
            vg = node(d, gate, prefix, fire, g)
            for o in others:
                worst = max(worst, float(np.max(np.abs(vg - node(d, o, prefix, fire, g)))))
    for gate, others in DRIVER_GATES:
        for o in others:
            worst = max(worst, float(np.max(np.abs(node(d, gate) - node(d, o)))))
    return worst


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, interpolated linearly."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def pulses_after(t, fire, g, half):
    """For each rising FIRE edge: (fire edge, gate rise, gate fall) of the one gate pulse before the next."""
    edges = crossings(t, fire, half, True)
    rise = crossings(t, g, half, True)
    fall = crossings(t, g, half, False)
    out = []
    for k, e in enumerate(edges):
        end = edges[k + 1] if k + 1 < len(edges) else t[-1]
        r = rise[(rise > e) & (rise < end)]
        f = fall[(fall > e) & (fall < end)]
        if len(r) != 1 or len(f) != 1 or not r[0] < f[0]:
            raise MeasureError(f"{len(r)} rising and {len(f)} falling gate edges after the FIRE edge at "
                               f"{e * 1e6:.3f} us, expected one pulse")
        out.append((e, r[0], f[0]))
    return out


def measure(d):
    t = d["time"]
    vdd = float(np.mean(d["v(vdd)"]))
    vddl = float(np.mean(d["v(vddl)"]))
    if not 0.5 < vdd < 2.0 or not 0.05 < vddl < 0.5:
        raise MeasureError(f"supplies out of range: VDD {vdd} V, VDDL {vddl} V")
    half = 0.5 * vdd
    fv = crossings(t, d["v(fire_v)"], half, True)
    fp = crossings(t, d["v(fire_p)"], half, True)
    if len(fv) != 2 or len(fp) != 2:
        raise MeasureError(f"{len(fv)} FIRE_V and {len(fp)} FIRE_P rising edges, expected 2 and 2")
    if not fv[0] < fp[0] < fv[1] < fp[1]:
        raise MeasureError("FIRE edges out of order (valley, peak, valley, peak expected)")
    pv = pulses_after(t, d["v(fire_v)"], d["v(gv)"], half)
    pp = pulses_after(t, d["v(fire_p)"], d["v(gp)"], half)
    every = pv + pp
    widths = [f - r for _, r, f in every]
    centres = [0.5 * (r + f) - e for e, r, f in every]
    delays = [r - e for e, r, _ in every]

    # pins at the end of each pulse: valley pulse pulls XA to VSS and XB to VDDL, the peak pulse the reverse;
    # settling: from the gate's rising edge until both pins are first within SETTLE_FRACTION * VDDL of
    # their targets (Ron times the pins' capacitance, seen through the crystal's own current)
    errs, settles = [], []
    for pulses, xa_t, xb_t in ((pv, 0.0, vddl), (pp, vddl, 0.0)):
        for _, r, f in pulses:
            errs.append(abs(np.interp(f, t, d["v(xa)"]) - xa_t))
            errs.append(abs(np.interp(f, t, d["v(xb)"]) - xb_t))
            w = (t >= r) & (t <= f)
            near = (np.abs(d["v(xa)"][w] - xa_t) <= SETTLE_FRACTION * vddl) & \
                   (np.abs(d["v(xb)"][w] - xb_t) <= SETTLE_FRACTION * vddl)
            if not near.any():
                raise MeasureError(f"the pins never came within {SETTLE_FRACTION:.0%} of VDDL of their targets "
                                   f"during the pulse at {r * 1e6:.3f} us")
            settles.append(t[w][np.argmax(near)] - r)

    falls = np.concatenate((crossings(t, d["v(fire_v)"], half, False), crossings(t, d["v(fire_p)"], half, False)))
    first_pair_falls = falls[(falls > fv[0]) & (falls < fv[1])]
    if not len(first_pair_falls):
        raise MeasureError("no falling FIRE edge in the first frame")
    i0, i1 = first_pair_falls.max() + IDLE_MARGIN, fv[1] - IDLE_MARGIN
    if not i1 - i0 > 10e-6:
        raise MeasureError(f"idle window only {(i1 - i0) * 1e6:.2f} us long")
    idle = (t > i0) & (t < i1)
    line_base = float(np.median(d["v(line)"][idle]))
    after = t > fv[0] - IDLE_MARGIN

    ixa = mean_over(t, d["ixa"], i0, i1)
    ixb = mean_over(t, d["ixb"], i0, i1)
    return {
        "tpulse_v_us": widths[0] * 1e6,
        "tpulse_p_us": widths[2] * 1e6,
        "tpulse_max_us": max(widths) * 1e6,
        "tpulse_min_us": min(widths) * 1e6,
        "delay_max_ns": max(delays) * 1e9,
        "centre_v_us": centres[0] * 1e6,
        "centre_p_us": centres[2] * 1e6,
        "centre_spread_us": (max(centres) - min(centres)) * 1e6,
        "gate_high_v": float(max(d["v(gv)"].max(), d["v(gp)"].max())),
        "vgate_max_v": vgate_max(d),
        "p_pg_frame_nw": vdd * mean_over(t, d["ipg"], fv[0], fv[1]) * 1e9,
        "p_pg_idle_nw": vdd * mean_over(t, d["ipg"], i0, i1) * 1e9,
        "p_vddl_frame_nw": vddl * mean_over(t, d["iddl"], fv[0], fv[1]) * 1e9,
        "kick_mv": float(np.max(np.abs(d["v(line)"][after] - line_base))) * 1e3,
        "ibpg_max_v": float(d["v(ib_pg)"].max()),
        "pin_end_err_mv": max(errs) * 1e3,
        "pin_settle_ns": max(settles) * 1e9,
        "leak_xa_pa": abs(ixa) * 1e12,
        "leak_xb_pa": abs(ixb) * 1e12,
        "leak_pin_pa": max(abs(ixa), abs(ixb)) * 1e12,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure_pg: no folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = measure(load(os.path.join(folder, "pg.dat")))
    except MeasureError as e:
        print(f"measure_pg: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
