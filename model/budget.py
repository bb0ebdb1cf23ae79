#!/usr/bin/env python3
"""nagtick error budget: energy, amplitude, timing, noise duty, power and the crystal's start state.

The crystal loss per period, dV = Vosc*pi/Q, is the starting point. From it follow the energy each pulse pair
must return, the settled amplitude, the noise duty factor D = (2/n)(Tpulse/T) and the power of each block.
Equations are those of the architecture ("Energy and amplitude"), after Xu et al., "A 510-pW 32-kHz
Crystal Oscillator With High Energy-to-Noise-Ratio Pulse Injection", JSSC 2022; equation numbers are the paper's.

The sequencer's power lines are read from the kit's typical Liberty, never typed in: cell leakage and the
internal energy of the clock, gate and output arcs, converted from the Liberty's own units.

    python3 model/budget.py                 the table
    python3 model/budget.py --ic FILE       also write the crystal start-state include (bench/xtal_start.inc)
    python3 model/budget.py --liberty FILE  another Liberty file (default: the kit's typical one)

Plain Python 3.11 and numpy.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

# --- crystal and bench fixture (specification) ---
FS = 32768.0                  # Hz, series resonance
RS = 36e3                     # ohm, motional resistance
Q = 70000.0                   # crystal quality factor
C0 = 1e-12                    # F, shunt capacitance across the pins
CPAD = 2e-12                  # F, pad capacitance from each pin to ground
N_INJ = 8                     # periods per pulse pair
VDDL = (0.135, 0.150, 0.165)  # V, driver supply: slow, typical, fast
VDD_TYP = 1.2                 # V
A_START = 0.100               # V, differential amplitude the benches start from
TPULSE = 1e-6                 # s, nominal injection pulse width (0.8-1.2 us over PVT)
# The IP's own capacitance per pin (slicer coupling capacitor, driver and start-up devices), as the motional
# current sees it: the whole bench (schematic, tt) read 103.3 mV back from a start set with 0.3 pF, so the
# circuit's figure is 2 (2 pF + 0.15 pF) / 1.033 - 2 * 2 pF = 0.16 pF.
CEXTRA_PF = 0.16

# --- timing budget: allocation of the 2.5 us row (architecture, "Timing budget") ---
TIMING_LIMIT = 2.5e-6
TIMING_ALLOCATION = (
    ("slicer delay over PVT, amplitude and VDDL crossings", 1.0e-6),
    ("mismatch, 3 sigma (MP/MN sources, diode stacks, coupling)", 0.5e-6),
    ("sequencer + PG delay and Tpulse/2 spread", 0.3e-6),
    ("valley pulse shifts XA's centre: half the peak pulse's lag, centred by design", 0.55e-6),
    ("pin leakage droop over a frame at fast (<= 3 mV)", 0.15e-6),
)
JITTER_LIMIT = 250e-9         # s rms, slicer edge jitter row

# --- power (typical corner: 27 C, VDD 1.2 V, VDDL 0.15 V, start-up amplifier off) ---
POWER_LIMIT = 10e-9
POWER_STRETCH = 5e-9
IBIAS = 1e-9                  # A, sunk into the IP's diode-connected NMOS
V_IBIAS = 0.5                 # V, IBIAS pin voltage (0.4-0.6 V)
C_OUT = 20e-15                # F, load on CLK32K and on CLK4K
DRIVER_EFFICIENCY = 0.8       # (est.) crystal loss over energy taken from VDDL
ANALOG_LINES = (              # W (est.), the architecture's power table until block runs replace them
    ("bias tree outputs (slicer, PG)", 0.50e-9),
    ("slicer front end (push-pull, cascodes)", 0.40e-9),
    ("slicer regenerative output stage, to 2.5 ns edges", 1.20e-9),
    ("PG: gated bias, regenerative end, bootstrap, driver gate charge", 0.40e-9),
    ("start-up amplifier off, leakage", 0.05e-9),
)

# --- the sequencer as planned: ripple /8, SU flip-flop, one latch, a few gates, two output buffers ---
LIBERTY_TYP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
FLOP, LATCH = "sg13g2_dfrbpq_1", "sg13g2_dlhq_1"
SEQ_CELLS = (FLOP, LATCH, "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1", "sg13g2_buf_1")
# Flip-flops: (role, clock edges per second = clock frequency, toggling). A toggling flip-flop feeds !Q back to D.
SEQ_FLOPS = (
    ("bit 0 (CLKS, 32 kHz)", FS, True),
    ("bit 1 (16 kHz)", FS / 2, True),
    ("bit 2 (8 kHz, its Q is CLK4K)", FS / 4, True),
    ("SU (clocked once a frame by bit 2, holds)", FS / 8, False),
)
LATCH_GATE_HZ = FS            # the latch is transparent while CLKS is low: its gate runs at 32 kHz, data held
# Gates: (role, cell, count, output cycles per second of each, the (pin, cell) it drives, whose Liberty input
# capacitance is its load).
SEQ_GATES = (
    ("!Q to D of each ripple bit", "sg13g2_inv_1", 3, (FS / 2, FS / 4, FS / 8), ("D", FLOP)),
    ("!CLKS for the latch", "sg13g2_inv_1", 1, (FS,), ("GATE", LATCH)),
    ("CLKS and EN, to the CLK32K buffer", "sg13g2_and2_1", 1, (FS,), ("A", "sg13g2_buf_1")),
    ("FIRE_P = latch and CLKS", "sg13g2_and2_1", 1, (FS / 8,), ("A", "sg13g2_buf_1")),
    ("state 7 decode", "sg13g2_nand2_1", 1, (FS / 8,), ("A", "sg13g2_nor2_1")),
    ("FIRE_V", "sg13g2_nor2_1", 1, (FS / 8,), ("A", "sg13g2_buf_1")),
)
SEQ_BUFFERS = (("CLK32K", FS), ("CLK4K", FS / 8))   # sg13g2_buf_1 into C_OUT each
SMALL_SLEW_NS = 0.0186        # the Liberty's smallest slew index: the slicer's regenerative edges are sharp
MAX_SLEW_NS = 2.5074          # the flip-flop's max_transition, for the sensitivity line
SMALL_LOAD_PF = 0.001         # smallest load index, for internal arcs into the next cell's pin


class LibertyError(ValueError):
    """A Liberty file that is missing, garbled or lacks what the budget reads."""


# ------------------------------------------------------------------ crystal, energy and amplitude

def omega():
    return 2 * math.pi * FS


def motional_inductance():
    """Ls = Q Rs / ws."""
    return Q * RS / omega()


def motional_capacitance():
    """Cs = 1 / (ws^2 Ls)."""
    return 1.0 / (omega() ** 2 * motional_inductance())


def load_capacitance(cextra=0.0):
    """The capacitance the motional current sees at the pins: C0 + (Cpad + Cextra)/2 (2 pF bare)."""
    return C0 + (CPAD + cextra) / 2


def net_capacitance(cextra=0.0):
    """Cnet of eq. (13): C0 + Cpad, and the IP's own pin capacitance counted like the pads (3 pF bare)."""
    return C0 + CPAD + cextra


