"""The sequencer's generated transistor netlist, its flow helper and the measurement of bench/seq_tr.sp.

The netlist checks read build/seq/nagtick_seq.sp and build/seq/nagtick_seq.v as the flow leaves them
(TMPDIR=/tmp yosys -q -c flow/synth.tcl); a missing file fails. Node order is checked against the kit's
own .subckt lines, by parsers written here and not shared with the flow.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQ_SP = ROOT / "build" / "seq" / "nagtick_seq.sp"
SEQ_V = ROOT / "build" / "seq" / "nagtick_seq.v"
BENCH = ROOT / "bench" / "seq_tr.sp"
PORTS = ["CLKS", "EN", "AMP", "FIRE_V", "FIRE_P", "SU", "CLK32K", "CLK4K", "VDD", "VSS"]

sys.path.insert(0, str(ROOT / "flow"))
import seq_spice  # noqa: E402  (the flow's helper, tested below)


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit's cell netlist can't be read"
    d = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    assert d.is_dir(), f"no kit standard cells at {d}"
    return d


def kit_spice_path():
    return kit_dir() / "spice" / "sg13g2_stdcell.spice"


# ---- independent parsers and the checker ------------------------------------------------------

def kit_pins(text):
    """{cell: [pins]} from the .subckt lines of the kit's cell netlist."""
    pins = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            pins[tok[1]] = tok[2:]
    return pins


def spice_subckt(text, name="nagtick_seq"):
    """(ports, {instance: (nodes, cell)}, [include paths]) of one subcircuit."""
    ports, insts, includes, inside = None, {}, [], False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif key == ".ends":
            inside = False
        elif key == ".include":
            includes.append(" ".join(tok[1:]).strip("\"'"))
        elif inside and key.startswith("x"):
            if tok[0].lower() in insts:
                raise ValueError(f"instance {tok[0]} twice")
            insts[tok[0].lower()] = (tok[1:-1], tok[-1])
    if ports is None:
        raise ValueError(f"no .subckt {name}")
    return ports, insts, includes


def verilog_instances(text):
    """{instance: (cell, {pin: net})} of a flat structural Verilog module."""
    out = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\);", text, re.S | re.M):
        cell, name, body = m.groups()
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([^)\s]*)\s*\)", body))
        out[name.lstrip("\\")] = (cell, conns)
    return out


def check_netlist(sp_text, v_text, pins):
    """Errors in the SPICE netlist against the Verilog netlist and the kit's pin order ([] = good)."""
    errors = []
    _, sp, _ = spice_subckt(sp_text)
    ver = verilog_instances(v_text)
    if not ver:
        errors.append("no cell instance in the Verilog netlist")
    for name, (cell, conns) in ver.items():
        key = "x" + name.lower()
        if key not in sp:
            errors.append(f"{name}: not in the SPICE netlist")
            continue
        nodes, sp_cell = sp[key]
        if sp_cell != cell:
            errors.append(f"{name}: {sp_cell} in SPICE, {cell} in Verilog")
            continue
        if cell not in pins:
            errors.append(f"{name}: {cell} is not a kit cell")
            continue
        kit = pins[cell]
        if kit[-2:] != ["VDD", "VSS"]:
            errors.append(f"{cell}: kit pins {kit} do not end in VDD VSS")
            continue
        missing = [p for p in kit[:-2] if p not in conns]
        if missing or len(conns) != len(kit) - 2:
            errors.append(f"{name}: Verilog pins {sorted(conns)} against kit pins {kit[:-2]}")
            continue
        want = [conns[p] for p in kit[:-2]] + ["VDD", "VSS"]
        if [n.lower() for n in nodes] != [n.lower() for n in want]:
            errors.append(f"{name}: nodes {nodes}, kit order wants {want}")
    extra = set(sp) - {"x" + n.lower() for n in ver}
    errors.extend(f"{x}: in SPICE only" for x in sorted(extra))
    return errors


# ---- the generated netlist --------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated():
    assert SEQ_SP.is_file(), f"{SEQ_SP} missing: run the flow (TMPDIR=/tmp yosys -q -c flow/synth.tcl)"
    assert SEQ_V.is_file(), f"{SEQ_V} missing: run the flow"
    pins = kit_pins(kit_spice_path().read_text())
    assert "sg13g2_dfrbpq_1" in pins and pins["sg13g2_dfrbpq_1"][:4] == ["Q", "CLK", "D", "RESET_B"]
    return SEQ_SP.read_text(), SEQ_V.read_text(), pins


