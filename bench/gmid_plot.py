#!/usr/bin/env python3
"""gm/ID, ID/W and gm/gds tables of sg13_lv_nmos and sg13_lv_pmos from bench/gmid.sp (a design aid).

Reads the records gmid_<n|p>_<L>.txt that the deck writes in its run folder ($SIGNOFF_DIR, or --dir): VGS and six
drain currents per set (VDS 0.6 V and 0.075 V, each with a device 5 mV below and above). gm is the central
difference of ID along the VGS sweep, gds the central difference across the three drains. Writes the table as
CSV (default build/tables/gmid_<corner>.csv), prints for each device and L the subthreshold slope factor
n = 1 / (UT max(gm/ID)) (between 100 pA/um and 1 uA/um) and the VGS at which ID/W = 1 nA/um, and with --png plots gm/ID against ID/W.

    python3 bench/gmid_plot.py [--dir RUN] [--csv FILE] [--png FILE] [--temp C]

Any missing or garbled record is an error (exit 1).
"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LENGTHS = (("0p13", 0.13), ("0p5", 0.5), ("1", 1.0), ("2", 2.0), ("5", 5.0))   # instance tag, L in um
WIDTH_UM = 1.0
VDS = {"s": 0.6, "f": 0.075}       # the deck's sets: saturation, and the driver/start-up region
DVDS = 0.010                       # V between the low and high drains of a set
I_REF = 1e-9                       # A/um, the threshold current density of the table
I_FLOOR = 1e-12                    # A/um: below this, junction leakage, not the channel, sets ID
# A/um: n is read from gm/ID's peak in this window. Below it, near VGS = 0 (about 20 pA/um), the long NMOS's
# gm/ID shows a 2 % bump of the model, not of weak inversion; above it the devices leave weak inversion.
N_WINDOW = (1e-10, 1e-6)
K_Q = 1.380649e-23 / 1.602176634e-19


class TableError(ValueError):
    """A record that is missing, garbled or outside what the table needs."""


def column(kind, tag, node):
    return f"v.x{kind}{tag}.v{node}#branch"


def read_set(path, kind, tag):
    """VGS (V, magnitude) and a dict of drain currents (A, magnitude) by node: sl sm sh fl fm fh."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.array([[float(x) for x in line.split()] for line in handle if line.strip()])
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    except ValueError as error:
        raise TableError(f"{path}: a value that is not a number ({error})") from None
    names = ["v(g)"] + [column(kind, tag, node) for node in ("sl", "sm", "sh", "fl", "fm", "fh")]
    if missing := [name for name in names if name not in header]:
        raise TableError(f"{path}: no column {missing}")
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 20:
        raise TableError(f"{path}: {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value that is not finite")
    vgs = data[:, header.index("v(g)")]
    if np.any(np.diff(vgs) <= 0):
        raise TableError(f"{path}: VGS does not rise")
    sign = 1.0 if kind == "n" else -1.0
    currents = {}
    for node in ("sl", "sm", "sh", "fl", "fm", "fh"):
        current = sign * data[:, header.index(column(kind, tag, node))]
        if current[-1] <= 0:
            raise TableError(f"{path}: {node} carries {current[-1]:g} A at full VGS: wrong polarity")
        currents[node] = current
    return vgs, currents


def characterise(vgs, i_low, i_mid, i_high, width_um=WIDTH_UM, dvds=DVDS):
    """dict of arrays: id, id/W, gm, gm/ID, gds, gm/gds along VGS, for one VDS."""
    if np.any(i_mid <= 0):
        raise TableError("a drain current that is not positive")
    # gm/ID = d ln(ID) / dVGS by central differences: exact for an exponential (weak inversion), where a plain
    # difference of ID reads high by sinh(x)/x. The sweep's two end points have no central difference: NaN.
    gmid = np.full_like(vgs, np.nan)
    gmid[1:-1] = (np.log(i_mid[2:]) - np.log(i_mid[:-2])) / (vgs[2:] - vgs[:-2])
    gm = gmid * i_mid
    gds = (i_high - i_low) / dvds
    with np.errstate(divide="ignore", invalid="ignore"):
        return {"id": i_mid, "idw": i_mid / width_um, "gm": gm, "gmid": gmid, "gds": gds, "gmgds": gm / gds}


def slope_factor(table, temp_c):
    """n = 1 / (UT max gm/ID), over the points inside N_WINDOW."""
    ok = (table["idw"] > N_WINDOW[0]) & (table["idw"] < N_WINDOW[1]) & np.isfinite(table["gmid"])
    if ok.sum() < 5:
        raise TableError(f"fewer than five points between {N_WINDOW[0]:g} and {N_WINDOW[1]:g} A/um")
    peak = np.nanmax(table["gmid"][ok])
    if not peak > 0:
        raise TableError("no positive gm/ID")
    ut = K_Q * (temp_c + 273.15)
    return 1.0 / (ut * peak)