def decay_per_period(vosc):
    """Amplitude lost per period, eq. (9): dV = Vosc pi / Q."""
    return vosc * math.pi / Q


def crystal_loss(vosc, cextra=0.0):
    """Power lost in Rs, eq. (3): P = Rs/2 (Vosc CL ws)^2."""
    return RS / 2 * (vosc * load_capacitance(cextra) * omega()) ** 2


def loss_per_interval(vosc, cextra=0.0, n=N_INJ):
    """Energy lost over the n periods between pulse pairs."""
    return crystal_loss(vosc, cextra) * n / FS


def pair_energy(vosc, vinj, cextra=0.0):
    """Energy a valley-and-peak pulse pair returns, eq. (13): E = 2 Cnet Vosc Vinj."""
    return 2 * net_capacitance(cextra) * vosc * vinj


def settled_amplitude(vddl, cextra=0.0, n=N_INJ):
    """Vosc = VDDL / (1 + 0.5 pi n CL^2 / (Cnet Q Cs)), eq. (21): where the pair returns the interval's loss."""
    cl = load_capacitance(cextra)
    return vddl / (1 + 0.5 * math.pi * n * cl ** 2 / (net_capacitance(cextra) * Q * motional_capacitance()))


def motional_current(amplitude, cextra=0.0):
    """I0 = A ws C_load: the motional current amplitude for a differential pin amplitude A."""
    return amplitude * omega() * load_capacitance(cextra)


def motional_energy(amplitude, cextra=0.0):
    """E = 0.5 Ls I0^2, the energy held in the motional branch."""
    return 0.5 * motional_inductance() * motional_current(amplitude, cextra) ** 2


def cs_amplitude(amplitude, cextra=0.0):
    """Amplitude of v(Cs): I0 / (ws Cs) (about 104 V at 100 mV)."""
    return motional_current(amplitude, cextra) / (omega() * motional_capacitance())