def test_ports_and_include(generated):
    sp, _, _ = generated
    ports, insts, includes = spice_subckt(sp)
    assert ports == PORTS
    assert insts
    assert includes == [str(kit_spice_path())]
    assert Path(includes[0]).is_file()


def test_node_order_follows_kit(generated):
    sp, v, pins = generated
    assert check_netlist(sp, v, pins) == []


def test_storage_elements(generated):
    _, v, _ = generated
    cells = [c for c, _ in verilog_instances(v).values()]
    flops = [c for c in cells if re.match(r"sg13g2_s?df", c)]
    latches = [c for c in cells if re.match(r"sg13g2_dl[hl]", c)]
    assert flops == ["sg13g2_dfrbpq_1"] * 3
    assert latches == []
    names = verilog_instances(v)
    # the .ic lines of bench/seq_tr.sp and bench/seq_state.inc name these instances
    for inst in ("q0_reg", "q1_reg", "q2_reg", "u_amp", "u_seen", "u_seen_b", "u_sun", "u_su"):
        assert inst in names


def ic_nodes(text):
    """Nodes under xdut.xseq named by the .ic lines of a deck: [(instance or None, node)]."""
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            for m in re.finditer(r"v\(xdut\.xseq\.([\w.]+)\)", line, re.I):
                parts = m.group(1).split(".")
                out.append((parts[0], parts[1]) if len(parts) == 2 else (None, parts[0]))
    return out


def missing_ic_nodes(ic, sp_text, kit_text):
    """The .ic nodes that the generated netlist and the kit's cells lack."""
    _, insts, _ = spice_subckt(sp_text)
    nets = {n.lower() for nodes, _ in insts.values() for n in nodes}
    cell_nodes = {}
    for line in kit_text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            current = tok[1]
            cell_nodes[current] = {t.lower() for t in tok[2:]}
        elif tok and tok[0].lower().startswith("x") and cell_nodes:
            cell_nodes[current].update(t.lower() for t in tok[1:5])
    missing = []
    for inst, node in ic:
        if inst is None:
            if node.lower() not in nets:
                missing.append(node)
        else:
            key = inst.lower()
            if key not in insts or node.lower() not in cell_nodes.get(insts[key][1], set()):
                missing.append(f"{inst}.{node}")
    return missing


def test_ic_nodes_exist(generated):
    sp, _, _ = generated
    kit = kit_spice_path().read_text()
    for deck in (BENCH, ROOT / "bench" / "seq_state.inc"):
        ic = ic_nodes(deck.read_text())
        assert len(ic) >= 15, deck
        assert missing_ic_nodes(ic, sp, kit) == [], deck
    # a node the netlist lacks is caught (the latch of an older sequencer)
    assert missing_ic_nodes([("xu_lat", "qint"), (None, "lat")], sp, kit) == ["xu_lat.qint", "lat"]
    assert missing_ic_nodes([("xq0_reg", "net99")], sp, kit) == ["xq0_reg.net99"]


def _swap_two_nodes(sp_text, cell):
    out, done = [], False
    for line in sp_text.splitlines():
        tok = line.split()
        if not done and tok and tok[0].startswith("X") and tok[-1] == cell:
            tok[1], tok[2] = tok[2], tok[1]
            line, done = " ".join(tok), True
        out.append(line)
    assert done, f"no {cell} instance to garble"
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_o21ai_1", "sg13g2_buf_1"])
def test_garbled_copy_fails(generated, tmp_path, cell):
    sp, v, pins = generated
    bad = tmp_path / "nagtick_seq.sp"
    bad.write_text(_swap_two_nodes(sp, cell))
    errors = check_netlist(bad.read_text(), v, pins)
    assert len(errors) == 1 and "nodes" in errors[0]


def test_missing_instance_fails(generated):
    sp, v, pins = generated
    lines = [ln for ln in sp.splitlines() if not ln.startswith("Xu_sun ")]
    assert len(lines) == len(sp.splitlines()) - 1
    assert any("u_sun" in e for e in check_netlist("\n".join(lines), v, pins))


