"""The whole bench's metered copy of the top level (bench/nagtick_metered.sp) wires the blocks as
ip/nagtick.sp does: the same instances of the same cells on the same nets, except that each metered
VDD pin sits behind a 0 V source from VDD."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt(path, name):
    """Instances {name: (cell, nodes)}, 0 V sources {name: (a, b)} and ports of one .subckt."""
    lines, inside, ports = [], False, None
    with open(path) as f:
        for raw in f:
            s = raw.split("$")[0].strip()
            if not s or s.startswith("*"):
                continue
            w = s.split()
            if w[0].lower() == ".subckt" and w[1] == name:
                inside, ports = True, w[2:]
                continue
            if inside and w[0].lower() == ".ends":
                break
            if inside:
                lines.append(w)
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    inst, meters = {}, {}
    for w in lines:
        if w[0][0] in "xX":
            inst[w[0].lower()] = (w[-1], w[1:-1])
        elif w[0][0] in "vV" and len(w) == 4 and float(w[3]) == 0:
            meters[w[0].lower()] = (w[1], w[2])
        else:
            raise ValueError(f"{path}: unexpected line {' '.join(w)}")
    return ports, inst, meters


def unmetered(inst, meters):
    """Each instance's nodes with a meter's far node replaced by its near one."""
    far = {b: a for a, b in meters.values()}
    return {k: (cell, [far.get(n, n) for n in nodes]) for k, (cell, nodes) in inst.items()}


def check(top_path, copy_path):
    ports_t, inst_t, meters_t = subckt(top_path, "nagtick")
    ports_c, inst_c, meters_c = subckt(copy_path, "nagtick_metered")
    if meters_t:
        raise ValueError("the IP's top level holds a source")
    if ports_t != ports_c:
        raise ValueError(f"ports differ: {ports_t} against {ports_c}")
    for name, (a, b) in meters_c.items():
        if a != "VDD":
            raise ValueError(f"meter {name} is not fed from VDD")
        users = [k for k, (_, nodes) in inst_c.items() if b in nodes]
        if len(users) != 1:
            raise ValueError(f"meter {name} feeds {users}, not one block")
    if unmetered(inst_c, meters_c) != inst_t:
        raise ValueError("the metered copy's wiring differs from the top level's")
    return sorted(meters_c)


def test_copy_wires_the_blocks_as_the_top_level():
    meters = check(os.path.join(ROOT, "ip", "nagtick.sp"), os.path.join(ROOT, "bench", "nagtick_metered.sp"))
    assert meters == ["vm_core", "vm_pg", "vm_seq", "vm_su"]


def write_pair(tmp_path, copy_body):
    top = tmp_path / "top.sp"
    top.write_text(".subckt nagtick A B VDD VSS\nX1 A N1 VDD VSS cell_a\nX2 N1 B VDD VSS cell_b\n.ends nagtick\n")
    copy = tmp_path / "copy.sp"
    copy.write_text(".subckt nagtick_metered A B VDD VSS\n" + copy_body + ".ends nagtick_metered\n")
    return str(top), str(copy)


def test_known_good_pair(tmp_path):
    top, copy = write_pair(tmp_path, "V1 VDD V_A 0\nV2 VDD V_B 0\nX1 A N1 V_A VSS cell_a\nX2 N1 B V_B VSS cell_b\n")
    assert check(top, copy) == ["v1", "v2"]


@pytest.mark.parametrize("body", [
    # a swapped net
    "V1 VDD V_A 0\nX1 N1 A V_A VSS cell_a\nX2 N1 B VDD VSS cell_b\n",
    # another cell
    "V1 VDD V_A 0\nX1 A N1 V_A VSS cell_b\nX2 N1 B VDD VSS cell_b\n",
    # a block missing
    "V1 VDD V_A 0\nX1 A N1 V_A VSS cell_a\n",
    # one meter feeding two blocks
    "V1 VDD V_A 0\nX1 A N1 V_A VSS cell_a\nX2 N1 B V_A VSS cell_b\n",
    # a meter on the wrong supply
    "V1 VSS V_A 0\nX1 A N1 V_A VSS cell_a\nX2 N1 B VDD VSS cell_b\n",
])
def test_wrong_copies_fail(tmp_path, body):
    top, copy = write_pair(tmp_path, body)
    with pytest.raises(ValueError):
        check(top, copy)


def test_missing_subckt_fails(tmp_path):
    top, _ = write_pair(tmp_path, "")
    with pytest.raises(ValueError):
        check(top, top)