def rise_per_interval(amplitude, vddl, cextra=0.0, n=N_INJ):
    """Relative rise of the motional energy over one interval: (E_pair - E_loss) / E, from amplitude A."""
    gain = pair_energy(amplitude, vddl - amplitude, cextra)
    return (gain - loss_per_interval(amplitude, cextra, n)) / motional_energy(amplitude, cextra)


def noise_duty(tpulse, n=N_INJ):
    """D = (2/n) (Tpulse / T)."""
    return 2.0 / n * tpulse * FS


# ------------------------------------------------------------------ timing and jitter

def quarter_period():
    return 0.25 / FS


def slope_at_crossing(amplitude):
    """XA's slope at its zero crossing, in V/s: XA carries half the differential amplitude."""
    return omega() * amplitude / 2


def jitter_allowance(amplitude, jitter=JITTER_LIMIT):
    """Input-referred noise (V rms) that the jitter row allows: jitter times the slope."""
    return jitter * slope_at_crossing(amplitude)


def peak_lag(vddl, cextra=0.0):
    """Lag of the peak pulse from the valley pulse's centre shift c = VDDL - Vosc on XA, over XA's slope."""
    vosc = settled_amplitude(vddl, cextra)
    return (vddl - vosc) / slope_at_crossing(vosc)


def timing_total():
    return sum(value for _, value in TIMING_ALLOCATION)


# ------------------------------------------------------------------ Liberty

_TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|[{}():;,]|\n|[^\s{}():;,"]+')
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class Group:
    """One Liberty group: its type (cell, pin, ...), its arguments, attributes and subgroups."""

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs, self.complex, self.groups = {}, {}, []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name):
        found = self.sub(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name!r}, expected one")
        return found[0]

    def number(self, key):
        if key not in self.attrs:
            raise LibertyError(f"{self.kind} {self.args} (line {self.line}) has no {key}")
        return _number(self.attrs[key], f"{key} of {self.kind} {self.args}")


def _number(text, what):
    try:
        value = float(text.strip('"'))
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: {text!r} is not finite")
    return value