def test_checker_reads_known_answer():
    pins = {"sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"]}
    v = "module nagtick_seq(a);\n  sg13g2_and2_1 u1 (\n    .A(p),\n    .B(q),\n    .X(r)\n  );\nendmodule\n"
    good = ".subckt nagtick_seq a\nXu1 r p q VDD VSS sg13g2_and2_1\n.ends\n"
    assert check_netlist(good, v, pins) == []
    # inputs first, as a Liberty-ordered blackbox would write them
    bad = ".subckt nagtick_seq a\nXu1 p q r VDD VSS sg13g2_and2_1\n.ends\n"
    assert len(check_netlist(bad, v, pins)) == 1
    swapped_supply = ".subckt nagtick_seq a\nXu1 r p q VSS VDD sg13g2_and2_1\n.ends\n"
    assert len(check_netlist(swapped_supply, v, pins)) == 1


# ---- the flow helper (flow/seq_spice.py) ----------------------------------------------------------

KIT_V_SNIPPET = """
module sg13g2_and2_1 (X, A, B);
\toutput X;
\tinput A, B;
\tand (X, A, B);
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
\toutput Q;
\tinput CLK, D, RESET_B;
endmodule
"""

RAW_SP = """* SPICE netlist generated by Yosys
.SUBCKT nagtick_seq EN CLKS AMP FIRE_V FIRE_P SU CLK32K CLK4K
X0 CLK32K CLKS EN sg13g2_and2_1
X1 q0 CLKS n0 EN sg13g2_dfrbpq_1
.ENDS nagtick_seq
"""

NET_V = """module nagtick_seq(EN, CLKS, AMP, FIRE_V, FIRE_P, SU, CLK32K, CLK4K);
  sg13g2_dfrbpq_1 q0_reg (
    .CLK(CLKS),
    .D(n0),
    .Q(q0),
    .RESET_B(EN)
  );
  sg13g2_and2_1 u_clk32k (
    .A(CLKS),
    .B(EN),
    .X(CLK32K)
  );
endmodule
"""


def test_stubs_keep_kit_order():
    text = seq_spice.stubs(KIT_V_SNIPPET)
    assert "module sg13g2_and2_1 (X, A, B);" in text
    assert "module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);" in text
    assert "  output X;\n  input A;\n  input B;\n" in text
    with pytest.raises(ValueError):
        seq_spice.stubs("module broken (X, A);\n output X;\nendmodule\n")


LIB = ('library (t) { leakage_power_unit : "1pW";\n cell (sg13g2_and2_1) { cell_leakage_power : 137.5; }\n'
       ' cell (sg13g2_dfrbpq_1) { cell_leakage_power : 510.5; }\n}\n')


def test_finish_names_orders_and_powers():
    text, report = seq_spice.finish(RAW_SP, NET_V, "/kit/cells.spice", LIB)
    lines = text.splitlines()
    assert ".subckt nagtick_seq CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD VSS" in lines
    assert "Xu_clk32k CLK32K CLKS EN VDD VSS sg13g2_and2_1" in lines
    assert "Xq0_reg q0 CLKS n0 EN VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".include /kit/cells.spice"
    assert "flip_flops = 1" in report
    assert "leakage_pw = 648.0" in report


def test_finish_refuses_mismatch():
    with pytest.raises(ValueError):  # a net differs between the two netlists
        seq_spice.finish(RAW_SP.replace("X1 q0 CLKS n0", "X1 q0 CLKS n9"), NET_V, "/k.sp", LIB)
    with pytest.raises(ValueError):  # a port is missing
        seq_spice.finish(RAW_SP.replace(" CLK4K\n", "\n", 1), NET_V, "/k.sp", LIB)
    with pytest.raises(ValueError):  # an instance is missing
        seq_spice.finish(RAW_SP.replace("X0 CLK32K CLKS EN sg13g2_and2_1\n", ""), NET_V, "/k.sp", LIB)


def test_liberty_leakage_known_answer():
    lib = ('library (x) { leakage_power_unit : "1pW";\n cell (a_1) { area : 1; cell_leakage_power : 63.0;\n'
           ' pin (A) { } }\n cell ("b_1") { cell_leakage_power : 510.5; }\n}\n')
    assert seq_spice.liberty_leakage(lib) == {"a_1": 63.0, "b_1": 510.5}
    report = seq_spice.cell_report(["a_1", "b_1", "a_1"], lib)
    assert "leakage_pw = 636.5" in report
    with pytest.raises(ValueError):
        seq_spice.cell_report(["c_1"], lib)
    with pytest.raises(ValueError):
        seq_spice.cell_report(["a_1"], lib.replace("1pW", "1nW"))


