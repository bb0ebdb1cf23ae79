#!/usr/bin/env python3
"""Figures of the startup_amp bench (bench/startup_amp.sp): the start-up block's amplitude detector (AMP), its
settled start-up amplitude with the crystal, and the pins' common mode.

startup_amp.dat holds time and the columns in COLUMNS (ngspice wrdata with wr_singlescale and wr_vecnames).
Copy d (detector): SU high from SU_HIGH (power-up), the pins' differential amplitude rising, below the threshold until
DRIVE, SU low in the window SU_LOW at the end (hand-over). Copies l and h: the crystal started below and above the settled amplitude.

Printed figures (name = number):
  thr_ratio        differential pin amplitude (half the peak-to-peak of v(XA)-v(XB)) over the period that ends
                   where AMP first rises through VDD/2 after SU returns high, over VDDL: the hand-over threshold
  thr_mv           the same in mV
  d_offset_mv      mean of v(XA)-v(XB) of copy d over the period before DRIVE: how far its pins have settled
  amp_su_low_v     highest AMP in the SU-low window (from 5 us after SU falls): the latch reset, a defined low
  amp_min_after_v  lowest AMP from one period after its rise to the end of the run: the steady level
  growth_l_per_s, growth_h_per_s   envelope growth rate d ln(A)/dt of copies l and h, from a straight-line
                   fit of ln(amplitude) per period, periods SKIP to the end
  amp_l_ratio, amp_h_ratio         their mean amplitudes over the same periods, over VDDL
  settled_ratio    amplitude where the growth rate, taken as linear in amplitude through the two copies,
                   is zero, over VDDL: the Pierce's settled amplitude
  settled_over_thr settled amplitude over the threshold (at least 1.1 is required)
  cm_err_mv        mean of (v(XA)+v(XB))/2 - VDDL/2 over the last TAIL periods, the larger in magnitude of
                   copies l and h (sign kept)
  xa_dc_err_mv, xb_dc_err_mv   mean of each pin - VDDL/2 over the same periods, the larger in magnitude
  p_on_nw          VDD*I(VDD) + VDDL*I(VDDL) of copy l over the last TAIL periods

Usage: measure_startup_amp.py [DIR]  (default $SIGNOFF_DIR, else the current folder). A missing file or
column, a non-finite sample, an AMP that never rises, growth rates that do not fall with amplitude, or a run
shorter than the periods it needs exits with status 1.
"""
import os
import sys

import numpy as np

COLUMNS = ["v(xad)", "v(xbd)", "v(ampd)", "v(sud)", "i(vddd)", "i(vddld)", "v(xal)", "v(xbl)", "i(vdl)",
           "i(vll)", "v(xah)", "v(xbh)", "v(vddld)"]
T = 1.0 / 32768
SU_HIGH = 21e-6              # the deck's supplies are up at 10 us, SU rises at 20 us
SU_LOW = (6.075e-3, 6.09e-3)  # SU falls at 6.07 ms (in 100 ns); 5 us for the latch to reset
DRIVE = 2.5e-3               # AMP must be low until here (copy d's envelope is below 0.7 VDDL until then)
SKIP = 100                   # periods from t = 0 left out (power-up and the crystal's start at 20 us: the
                             # pins' common mode settles over about 3 ms)
TAIL = 20                    # periods for the common mode and the power