def parse_liberty(text):
    """Parse Liberty text into its top group (the library). Raises LibertyError on any syntax fault."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m[0].count("\n"), text, flags=re.S)
    if "/*" in text:
        raise LibertyError("an unclosed comment")
    text = text.replace("\\\r\n", " ").replace("\\\n", " ")
    tokens, line = [], 1
    for match in _TOKEN.finditer(text):
        word = match[0]
        if word == "\n":
            line += 1
            tokens.append(("\n", line))
        else:
            tokens.append((word, line))
    pos = 0

    def peek(skip_newlines=True):
        nonlocal pos
        while skip_newlines and pos < len(tokens) and tokens[pos][0] == "\n":
            pos += 1
        return tokens[pos] if pos < len(tokens) else (None, line)

    def take(expected=None):
        nonlocal pos
        word, at = peek()
        if word is None:
            raise LibertyError(f"the file ends early (expected {expected or 'more'})")
        if expected is not None and word != expected:
            raise LibertyError(f"line {at}: expected {expected!r}, found {word!r}")
        pos += 1
        return word, at

    def body(group, closing):
        nonlocal pos
        while True:
            word, at = peek()
            if word is None:
                if closing:
                    raise LibertyError(f"group {group.kind} {group.args} from line {group.line} is never closed")
                return
            if word == "}":
                if not closing:
                    raise LibertyError(f"line {at}: an unmatched '}}'")
                pos += 1
                return
            if word == ";":
                pos += 1
                continue
            if word in "{}():,":
                raise LibertyError(f"line {at}: unexpected {word!r}")
            pos += 1
            name = word
            nxt, at2 = peek()
            if nxt == ":":
                pos += 1
                value = []
                while True:
                    word, at3 = peek(skip_newlines=False)
                    if word in (None, ";", "\n", "}"):
                        break
                    if word in "{(:,)":
                        raise LibertyError(f"line {at3}: unexpected {word!r} in the value of {name}")
                    value.append(word)
                    pos += 1
                if not value:
                    raise LibertyError(f"line {at2}: attribute {name} has no value")
                if peek(skip_newlines=False)[0] == ";":
                    pos += 1
                group.attrs[name] = " ".join(value)
            elif nxt == "(":
                pos += 1
                args, current = [], []
                while True:
                    word, at3 = take()
                    if word == ")":
                        break
                    if word == ",":
                        args.append(" ".join(current))
                        current = []
                    elif word in "{}(:;":
                        raise LibertyError(f"line {at3}: unexpected {word!r} in the arguments of {name}")
                    else:
                        current.append(word.strip('"'))
                if current or args:
                    args.append(" ".join(current))
                if peek()[0] == "{":
                    pos += 1
                    child = Group(name, args, at)
                    body(child, True)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"line {at}: {name!r} is followed by {nxt!r}, not ':' or '('")

    top = Group("", [], 0)
    body(top, False)
    libraries = top.sub("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, expected one")
    return libraries[0]


def _unit(text, suffix, what):
    match = re.fullmatch(r'"?\s*([0-9.eE+-]+)\s*([fpnumk]?)' + suffix + r'\s*"?', text.strip(), re.I)
    if not match:
        raise LibertyError(f"{what}: {text!r} is not a unit in {suffix}")
    return float(match[1]) * _PREFIX[match[2].lower()]


class Liberty:
    """The parts of a Liberty library that the budget reads, in SI units (W, J, F, s)."""

    def __init__(self, path):
        self.path = path
        try:
            with open(path, errors="strict") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"can't read the Liberty {path}: {error}") from None
        self.lib = parse_liberty(text)
        attrs = self.lib.attrs
        for key in ("leakage_power_unit", "voltage_unit", "time_unit"):
            if key not in attrs:
                raise LibertyError(f"{path}: no {key}")
        self.leakage_unit = _unit(attrs["leakage_power_unit"], "W", "leakage_power_unit")
        self.voltage_unit = _unit(attrs["voltage_unit"], "V", "voltage_unit")
        self.time_unit = _unit(attrs["time_unit"], "s", "time_unit")
        cap = self.lib.complex.get("capacitive_load_unit")
        if not cap or len(cap[0]) != 2:
            raise LibertyError(f"{path}: no capacitive_load_unit (value, unit)")
        self.cap_unit = _number(cap[0][0], "capacitive_load_unit") * _unit("1" + cap[0][1], "F", "capacitive_load_unit")
        # internal_power tables hold energy per transition in the unit capacitive_load_unit * voltage_unit^2
        self.energy_unit = self.cap_unit * self.voltage_unit ** 2
        self.voltage = _number(attrs.get("nom_voltage", ""), "nom_voltage") * self.voltage_unit
        self.templates = {g.args[0]: g for g in self.lib.sub("power_lut_template")}

    def cell(self, name):
        return self.lib.one("cell", name)

    def leakage(self, cell):
        """cell_leakage_power in W."""
        value = self.cell(cell).number("cell_leakage_power") * self.leakage_unit
        if value < 0:
            raise LibertyError(f"{cell}: negative cell_leakage_power")
        return value

    def pin(self, cell, pin):
        return self.cell(cell).one("pin", pin)

    def input_cap(self, cell, pin):
        """A pin's capacitance in F."""
        return self.pin(cell, pin).number("capacitance") * self.cap_unit

    def _table(self, table, slew_ns, load_pf):
        """Energy (J) of one rise_power/fall_power table at an input slew (ns) and output load (pF)."""
        values = [v for row in table.complex.get("values", [[]]) for v in row]
        data = [[_number(x, f"values at line {table.line}") for x in row.split(",")] for row in values]
        if not data or any(len(row) != len(data[0]) for row in data):
            raise LibertyError(f"line {table.line}: a table with no values or ragged rows")
        template = self.templates.get(table.args[0]) if table.args else None
        if table.args and table.args[0] != "scalar" and template is None:
            raise LibertyError(f"line {table.line}: unknown template {table.args[0]!r}")
        axes = []
        for index in ("index_1", "index_2"):
            source = table if index in table.complex else template
            if source is not None and index in source.complex:
                axes.append(np.array([_number(x, index) for x in source.complex[index][0][0].split(",")]))
        variables = [template.attrs.get(f"variable_{k}", "") for k in (1, 2)] if template is not None else []
        point = []
        for axis, variable in zip(axes, variables):
            if "transition" in variable:
                point.append(slew_ns * 1e-9 / self.time_unit)
            elif "capacitance" in variable:
                point.append(load_pf * 1e-12 / self.cap_unit)
            else:
                raise LibertyError(f"line {table.line}: table variable {variable!r} is not slew or load")
        grid = np.array(data)
        if len(axes) == 0:
            if grid.size != 1:
                raise LibertyError(f"line {table.line}: a scalar table with {grid.size} values")
            return float(grid.flat[0]) * self.energy_unit
        if len(axes) == 1:
            grid = grid.reshape(-1)
            if grid.size != axes[0].size:
                raise LibertyError(f"line {table.line}: {grid.size} values for {axes[0].size} indices")
            return _interp(axes[0], grid, point[0], table.line) * self.energy_unit
        if grid.shape != (axes[0].size, axes[1].size):
            raise LibertyError(f"line {table.line}: values {grid.shape} against indices {axes[0].size}x{axes[1].size}")
        rows = np.array([_interp(axes[1], row, point[1], table.line) for row in grid])
        return _interp(axes[0], rows, point[0], table.line) * self.energy_unit

    def arc_energy(self, cell, pin, state, related=None, slew_ns=SMALL_SLEW_NS, load_pf=SMALL_LOAD_PF):
        """(rise, fall) internal energy in J of a pin's internal_power in a given logic state.

        state maps pin names to 0/1; the group whose 'when' holds in that state is used, else the one without a
        'when'. related picks the group of that related_pin (output arcs)."""
        groups = [g for g in self.pin(cell, pin).sub("internal_power")
                  if related is None or g.attrs.get("related_pin", "").strip('"') == related]
        if not groups:
            raise LibertyError(f"{cell} pin {pin}: no internal_power" + (f" related to {related}" if related else ""))
        matching = [g for g in groups if "when" in g.attrs and _holds(g.attrs["when"], state)]
        default = [g for g in groups if "when" not in g.attrs]
        chosen = matching or default
        if len(chosen) != 1:
            raise LibertyError(f"{cell} pin {pin}: {len(chosen)} internal_power groups for the state {state}")
        energies = []
        for kind in ("rise_power", "fall_power"):
            tables = chosen[0].sub(kind)
            if len(tables) != 1:
                raise LibertyError(f"{cell} pin {pin}: {len(tables)} {kind} tables")
            energies.append(self._table(tables[0], slew_ns, load_pf))
        return tuple(energies)


