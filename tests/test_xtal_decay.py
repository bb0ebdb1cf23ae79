"""Tests of bench/xtal_decay.py on synthetic crystal records with a known decay and amplitude."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import xtal_decay  # noqa: E402

LS, CS, Q, FS = budget.motional_inductance(), budget.motional_capacitance(), budget.Q, budget.FS
IDEAL = 2 * math.pi / Q


def write_record(path, energy_decay=IDEAL, amplitude=0.1, periods=40, pulling=482e-6, per_period=256,
                 columns=xtal_decay.COLUMNS):
    """A free-running crystal record: the motional energy loses energy_decay per period 1/fs, the differential
    pin voltage has the given amplitude and rises through zero at t = 0. The oscillation runs pulled above fs,
    so the motional energy also ripples at twice the frequency, as in the circuit."""
    ws = 2 * math.pi * FS
    w = ws * (1 + pulling)
    t = np.arange(periods * per_period + 1) / (per_period * FS)
    envelope = np.exp(-energy_decay * FS * t / 2)
    i0 = amplitude * ws * 2e-12
    i = -i0 * envelope * np.cos(w * t)
    vcs = -i0 / (w * CS) * envelope * np.sin(w * t)
    vd = amplitude * envelope * np.sin(w * t)
    vcm = 0.075
    data = {"time": t, "v(xa)": vcm + vd / 2, "v(xb)": vcm - vd / 2, "v(xxtal.m2)": vcm - vd / 2 + vcs,
            "l.xxtal.ls#branch": i}
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:20s}" for name in columns) + "\n")
        for k in range(len(t)):
            handle.write(" ".join(f"{data[name][k]: .12e}" for name in columns) + "\n")
    return path


def run(path):
    return xtal_decay.measure(xtal_decay.read_record(path), LS, CS, Q, FS)


def test_known_decay_and_amplitude(tmp_path):
    figures = run(write_record(tmp_path / "r.txt"))
    assert abs(figures["decay_err_pct"]) < 0.05
    assert figures["decay_ppm"] == pytest.approx(IDEAL * 1e6, rel=5e-4)
    assert figures["amp_mv"] == pytest.approx(100, abs=0.1)


def test_energy_decay_twice_the_ideal_is_caught(tmp_path):
    # energy decaying at twice 2 pi/Q (or amplitude at 2 pi/Q) reads +100 %
    figures = run(write_record(tmp_path / "r.txt", energy_decay=2 * IDEAL))
    assert figures["decay_err_pct"] == pytest.approx(100, abs=0.2)


def test_amplitude_rate_mistaken_for_energy_is_caught(tmp_path):
    # an energy that decays only at pi/Q (the amplitude's rate) reads -50 %
    figures = run(write_record(tmp_path / "r.txt", energy_decay=IDEAL / 2))
    assert figures["decay_err_pct"] == pytest.approx(-50, abs=0.2)


def test_growth_reads_negative(tmp_path):
    # a growing energy is not a decay: the sign must survive
    figures = run(write_record(tmp_path / "r.txt", energy_decay=-IDEAL))
    assert figures["decay_err_pct"] == pytest.approx(-200, abs=0.3)


def test_amplitude_is_half_the_peak_to_peak(tmp_path):
    figures = run(write_record(tmp_path / "r.txt", amplitude=0.05))
    assert figures["amp_mv"] == pytest.approx(50, abs=0.05)


def test_column_order_is_read_from_the_header(tmp_path):
    order = tuple(reversed(xtal_decay.COLUMNS))
    a = run(write_record(tmp_path / "a.txt"))
    b = run(write_record(tmp_path / "b.txt", columns=order))
    assert a == pytest.approx(b)


def test_missing_record_fails(tmp_path):
    with pytest.raises(xtal_decay.RecordError):
        xtal_decay.read_record(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", columns=xtal_decay.COLUMNS[:-1])
    with pytest.raises(xtal_decay.RecordError):
        xtal_decay.read_record(path)


def test_garbled_value_fails(tmp_path):
    path = write_record(tmp_path / "r.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(xtal_decay.RecordError):
        xtal_decay.read_record(path)


def test_truncated_row_fails(tmp_path):
    path = write_record(tmp_path / "r.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7] + "\n")
    with pytest.raises(xtal_decay.RecordError):
        xtal_decay.read_record(path)


def test_too_short_fails(tmp_path):
    with pytest.raises(xtal_decay.RecordError):
        run(write_record(tmp_path / "r.txt", periods=8))


def test_no_oscillation_fails(tmp_path):
    with pytest.raises(xtal_decay.RecordError):
        run(write_record(tmp_path / "r.txt", amplitude=0.0))


def test_script_exits_nonzero_without_a_record(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "xtal_decay.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "decay_err_pct" not in done.stdout


def test_script_prints_figures(tmp_path):
    write_record(tmp_path / xtal_decay.RECORD)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "xtal_decay.py")], env=env,
                          capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert abs(float(values["decay_err_pct"])) < 0.05
    assert float(values["amp_mv"]) == pytest.approx(100, abs=0.1)