def vgs_at(vgs, table, density=I_REF):
    """VGS where ID/W first reaches density (log-linear interpolation)."""
    idw = table["idw"]
    above = np.nonzero(idw >= density)[0]
    if len(above) == 0 or above[0] == 0:
        raise TableError(f"ID/W never crosses {density:g} A/um inside the sweep")
    k = above[0]
    a, b = math.log(max(idw[k - 1], 1e-30)), math.log(idw[k])
    return vgs[k - 1] + (math.log(density) - a) / (b - a) * (vgs[k] - vgs[k - 1])


def build(folder, temp_c):
    """rows for the CSV and the summary per device and L."""
    rows, summary = [], []
    for kind in ("n", "p"):
        for tag, l_um in LENGTHS:
            vgs, cur = read_set(os.path.join(folder, f"gmid_{kind}_{tag}.txt"), kind, tag)
            entry = {"kind": kind, "l_um": l_um, "tag": tag}
            for key, vds in VDS.items():
                table = characterise(vgs, cur[key + "l"], cur[key + "m"], cur[key + "h"])
                for k in range(len(vgs)):
                    rows.append((kind, l_um, vds, vgs[k], table["id"][k], table["idw"][k], table["gm"][k],
                                 table["gmid"][k], table["gds"][k], table["gmgds"][k]))
                entry[f"n_{key}"] = slope_factor(table, temp_c)
                entry[f"vt_{key}"] = vgs_at(vgs, table)
                entry[f"table_{key}"] = table
                entry["vgs"] = vgs
            at = np.nanargmin(abs(np.log(entry["table_s"]["idw"] / (I_REF * 100))))
            entry["gmgds_100n"] = entry["table_s"]["gmgds"][at]
            summary.append(entry)
    return rows, summary


def write_csv(rows, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("type,l_um,vds_v,vgs_v,id_a,id_per_w_a_um,gm_s,gm_id_per_v,gds_s,gm_gds\n")
        for row in rows:
            handle.write(f"{row[0]}mos,{row[1]:g},{row[2]:g},{row[3]:.4f}," + ",".join(f"{x:.6e}" for x in row[4:]) + "\n")


def plot(summary, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise TableError("matplotlib is not installed: pip install matplotlib") from None
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for ax, kind, name in ((axes[0], "n", "sg13_lv_nmos"), (axes[1], "p", "sg13_lv_pmos")):
        for entry in (e for e in summary if e["kind"] == kind):
            table = entry["table_s"]
            ok = (table["idw"] > I_FLOOR * 10) & np.isfinite(table["gmid"])
            ax.semilogx(table["idw"][ok] * 1e6, table["gmid"][ok], label=f"L {entry['l_um']:g} um")
        ax.set_title(f"{name}, W 1 um, |VDS| 0.6 V, 27 C")
        ax.set_xlabel("ID/W (uA/um)")
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the deck's run folder")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    parser.add_argument("--csv", default=os.path.join(ROOT, "build", "tables", f"gmid_{corner}.csv"))
    parser.add_argument("--png", help="plot gm/ID against ID/W into this file")
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 27)))
    args = parser.parse_args(argv)
    if not args.dir:
        raise TableError("no run folder: give --dir or set SIGNOFF_DIR")
    rows, summary = build(args.dir, args.temp)
    write_csv(rows, args.csv)
    print(f"# gm/ID tables at {args.temp:g} C, W 1 um: {args.csv}")
    print("# device  L(um)  n(0.6V)  VGS@1nA/um(0.6V)  VGS@1nA/um(0.075V)  gm/gds@100nA/um  (VGS, |VDS| in V)")
    for e in summary:
        print(f"# {e['kind']}mos  {e['l_um']:5g}  {e['n_s']:7.3f}  {e['vt_s']:16.3f}  {e['vt_f']:18.3f}  "
              f"{e['gmgds_100n']:15.1f}")
    for e in summary:
        print(f"n_{e['kind']}_l{e['tag']} = {e['n_s']:.4f}")
        print(f"vt1n_{e['kind']}_l{e['tag']}_mv = {e['vt_s'] * 1e3:.1f}")
    if args.png:
        plot(summary, args.png)
        print(f"# plot: {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"gmid_plot.py: error: {error}", file=sys.stderr)
        sys.exit(1)