def _interp(axis, values, x, line):
    if np.any(np.diff(axis) <= 0):
        raise LibertyError(f"line {line}: an index that does not rise")
    slack = 1e-9 * (axis[-1] - axis[0])  # unit conversion rounding at the table's ends
    if not (axis[0] - slack <= x <= axis[-1] + slack):
        raise LibertyError(f"line {line}: {x:g} outside the table's index {axis[0]:g}..{axis[-1]:g}")
    return float(np.interp(x, axis, values))


def _holds(when, state):
    """Evaluate a Liberty 'when' expression (! * & + | parentheses) in a state of 0/1 pin values."""
    text = when.strip().strip('"')
    if not re.fullmatch(r"[\w\s!*&+|()']+", text):
        raise LibertyError(f"can't read the condition {when!r}")
    names = set(re.findall(r"[A-Za-z_]\w*", text))
    missing = names - set(state)
    if missing:
        raise LibertyError(f"the condition {when!r} names pins {sorted(missing)} not in the state {state}")
    expression = re.sub(r"[A-Za-z_]\w*", lambda m: str(bool(state[m[0]])), text)
    expression = expression.replace("!", " not ").replace("*", " and ").replace("&", " and ")
    expression = expression.replace("+", " or ").replace("|", " or ")
    return bool(eval(expression, {"__builtins__": {}}, {}))  # only True/False, not/and/or and parentheses remain


def default_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set: can't find the kit's typical Liberty")
    return os.path.join(root, LIBERTY_TYP)


# ------------------------------------------------------------------ power

def flop_cycle_energy(lib, toggling, slew_ns=SMALL_SLEW_NS, load_pf=SMALL_LOAD_PF):
    """(clock pin, Q arc) energy per clock cycle of the flip-flop, in J, averaged over two cycles.

    The clock pin's rise+fall internal energy is read in the state the flip-flop is in at each edge; a toggling
    flip-flop (D = !Q) also switches Q once a cycle, whose arc the Liberty books on pin Q (related to CLK)."""
    clock, output = 0.0, 0.0
    for q in (0, 1):
        d = 1 - q if toggling else q
        rise, _ = lib.arc_energy(FLOP, "CLK", {"D": d, "RESET_B": 1, "Q": q}, slew_ns=slew_ns)
        q_after = d
        d_after = 1 - q_after if toggling else q_after
        _, fall = lib.arc_energy(FLOP, "CLK", {"D": d_after, "RESET_B": 1, "Q": q_after}, slew_ns=slew_ns)
        clock += rise + fall
        if toggling:
            q_rise, q_fall = lib.arc_energy(FLOP, "Q", {}, related="CLK", slew_ns=slew_ns, load_pf=load_pf)
            output += q_rise if q == 0 else q_fall
    return clock / 2, output / 2