# ---- the measurement of bench/seq_tr.sp (its .control block on known waveforms) --------------------

T = 1 / 32768


def control_block():
    text = BENCH.read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def pwl(times, amp, length):
    """Pulses of height amp (an expression) rising at the given times (in periods), length (in
    periods) long."""
    pts = ["0 0"]
    for t in times:
        a, b = t * T, (t + length) * T
        pts += [f"{a:.9e} 0", f"{a + 1e-9:.9e} {amp}", f"{b:.9e} {amp}", f"{b + 1e-9:.9e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def synthetic_deck(v1, p1, v2, p2, with_fire_p=True, load_ohm=144e6, v_len=0.5, p_len=1.0, su_fall=15.5,
                   su_rise=None):
    """Sources standing in for the sequencer, then the bench's own .control block. v1, p1: FIRE_V and
    FIRE_P rise times (periods) in run 1; v2, p2 in run 2, which the block selects with en0 = 1;
    v_len, p_len: how long each pulse stays high (periods; the sequencer's are 0.5 and 1); su_fall,
    su_rise: when SU falls and rises again in run 1 (periods; None: never)."""
    lines = ["* synthetic stand-in for nagtick_seq", ".param vdd=1.2", ".param en0 = 0",
             ".param tclk = {1/32768}", "Vdd VDD 0 {vdd}", f"Rload VDD 0 {load_ohm}",
             "Vclk clks_src 0 PULSE(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})",
             "Rclk clks_src CLKS 10k", "Cclks CLKS 0 5f",
             "Ven en_src 0 PULSE({en0*vdd} {vdd} 5u 10n 10n 1 2)", "Ren en_src EN 10k"]
    nodes = [("FIRE_V", v1, v2, v_len)] + ([("FIRE_P", p1, p2, p_len)] if with_fire_p else [])
    for name, run1, run2, length in nodes:
        lines.append(f"V{name}1 {name} m{name} {pwl(run1, '{1.2*(1-en0)}', length)}")
        lines.append(f"V{name}2 m{name} 0 {pwl(run2, '{1.2*en0}', length)}")
    # CLK4K rises at 3.5 T, 11.5 T, 19.5 T, 27.5 T; SU is low throughout run 2
    lines.append("Vc4 CLK4K 0 PULSE(0 1.2 {3.5*tclk} 1n 1n {4*tclk} {8*tclk})")
    su = ["0 {1.2*(1-en0)}"]
    if su_fall is not None:
        su += [f"{{{su_fall}*tclk}} {{1.2*(1-en0)}}", f"{{{su_fall}*tclk+1n}} 0"]
        if su_rise is not None:
            su += [f"{{{su_rise}*tclk}} 0", f"{{{su_rise}*tclk+1n}} {{1.2*(1-en0)}}"]
    lines.append(f"Vsu SU 0 PWL({' '.join(su)})")
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def run_deck(tmp_path, deck):
    ng = shutil.which("ngspice")
    assert ng, "ngspice not found"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    out = subprocess.run([ng, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = out.stdout + out.stderr
    figures = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return figures, text


def test_measure_known_answer(tmp_path):
    fig, text = run_deck(tmp_path, synthetic_deck([17.0, 25.0], [17.5, 25.5], [1.0], [1.5]))
    assert "rror" not in text, text[-2000:]
    assert fig["fire_v_edges"] == 2 and fig["fire_p_edges"] == 2
    assert fig["clk4k_edges"] == 4
    assert abs(fig["su_final"]) < 1e-6
    assert fig["power_nw"] == pytest.approx(10.0, rel=1e-3)  # 1.2 V over 144 Mohm
    assert fig["order_ok"] == 1
    assert fig["su_fall_us"] == pytest.approx(15.5 * T * 1e6, abs=0.01)
    assert fig["handover_ok"] == 1
    assert fig["fire_v_idle_max"] < 1e-6 and fig["fire_p_idle_max"] < 1e-6
    assert fig["ic_fire_v_edges"] == 1 and fig["ic_fire_p_edges"] == 1
    assert fig["ic_fire_v_us"] == pytest.approx(T * 1e6, abs=0.01)
    assert fig["ic_fire_p_us"] == pytest.approx(1.5 * T * 1e6, abs=0.01)
    assert fig["ic_su_max"] < 1e-6
    assert fig["ic_ok"] == 1


def test_measure_power_scales(tmp_path):
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], load_ohm=72e6))
    assert fig["power_nw"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("v1,p1", [
    ([17.5, 25.5], [17.0, 25.0]),   # peak before valley: swapped edges
    ([17.0, 25.0], [18.5, 26.5]),   # peak a whole period late
    ([17.0, 25.0], [17.5]),         # one peak pulse missing
    ([17.0], [16.5, 17.5]),         # a lone peak pulse before the first valley pulse
])
def test_measure_bad_order(tmp_path, v1, p1):
    fig, text = run_deck(tmp_path, synthetic_deck(v1, p1, [1.0], [1.5]))
    assert fig["order_ok"] == 0
    assert fig["ic_ok"] == 1


def test_measure_sees_runt(tmp_path):
    deck = synthetic_deck([17.0], [17.5], [1.0], [1.5])
    # a 0.4 V, 5 ns runt on FIRE_P at 3.2 T: under VDD/2, so no edge, but not idle either
    deck = deck.replace("* synthetic stand-in for nagtick_seq\n", "* synthetic stand-in for nagtick_seq\n"
                        "Vrunt mFIRE_P mm 0\n", 1).replace("VFIRE_P2 mFIRE_P 0", "VFIRE_P2 mm r0")
    deck = deck.replace("Vc4 CLK4K", f"Vr r0 0 PWL(0 0 {3.2*T:.9e} 0 {3.2*T+1e-9:.9e} 0.4 {3.2*T+5e-9:.9e} 0.4 "
                        f"{3.2*T+6e-9:.9e} 0)\nVc4 CLK4K")
    fig, text = run_deck(tmp_path, deck)
    assert "rror" not in text, text[-2000:]
    assert fig["fire_p_edges"] == 1 and fig["order_ok"] == 1
    assert fig["fire_p_idle_max"] == pytest.approx(0.4, abs=0.01)
    assert fig["fire_v_idle_max"] < 1e-6


def test_measure_pulse_lengths(tmp_path):
    # a FIRE_V that stays high a whole period, or a FIRE_P two periods, is high where it should be idle
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], v_len=1.0))
    assert fig["fire_v_idle_max"] == pytest.approx(1.2, abs=0.01)
    assert fig["fire_p_idle_max"] < 1e-6
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], p_len=2.0))
    assert fig["fire_p_idle_max"] == pytest.approx(1.2, abs=0.01)
    assert fig["fire_v_idle_max"] < 1e-6