class MeasureError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            names = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasureError(f"cannot read {path}: {e}")
    if not names or names[0] != "time":
        raise MeasureError("first column is not time")
    if data.shape[1] != len(names):
        raise MeasureError(f"{data.shape[1]} columns of data against {len(names)} names")
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise MeasureError(f"missing columns: {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError("non-finite sample")
    cols = {n: data[:, i] for i, n in enumerate(names)}
    return cols


def period_amplitudes(t, vd):
    """Half the peak-to-peak of vd in each whole period [k T, (k+1) T): (period start times, amplitudes)."""
    n = int(np.floor(t[-1] / T + 1e-9))
    starts, amps = [], []
    for k in range(n):
        m = (t >= k * T) & (t < (k + 1) * T)
        if m.sum() < 8:
            raise MeasureError(f"period {k} has {m.sum()} samples")
        starts.append(k * T)
        amps.append((vd[m].max() - vd[m].min()) / 2)
    return np.array(starts), np.array(amps)


def growth(t, vd):
    starts, amps = period_amplitudes(t, vd)
    if len(amps) < SKIP + 10:
        raise MeasureError(f"{len(amps)} periods, {SKIP + 10} needed")
    s, a = starts[SKIP:], amps[SKIP:]
    if np.any(a <= 0):
        raise MeasureError("a period without swing")
    g = np.polyfit(s, np.log(a), 1)[0]
    return g, float(np.mean(a))


def larger(a, b):
    return a if abs(a) >= abs(b) else b


def measure(cols):
    t = cols["time"]
    f = {}
    vddl = float(np.median(cols["v(vddld)"]))
    vdd = float(np.max(cols["v(sud)"]))
    if vddl <= 0 or vdd <= 0:
        raise MeasureError("supplies not positive")
    amp = cols["v(ampd)"]
    # detector: AMP low before the drive starts, then its first rise through VDD/2
    pre = (t > SU_HIGH) & (t < DRIVE)
    if pre.sum() < 2 or amp[pre].max() > vdd / 2:
        raise MeasureError("AMP is high before the drive starts (reset failed or a false rise)")
    on = (t > SU_HIGH) & (t < SU_LOW[0] - 5e-6)
    up = np.nonzero(on[1:] & (amp[1:] > vdd / 2) & (amp[:-1] <= vdd / 2))[0]
    if len(up) == 0:
        raise MeasureError("AMP never rises")
    i = up[0] + 1
    tr = t[i - 1] + (vdd / 2 - amp[i - 1]) * (t[i] - t[i - 1]) / (amp[i] - amp[i - 1])
    if tr < DRIVE + T:
        raise MeasureError("AMP rises in the drive's first period: no rising envelope before it")
    w = (t >= tr - T) & (t <= tr)
    vd = cols["v(xad)"] - cols["v(xbd)"]
    before = (t >= DRIVE - T) & (t < DRIVE)
    f["d_offset_mv"] = 1e3 * float(np.mean(vd[before]))
    thr = (vd[w].max() - vd[w].min()) / 2
    f["thr_ratio"] = thr / vddl
    f["thr_mv"] = 1e3 * thr
    low = (t >= SU_LOW[0]) & (t <= SU_LOW[1])
    if low.sum() < 2:
        raise MeasureError("no samples in the SU-low window")
    f["amp_su_low_v"] = float(amp[low].max())
    late = (t >= tr + T) & on
    if late.sum() < 2:
        raise MeasureError("AMP rises less than a period before the end of the run")
    f["amp_min_after_v"] = float(amp[late].min())
    # crystal copies
    gl, al = growth(t, cols["v(xal)"] - cols["v(xbl)"])
    gh, ah = growth(t, cols["v(xah)"] - cols["v(xbh)"])
    f["growth_l_per_s"], f["growth_h_per_s"] = gl, gh
    f["amp_l_ratio"], f["amp_h_ratio"] = al / vddl, ah / vddl
    if not (ah > al and gh < gl):
        raise MeasureError(f"growth does not fall with amplitude ({al:.4g} V: {gl:.4g}/s, {ah:.4g} V: {gh:.4g}/s)")
    settled = al - gl * (ah - al) / (gh - gl)
    f["settled_ratio"] = settled / vddl
    f["settled_over_thr"] = settled / thr
    tail = t >= t[-1] - TAIL * T
    cm, xa, xb = [], [], []
    for c in ("l", "h"):
        a, b = cols[f"v(xa{c})"][tail], cols[f"v(xb{c})"][tail]
        cm.append(1e3 * (np.mean((a + b) / 2) - vddl / 2))
        xa.append(1e3 * (np.mean(a) - vddl / 2))
        xb.append(1e3 * (np.mean(b) - vddl / 2))
    f["cm_err_mv"] = larger(*cm)
    f["xa_dc_err_mv"] = larger(*xa)
    f["xb_dc_err_mv"] = larger(*xb)
    f["p_on_nw"] = -1e9 * float(np.mean(vdd * cols["i(vdl)"][tail] + vddl * cols["i(vll)"][tail]))
    return f


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = measure(read(os.path.join(d, "startup_amp.dat")))
    except MeasureError as e:
        print(f"measure_startup_amp: {e}", file=sys.stderr)
        return 1
    for k, v in f.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