def sequencer_power(lib, vdd=VDD_TYP):
    """The sequencer's leakage and switching lines, in W, each a (label, watts) pair, from the Liberty."""
    leak, switch = [], []
    flop_leak = lib.leakage(FLOP)
    leak.append((f"{len(SEQ_FLOPS)} x {FLOP}", len(SEQ_FLOPS) * flop_leak))
    leak.append((f"1 x {LATCH}", lib.leakage(LATCH)))
    gate_count = {}
    for _, cell, count, _, _ in SEQ_GATES:
        gate_count[cell] = gate_count.get(cell, 0) + count
    gate_count["sg13g2_buf_1"] = gate_count.get("sg13g2_buf_1", 0) + len(SEQ_BUFFERS)
    for cell, count in gate_count.items():
        leak.append((f"{count} x {cell}", count * lib.leakage(cell)))
    flop_clk_cap = lib.input_cap(FLOP, "CLK")
    for index, (role, f_clk, toggling) in enumerate(SEQ_FLOPS):
        e_load, load = 0.0, SMALL_LOAD_PF * 1e-12
        if toggling:
            # Q is a square wave at f_clk/2 charging the next flip-flop's clock pin (bit 2 clocks SU) and the
            # feedback inverter
            nxt = flop_clk_cap if index + 1 < len(SEQ_FLOPS) else 0.0
            load = nxt + lib.input_cap("sg13g2_inv_1", "A")
            e_load = 0.5 * load * vdd ** 2
        e_clk, e_q = flop_cycle_energy(lib, toggling, load_pf=load * 1e12)
        switch.append((f"{role}", f_clk * (e_clk + e_q + e_load)))
    latch_rise, latch_fall = lib.arc_energy(LATCH, "GATE", {"D": 0, "Q": 0})
    switch.append(("latch gate at 32 kHz, data held", LATCH_GATE_HZ * (latch_rise + latch_fall)))
    for label, cell, count, rates, (pin, driven) in SEQ_GATES:
        c_next = lib.input_cap(driven, pin)
        rise, fall = _gate_energy(lib, cell, c_next)
        power = sum(rates[min(k, len(rates) - 1)] * (rise + fall + c_next * vdd ** 2) for k in range(count))
        switch.append((f"{count} x {cell.removeprefix('sg13g2_')}: {label}", power))
    rise, fall = _gate_energy(lib, "sg13g2_buf_1", C_OUT)
    for name, rate in SEQ_BUFFERS:
        switch.append((f"buf_1 to {name}, internal (load in its own line)", rate * (rise + fall)))
    return leak, switch


def _gate_energy(lib, cell, load):
    """(rise, fall) internal energy of a gate's output, the worst of its input arcs, at a small slew."""
    output = [p for p in lib.cell(cell).sub("pin") if p.attrs.get("direction", "").strip('"') == "output"]
    if len(output) != 1:
        raise LibertyError(f"{cell}: {len(output)} output pins")
    related = {g.attrs.get("related_pin", "").strip('"') for g in output[0].sub("internal_power")}
    if not related or "" in related:
        raise LibertyError(f"{cell}: an output internal_power with no related_pin")
    arcs = [lib.arc_energy(cell, output[0].args[0], {}, related=r, load_pf=load * 1e12) for r in sorted(related)]
    return max(a[0] for a in arcs), max(a[1] for a in arcs)


def power_budget(lib, vddl=VDDL[1], vdd=VDD_TYP):
    """Power lines at typical in W: what enters the IP's pins (VDD, VDDL and IBIAS), grouped by block."""
    vosc = settled_amplitude(vddl)
    leak, switch = sequencer_power(lib, vdd)
    lines = [("IBIAS pin, V x I", V_IBIAS * IBIAS)]
    lines += list(ANALOG_LINES[:4])
    lines.append(("driver from VDDL: crystal loss / efficiency (est.)", crystal_loss(vosc) / DRIVER_EFFICIENCY))
    lines.append(("sequencer leakage (Liberty)", sum(v for _, v in leak)))
    lines.append(("sequencer switching (Liberty)", sum(v for _, v in switch)))
    lines.append(("output loads, C V^2 f: 20 fF at 32 and 4 kHz", C_OUT * vdd ** 2 * (FS + FS / 8)))
    lines.append(ANALOG_LINES[4])
    return lines, leak, switch


# ------------------------------------------------------------------ start state for benches

def start_state(amplitude, cextra=0.0):
    """Motional current amplitude and Cs voltage amplitude for a differential amplitude, at a rising zero crossing:
    pins at the common mode, i(Ls) = -I0 (from m2 back to XA), v(Cs) = I0 Rs (about 0)."""
    i0 = motional_current(amplitude, cextra)
    return {"i0": i0, "vcs_amp": cs_amplitude(amplitude, cextra), "vcs_start": i0 * RS}