@pytest.mark.parametrize("kw", [
    dict(su_fall=8.0),                  # SU falls on the first wrap, before AMP (a period or more early)
    dict(su_fall=18.0),                 # SU falls after the first valley pulse
    dict(su_fall=15.5, su_rise=20.0),   # SU rises again after the hand-over
    dict(su_fall=None),                 # SU never falls
])
def test_measure_bad_handover(tmp_path, kw):
    fig, text = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], **kw))
    assert fig["order_ok"] == 1
    assert fig["handover_ok"] == 0


def test_measure_handover_time(tmp_path):
    # SU falling 50 ns after the wrap passes, 150 ns after it fails (tolerance 100 ns)
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], su_fall=15.5 + 50e-9 / T))
    assert fig["handover_ok"] == 1
    assert fig["su_fall_us"] == pytest.approx(15.5 * T * 1e6 + 0.05, abs=0.005)
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], su_fall=15.5 + 150e-9 / T))
    assert fig["handover_ok"] == 0


def test_measure_late_ic_pulse(tmp_path):
    fig, _ = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [2.5], [3.0]))
    assert fig["ic_ok"] == 0


def test_measure_missing_node_fails(tmp_path):
    fig, text = run_deck(tmp_path, synthetic_deck([17.0], [17.5], [1.0], [1.5], with_fire_p=False))
    assert "rror" in text
    assert fig["fire_p_edges"] == -1 and fig["ic_fire_p_edges"] == -1
    assert fig["order_ok"] == 0 and fig["ic_ok"] == 0 and fig["handover_ok"] == 0
