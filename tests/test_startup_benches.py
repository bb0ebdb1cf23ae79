"""Tests of the start-up amplifier's benches (bench/startup.sp, bench/startup_off.sp) and their .control
measurements, run in ngspice on stand-in cells with a known answer in place of nagtick_startup."""

import cmath
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice")
W = 2 * math.pi * 32768
VDD, VDDL = 1.2, 0.15
PORTS = ".subckt nagtick_startup XA XB SU IB_SU AMP VDD VDDL VSS"


def run_bench(tmp_path, deck, cell, edit=None):
    """The bench as signoff runs it: a title, the models and corner, the cell, then the deck's body.
    Returns (figures, log): figures maps name -> text of every 'name = value' line."""
    body = open(os.path.join(ROOT, "bench", deck)).read().splitlines(keepends=True)
    text = "".join(body[1:])
    if edit:
        text = edit(text)
    header = (f".lib {MODELS}/models/cornerMOSlv.lib mos_tt\n"
              f".lib {MODELS}/models/cornerCAP.lib cap_typ\n"
              f".lib {MODELS}/models/cornerRES.lib res_typ\n"
              f".temp 27\n.param vdd={VDD}\n.param vddl={VDDL}\n")
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {MODELS}/osdi/{f}\n" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    (tmp_path / "run.sp").write_text(body[0] + header + cell + text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    log = done.stdout + done.stderr
    figures = dict(re.findall(r"^([a-z_0-9]+) = (\S+)\s*$", log, re.M))
    return figures, log


def number(figures, name):
    return float(figures[name])


def pin_impedance(g_pin, r_ab, gm=0.0):
    """Z = V(XA) - V(XB) for 1 A into XA and out of XB: the bench's pads (2 pF) and C0 (1 pF), each pin to
    ground through g_pin, r_ab across, and a current gm*V(XA) drawn from XB."""
    ya = g_pin + 1j * W * 2e-12
    yab = 1 / r_ab + 1j * W * 1e-12
    # [ya+yab, -yab; gm-yab, ya+yab] [va, vb] = [1, -1]
    a, b, c, d = ya + yab, -yab, gm - yab, ya + yab
    det = a * d - b * c
    va = (d * 1 - b * -1) / det
    vb = (a * -1 - c * 1) / det
    return va - vb


PASSIVE = PORTS + """
RAB XA XB 1meg
RUA VDDL XA 2g
RDA XA VSS 2g
RUB VDDL XB 2g
RDB XB VSS 2g
RDD VDD VSS 100meg
RIB IB_SU VSS 1meg
RSU SU VSS 1g
RAMP AMP VSS 1meg
* an inner node AMPB, which the bench starts with a .nodeset (the detector latch of the real cell)
RAMPB AMPB VSS 1meg
.ends
"""

# a Pierce-like stand-in: XB sinks 200 nS times XA's swing about VDDL/2; 1 Gohm across the pins
ACTIVE = PASSIVE.replace("RAB XA XB 1meg", "RAB XA XB 1g").replace(
    ".ends", "EREF REF VSS VDDL VSS 0.5\nGM XB VSS XA REF 200n\n.ends")


def test_on_bench_passive_known_answers(tmp_path):
    f, log = run_bench(tmp_path, "startup.sp", PASSIVE)
    z = pin_impedance(1e-9, 1e6)
    assert number(f, "rneg_kohm") == pytest.approx(z.real / 1e3, rel=2e-3)
    assert number(f, "rneg_kohm") > 0          # a passive network reads positive
    assert number(f, "xim_kohm") == pytest.approx(z.imag / 1e3, rel=2e-3)
    assert number(f, "vcm_mv") == pytest.approx(75.0, abs=0.01)
    assert number(f, "isu_na") == pytest.approx(12.0, rel=1e-3)
    assert number(f, "ivddl_na") == pytest.approx(0.075, rel=1e-3)
    # pins from 0 V towards 75 mV with tau = 1 Gohm x 2 pF: inside 5 mV after 5 us + tau*ln(15)
    assert number(f, "settle_ms") == pytest.approx(0.005 + 2.0 * math.log(15), abs=0.03)
    # VDD current follows the 10 us ramp: within 10 % of 12 nA from 9 us on (1 us samples: last miss at 8 us)
    assert 0.0079 < number(f, "bias_settle_ms") < 0.0091


def test_on_bench_negative_resistance_and_sign(tmp_path):
    f, log = run_bench(tmp_path, "startup.sp", ACTIVE)
    z = pin_impedance(1e-9, 1e9, gm=200e-9)
    assert z.real / 1e3 == pytest.approx(-281.4, abs=0.5)   # about -gm/(w^2 C1 C2)/4, as the brief puts it
    assert number(f, "rneg_kohm") == pytest.approx(z.real / 1e3, rel=2e-3)
    # twice the gm reads a clearly different figure: the bench resolves a factor of 2
    z2 = pin_impedance(1e-9, 1e9, gm=400e-9)
    assert abs(number(f, "rneg_kohm") - z2.real / 1e3) > 0.2 * abs(z.real / 1e3)