def ic_include(cextra_pf=CEXTRA_PF):
    """The text of bench/xtal_start.inc."""
    cextra = cextra_pf * 1e-12
    settled_per_volt = settled_amplitude(1.0, cextra) * omega() * load_capacitance(cextra)
    lines = [
        "* Generated by model/budget.py --ic; do not edit",
        f"* xtal_i0: motional current amplitude (A) at {A_START * 1e3:g} mV differential with the IP's own pin",
        f"* capacitance estimate Cextra = {cextra_pf:g} pF per pin; xtal_i0_settled: at the settled amplitude of the",
        "* corner's vddl, same Cextra; xtal_i0_bare: at 100 mV for the crystal fixture alone (Cextra = 0).",
        "* Start at a rising zero crossing: .ic v(xa)={vcm} v(xb)={vcm} v(xxtal.m2)={vcm+xtal_i0*36k}",
        f".param xtal_i0={motional_current(A_START, cextra):.9e} "
        f"xtal_i0_settled={{vddl*{settled_per_volt:.9e}}} "
        f"xtal_i0_bare={motional_current(A_START):.9e}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ table

def report(lib):
    out = []
    p = out.append
    ws = omega()
    p("nagtick error budget (model/budget.py)")
    p("")
    p("Crystal")
    p(f"  fs = {FS:.0f} Hz, ws = {ws:.6g} rad/s, Rs = {RS / 1e3:g} kohm, Q = {Q:.0f}")
    p(f"  Ls = Q Rs / ws = {motional_inductance():.7g} H, Cs = 1/(ws^2 Ls) = {motional_capacitance() * 1e15:.6g} fF")
    p(f"  CL = C0 + Cpad/2 = {load_capacitance() * 1e12:g} pF, Cnet = C0 + Cpad = {net_capacitance() * 1e12:g} pF, "
      f"pulling Cs/(2 CL) = {motional_capacitance() / (2 * load_capacitance()) * 1e6:.0f} ppm")
    p("")
    p("Energy and amplitude (Cextra = 0)")
    p(f"  {'':28s} {'100 mV':>10s} {'135 mV':>10s}")
    p(f"  {'decay per period dV (uV)':28s} {decay_per_period(0.1) * 1e6:10.2f} {decay_per_period(0.135) * 1e6:10.2f}")
    p(f"  {'crystal loss P (pW)':28s} {crystal_loss(0.1) * 1e12:10.2f} {crystal_loss(0.135) * 1e12:10.2f}")
    p(f"  {'loss over 8 periods (fJ)':28s} {loss_per_interval(0.1) * 1e15:10.2f} {loss_per_interval(0.135) * 1e15:10.2f}")
    p(f"  {'motional energy (pJ)':28s} {motional_energy(0.1) * 1e12:10.3f} {motional_energy(0.135) * 1e12:10.3f}")
    p(f"  settled Vosc/VDDL = {settled_amplitude(1.0):.4f}")
    p(f"  {'VDDL (mV)':28s}" + "".join(f"{v * 1e3:10.0f}" for v in VDDL))
    p(f"  {'settled Vosc (mV)':28s}" + "".join(f"{settled_amplitude(v) * 1e3:10.1f}" for v in VDDL))
    p(f"  {'injection step Vinj (mV)':28s}" + "".join(f"{(v - settled_amplitude(v)) * 1e3:10.1f}" for v in VDDL))
    p(f"  {'pair energy, settled (fJ)':28s}" + "".join(
        f"{pair_energy(settled_amplitude(v), v - settled_amplitude(v)) * 1e15:10.2f}" for v in VDDL))
    p(f"  {'loss over 8 periods (fJ)':28s}" + "".join(
        f"{loss_per_interval(settled_amplitude(v)) * 1e15:10.2f}" for v in VDDL))
    p(f"  {'rise/interval from 100 mV':28s}" + "".join(f"{rise_per_interval(A_START, v) * 1e6:7.0f}ppm" for v in VDDL))
    p(f"  {'  same, Cextra ' + format(CEXTRA_PF, 'g') + ' pF':28s}" + "".join(
        f"{rise_per_interval(A_START, v, CEXTRA_PF * 1e-12) * 1e6:7.0f}ppm" for v in VDDL))
    p("")
    p("Noise duty factor D = (2/n)(Tpulse/T), n = 8")
    p("  " + ", ".join(f"Tpulse {t * 1e6:.1f} us: {noise_duty(t):.4f}" for t in (0.8 * TPULSE, TPULSE, 1.2 * TPULSE)))
    p("")
    p(f"Timing budget: injection centre within {TIMING_LIMIT * 1e6:.1f} us of the extremum; "
      f"T/4 = {quarter_period() * 1e6:.3f} us")
    for label, value in TIMING_ALLOCATION:
        p(f"  +-{value * 1e6:4.2f} us  {label}")
    p(f"  = {timing_total() * 1e6:.2f} us total")
    p("  peak pulse lag c/slope, c = VDDL - Vosc: " + ", ".join(
        f"{peak_lag(v) * 1e6:.2f} us at {v * 1e3:.0f} mV" for v in VDDL) + " (half of it is the allocation above)")
    p("")
    p(f"Jitter: {JITTER_LIMIT * 1e9:.0f} ns rms x slope at XA's crossing (XA carries half the differential)")
    p(f"  135 mV: slope {slope_at_crossing(0.135) * 1e-3:.2f} mV/us, allows {jitter_allowance(0.135) * 1e3:.2f} mV rms")
    for v in VDDL:
        a = settled_amplitude(v)
        p(f"  VDDL {v * 1e3:.0f} mV, Vosc {a * 1e3:.1f} mV: slope {slope_at_crossing(a) * 1e-3:.2f} mV/us, "
          f"allows {jitter_allowance(a) * 1e3:.2f} mV rms")
    p("")
    p("Crystal start state (rising zero crossing: pins at VDDL/2, i(Ls) = -I0, v(Cs) = I0 Rs)")
    for cextra_pf in (0.0, CEXTRA_PF):
        c = cextra_pf * 1e-12
        p(f"  Cextra {cextra_pf:g} pF per pin: C_load = {load_capacitance(c) * 1e12:.3f} pF")
        for label, a in [("100 mV", A_START)] + [(f"settled at VDDL {v * 1e3:.0f} mV ({settled_amplitude(v, c) * 1e3:.1f} mV)",
                                                    settled_amplitude(v, c)) for v in VDDL]:
            s = start_state(a, c)
            p(f"    {label:38s} I0 = {s['i0'] * 1e9:7.3f} nA, v(Cs) amplitude {s['vcs_amp']:6.1f} V, "
              f"v(Cs) start {s['vcs_start'] * 1e3:.2f} mV")
    p("")
    lines, leak, switch = power_budget(lib)
    p(f"Power at typical (VDD {VDD_TYP} V, VDDL {VDDL[1]} V), start-up amplifier off: VDD I(VDD) + VDDL I(VDDL) + "
      f"V(IBIAS) I(IBIAS)")
    p(f"  Liberty: {lib.path}")
    p(f"  units: leakage {lib.leakage_unit:g} W, internal energy {lib.energy_unit:g} J "
      f"(capacitive_load_unit x voltage_unit^2)")
    p("  cell_leakage_power: " + ", ".join(f"{c.removeprefix('sg13g2_')} {lib.leakage(c) * 1e9:.3f} nW"
                                         for c in SEQ_CELLS))
    e_clk, e_q = flop_cycle_energy(lib, True)
    e_clk_hold, _ = flop_cycle_energy(lib, False)
    e_clk_slow, e_q_slow = flop_cycle_energy(lib, True, slew_ns=MAX_SLEW_NS)
    p(f"  {FLOP}: leakage {lib.leakage(FLOP) * 1e9:.3f} nW; a toggling clock cycle {(e_clk + e_q) * 1e15:.1f} fJ "
      f"(clock pin {e_clk * 1e15:.1f} + Q arc {e_q * 1e15:.1f}); holding, clock pin {e_clk_hold * 1e15:.1f} fJ; "
      f"toggling at {MAX_SLEW_NS} ns slew {(e_clk_slow + e_q_slow) * 1e15:.1f} fJ")
    for label, value in leak:
        p(f"    leakage   {value * 1e9:6.3f} nW  {label}")
    for label, value in switch:
        p(f"    switching {value * 1e9:6.3f} nW  {label}")
    total = 0.0
    for label, value in lines:
        total += value
        p(f"  {value * 1e9:6.3f} nW  {label}")
    p(f"  {total * 1e9:6.3f} nW  total (limit {POWER_LIMIT * 1e9:.0f} nW, stretch {POWER_STRETCH * 1e9:.0f} nW): "
      f"{'within' if total <= POWER_LIMIT else 'OVER'} the limit")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ic", metavar="FILE", help="write the crystal start-state include")
    parser.add_argument("--liberty", metavar="FILE", help="the typical Liberty (default: the kit's)")
    args = parser.parse_args(argv)
    lib = Liberty(args.liberty or default_liberty())
    print(report(lib))
    if args.ic:
        with open(args.ic, "w") as handle:
            handle.write(ic_include())
        print(f"\nwrote {args.ic}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LibertyError as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        sys.exit(1)
