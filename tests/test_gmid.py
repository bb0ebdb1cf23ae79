"""Tests of bench/gmid_plot.py on synthetic device records (an EKV-like law with a known n and threshold)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import gmid_plot  # noqa: E402

UT = gmid_plot.K_Q * 300.15
IS = 1e-6          # A, specific current of the synthetic device
LAMBDA = 0.5       # 1/V, channel-length modulation of the synthetic device


def ekv(vgs, vds, n, vt):
    return IS * np.log1p(np.exp((vgs - vt) / (2 * n * UT))) ** 2 * (1 + LAMBDA * vds)


def write_folder(folder, n=1.3, vt=0.4, polarity=None, drop=None):
    """The ten records of the deck, each device following the EKV law with slope factor n and threshold vt."""
    vgs = np.arange(-0.3, 1.2001, 0.005)
    for kind in ("n", "p"):
        sign = (1 if kind == "n" else -1) if polarity is None else polarity
        for tag, _ in gmid_plot.LENGTHS:
            names = ["v-sweep", "v(g)"]
            columns = [vgs, vgs]
            for node in ("sl", "sm", "sh", "fl", "fm", "fh"):
                vds = {"s": 0.6, "f": 0.075}[node[0]] + {"l": -0.005, "m": 0.0, "h": 0.005}[node[1]]
                names.append(gmid_plot.column(kind, tag, node))
                columns.append(sign * ekv(vgs, vds, n, vt))
            if drop == (kind, tag):
                continue
            with open(os.path.join(folder, f"gmid_{kind}_{tag}.txt"), "w") as handle:
                handle.write(" ".join(names) + "\n")
                for row in np.array(columns).T:
                    handle.write(" ".join(f"{x: .12e}" for x in row) + "\n")
    return folder


def expected_vt1n(n, vt, density=1e-9):
    x = math.expm1(math.sqrt(density / (IS * (1 + LAMBDA * 0.6))))
    return vt + 2 * n * UT * math.log(x)


@pytest.mark.parametrize("n, vt", [(1.3, 0.4), (1.1, 0.25)])
def test_known_slope_factor_and_threshold(tmp_path, n, vt):
    _, summary = gmid_plot.build(str(write_folder(tmp_path, n=n, vt=vt)), 27.0)
    assert len(summary) == 10
    for entry in summary:
        assert entry["n_s"] == pytest.approx(n, rel=0.01)
        assert entry["vt_s"] == pytest.approx(expected_vt1n(n, vt), abs=1e-3)


def test_gm_over_gds(tmp_path):
    # gds = lambda ID0 and gm = ID/(n UT) in weak inversion: gm/gds = (1 + lambda VDS) / (lambda n UT)
    vgs = np.arange(-0.3, 1.2001, 0.005)
    low, mid, high = (ekv(vgs, v, 1.3, 0.4) for v in (0.595, 0.6, 0.605))
    table = gmid_plot.characterise(vgs, low, mid, high)
    k = np.argmin(abs(vgs - 0.1))
    assert table["gmgds"][k] == pytest.approx((1 + LAMBDA * 0.6) / (LAMBDA * 1.3 * UT), rel=0.01)
    assert np.isnan(table["gmid"][0]) and np.isnan(table["gmid"][-1])


def test_wrong_polarity_fails(tmp_path):
    with pytest.raises(gmid_plot.TableError):
        gmid_plot.build(str(write_folder(tmp_path, polarity=-1)), 27.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(gmid_plot.TableError):
        gmid_plot.build(str(write_folder(tmp_path, drop=("p", "2"))), 27.0)


def test_garbled_record_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "gmid_n_1.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid_plot.TableError):
        gmid_plot.build(str(tmp_path), 27.0)


def test_script_writes_csv_and_fails_without_records(tmp_path):
    write_folder(tmp_path)
    csv = tmp_path / "t.csv"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "gmid_plot.py"), "--dir", str(tmp_path),
                           "--csv", str(csv)], capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(values["n_n_l1"]) == pytest.approx(1.3, rel=0.01)
    assert csv.read_text().count("\n") == 1 + 10 * 2 * 301
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "gmid_plot.py"), "--dir", str(empty),
                           "--csv", str(csv)], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