OFF = PORTS + """
RA XA VSS 100g
CA XA VSS 100f
RB XB VDD 200g
CB XB VSS 250f
RDD VDD VSS 1t
RDL VDDL VSS 1t
RAMP AMP VSS 1g
.ends
"""


def off_expected(ra, rb_to_vdd):
    """Leakage into XA (to VSS through ra) and XB (to VDD through rb_to_vdd) at VDDL/2, and the supply power.
    The bench's gshunt adds nothing here: every node of this stand-in is held by a source."""
    vp = VDDL / 2
    leak_a = vp / ra
    leak_b = abs((vp - VDD) / rb_to_vdd)
    power = VDD ** 2 / 1e12 + VDDL ** 2 / 1e12 + VDD * (VDD - vp) / rb_to_vdd
    return leak_a * 1e12, leak_b * 1e12, power * 1e12


def test_off_bench_known_answers(tmp_path):
    f, log = run_bench(tmp_path, "startup_off.sp", OFF)
    la, lb, p = off_expected(100e9, 200e9)
    assert number(f, "leak_xa_pa") == pytest.approx(la, rel=5e-3)
    assert number(f, "leak_xb_pa") == pytest.approx(lb, rel=5e-3)
    assert number(f, "off_power_pw") == pytest.approx(p, rel=5e-3)
    assert number(f, "cxa_off_ff") == pytest.approx(100, rel=5e-3)
    assert number(f, "cxb_off_ff") == pytest.approx(250, rel=5e-3)
    assert number(f, "gxa_off_ns") == pytest.approx(1 / 100e9 * 1e9, rel=2e-3)
    assert number(f, "gxb_off_ns") == pytest.approx(1 / 200e9 * 1e9, rel=2e-3)
    assert abs(number(f, "amp_off_v")) < 1e-6


def test_off_bench_reads_amp(tmp_path):
    # an AMP held at VDD reads VDD: the figure is the pin's level, not a constant
    f, log = run_bench(tmp_path, "startup_off.sp", OFF.replace("RAMP AMP VSS 1g", "RAMP AMP VDD 1meg"))
    assert number(f, "amp_off_v") == pytest.approx(VDD, rel=1e-3)


def test_off_bench_pins_not_swapped(tmp_path):
    # the same loads on the other pins: every per-pin figure follows its pin
    swapped = (PORTS + "\nRA XB VSS 100g\nCA XB VSS 100f\nRB XA VDD 200g\nCB XA VSS 250f\n"
               "RDD VDD VSS 1t\nRDL VDDL VSS 1t\nRAMP AMP VSS 1g\n.ends\n")
    f, log = run_bench(tmp_path, "startup_off.sp", swapped)
    la, lb, p = off_expected(100e9, 200e9)
    assert number(f, "leak_xb_pa") == pytest.approx(la, rel=5e-3)
    assert number(f, "leak_xa_pa") == pytest.approx(lb, rel=5e-3)
    assert number(f, "cxb_off_ff") == pytest.approx(100, rel=5e-3)
    assert number(f, "cxa_off_ff") == pytest.approx(250, rel=5e-3)


def test_missing_cell_gives_no_figures(tmp_path):
    f, log = run_bench(tmp_path, "startup.sp", "")
    assert "error" in log.lower()
    for name in ("rneg_kohm", "vcm_mv", "settle_ms"):
        assert name not in f or not re.match(r"^-?[0-9]", f[name])


def test_failed_operating_point_is_an_error(tmp_path):
    # a node held by nothing at DC (a current into a capacitor): the operating point cannot be found. The
    # bench turns off ngspice's transient fallback, so the failure is an error in the log (signoff voids a
    # run with an ngspice error) and the operating-point figures are not printed
    broken = "IBAD VSS NX 1n\nCX NX VSS 1p\n.ends"
    f, log = run_bench(tmp_path, "startup.sp", PASSIVE.replace(".ends", broken))
    assert "operating point could not be simulated" in log
    assert "vcm_mv" not in f or not re.match(r"^-?[0-9]", f["vcm_mv"])


def test_off_bench_missing_cell_gives_no_figures(tmp_path):
    f, log = run_bench(tmp_path, "startup_off.sp", "")
    assert "error" in log.lower()
    for name in ("leak_xa_pa", "leak_xb_pa", "off_power_pw", "gxa_off_ns"):
        assert name not in f or not re.match(r"^-?[0-9]", f[name])


def test_transient_stopped_early_is_not_a_number(tmp_path):
    # a run that ends before 20 ms must not report a settling time
    f, log = run_bench(tmp_path, "startup.sp", PASSIVE, edit=lambda t: t.replace("tran 1u 20m 0 10u", "tran 1u 10m 0 10u"))
    assert f["settle_ms"] == "transient_stopped_early"
    assert f["bias_settle_ms"] == "transient_stopped_early"
