import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pumice.datasheet import DATASHEET, head_commit, write_section
from pumice.spice import ROOT

TOP = ROOT / "spice" / "pumice_tile.sp"
TOP_CELL = "pumice_tile"
NETLISTS = ROOT / "build" / "netlist"

# KIT GEOMETRY (ASAP7 PDK design rule manual, release 1p7, sections 3.3 to 3.5)
FIN_PITCH_UM = 0.027              # FIN.S.1, exact vertical fin pitch
GATE_PITCH_UM = 0.054             # GATE.S.1, exact horizontal gate pitch
# GATE.W.1 fixes the drawn gate at 20 nm (21 nm in the models), so a longer channel is drawn as a
# stack of that many gates in series
GATE_LENGTH_M = 21e-9
# Diffusions on different nets must be 92 nm apart (ACTIVE.S.2A), more than one gate pitch, so every
# device is charged two more pitches for a break with its dummy gate
BREAK_PITCHES = 2
# A 7.5-track row holds six fins (162 nm) in 270 nm, which leaves room for wells, N to P spacing and rails.
ROW_FACTOR = 270 / 162
# Analog devices also need dummies, guard rings and wider wiring than a logic row, taken as nearly as much
# again as the row factor
ROUTING_FACTOR = 3.0

# CAPACITORS
# The kit's layer tables hold no MIM or other capacitor layer, so a capacitor is built from metal fingers
# or from FinFETs. Fingers run at each layer's minimum width and equal space (M1.W.1 and M1.S.1 for M1 to
# M3, M4.W.1 and M4.AUX.2 for M4 and M5), and only the lateral field between them is counted, at an
# assumed aspect ratio and dielectric constant. A quarter is then left for finger ends, vias and wiring.
FINGER_WIDTHS_UM = (0.018, 0.018, 0.018, 0.024, 0.024)     # M1 to M5
FINGER_ASPECT = 2.0
FINGER_K = 3.0
FINGER_USE = 0.75
EPSILON_0 = 8.854e-12             # F/m
FINGER_FF_PER_UM2 = FINGER_USE * sum(FINGER_K * EPSILON_0 * 1e9 * FINGER_ASPECT / (2 * width)
                                     for width in FINGER_WIDTHS_UM)
# Gate oxide (TOXP 2.1 nm) over the fin's perimeter (2 HFIN + TFIN) at one gate length, and both overlap
# terms (CGSO, CGDO), from the TT model card of nmos_lvt. Fringe is left out, so the area errs large.
FIN_PERIMETER_M = 2 * 32e-9 + 6.5e-9
MOS_CAP_F_PER_FIN = 3.9 * EPSILON_0 / 2.1e-9 * FIN_PERIMETER_M * GATE_LENGTH_M + 2 * 1.6e-10 * FIN_PERIMETER_M
# The regulator's output capacitor holds vreg (0.50 V) to vss, so an NMOS in inversion can build it. One
# large array of two plates needs no signal wiring, so it takes the row factor alone. Every other capacitor
# carries a signal or a control voltage that crosses the threshold, so it is a finger capacitor.
MOS_CAPACITORS = {("ldo_core", "cout")}
# A capacitor whose value scales with wireload stands for wiring, which the routing factor counts
WIRE_LOAD_PARAMETER = "wireload"

# RESISTORS
# The kit has no resistor device either. A resistor is taken as a meander of minimum-width M1 at 70.4 ohm
# a micrometre (the layer resistance that the OpenROAD flow scripts set for ASAP7) on a 36 nm pitch, with
# a quarter more area for its turns, contacts and spacing.
RESISTOR_OHM_PER_UM2 = 70.4 / 0.036 / 1.25

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SPREAD = re.compile(r"^\{(.+?)\s*\*\s*[rc]spread\}$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Tally:
    transistors: int = 0
    capacitors: int = 0
    resistors: int = 0
    fin_um2: float = 0.0          # fins and gates at their pitches, breaks included
    capacitor_um2: float = 0.0
    resistor_um2: float = 0.0
    wire_loads: int = 0

    def add(self, other, times=1):
        for key in vars(self):
            setattr(self, key, getattr(self, key) + times * getattr(other, key))

    @property
    def devices(self):
        return self.transistors + self.capacitors + self.resistors

    @property
    def estimate_um2(self):
        return ROUTING_FACTOR * self.fin_um2 + self.capacitor_um2 + self.resistor_um2


# NETLIST READING

def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def nominal(text, where):
    """A passive's value at a spread of 1: a number, or {NUMBER*rspread} or {NUMBER*cspread}."""
    match = SPREAD.match(text)
    return number(match.group(1) if match else text, where)


def logical_lines(text, source):
    """(line number, words) of each element or dot line, continuation lines joined, comments dropped."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number_}: continuation line with nothing to continue")
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number_, line.split()))
    return lines


def read_subcircuits(text, source, library=None):
    """The subcircuits of a netlist as {name: [(where, words), ...]}, added to library."""
    library = {} if library is None else library
    current, body = None, []
    for number_, words in logical_lines(text, source):
        where = f"{source}:{number_}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: .subckt inside {current} or without a name")
            current, body = words[1].lower(), []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if current in library and [w for _, w in library[current]] != [w for _, w in body]:
                raise NetlistError(f"{where}: subcircuit {current} is defined twice, differently")
            library[current] = body
            current = None
        elif keyword.startswith("."):
            if keyword != ".end":
                raise NetlistError(f"{where}: {words[0]} has no meaning for the area")
        elif current is None:
            raise NetlistError(f"{where}: element {words[0]} outside every subcircuit")
        else:
            body.append((where, words))
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current} has no .ends")
    return library


def split_parameters(words):
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return positional, parameters


# DEVICE AREAS

def multiplier(parameters, where):
    value = number(parameters.get("m", "1"), where)
    if value < 1 or value != int(value):
        raise NetlistError(f"{where}: m={parameters['m']} is not a whole count")
    return int(value)


def transistor(words, where):
    positional, parameters = split_parameters(words)
    if len(positional) != 6 or not re.match(r"^[np]mos", positional[5], re.IGNORECASE):
        raise NetlistError(f"{where}: a transistor needs four nodes and an nmos or pmos model")
    if "nfin" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: transistor without nfin or l")
    fins = number(parameters["nfin"], where)
    gates = round(number(parameters["l"], where) / GATE_LENGTH_M)
    if fins < 1 or fins != int(fins) or gates < 1:
        raise NetlistError(f"{where}: nfin={parameters['nfin']} l={parameters['l']} is no drawable device")
    count = multiplier(parameters, where)
    return Tally(transistors=count,
                 fin_um2=count * fins * FIN_PITCH_UM * (gates + BREAK_PITCHES) * GATE_PITCH_UM)


def capacitor(cell, words, where):
    positional, parameters = split_parameters(words)
    if len(positional) != 4:
        raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
    if WIRE_LOAD_PARAMETER in positional[3].lower():
        return Tally(wire_loads=1)
    count = multiplier(parameters, where)
    farads = count * nominal(positional[3], where)
    if farads <= 0:
        raise NetlistError(f"{where}: capacitor of {positional[3]}")
    if (cell, positional[0].lower()) in MOS_CAPACITORS:
        fins = farads / MOS_CAP_F_PER_FIN
        area = ROW_FACTOR * fins * FIN_PITCH_UM * GATE_PITCH_UM
    else:
        area = 1e15 * farads / FINGER_FF_PER_UM2
    return Tally(capacitors=count, capacitor_um2=area)


def resistor(words, where):
    positional, parameters = split_parameters(words)
    if len(positional) != 4:
        raise NetlistError(f"{where}: a resistor needs two nodes and a value")
    ohms = nominal(positional[3], where)
    if ohms <= 0:
        raise NetlistError(f"{where}: resistor of {positional[3]}")
    count = multiplier(parameters, where)
    return Tally(resistors=count, resistor_um2=count * ohms / RESISTOR_OHM_PER_UM2)


def cell_tally(library, cell, cache=None, path=()):
    """Devices and areas of one subcircuit with every instance below it, each instance counted."""
    cache = {} if cache is None else cache
    if cell in cache:
        return cache[cell]
    if cell in path:
        raise NetlistError(f"subcircuit {cell} instantiates itself through {' '.join(path)}")
    if cell not in library:
        raise NetlistError(f"no subcircuit {cell} in the netlists")
    total = Tally()
    for where, words in library[cell]:
        kind = words[0][0].lower()
        if kind in "nm":
            total.add(transistor(words, where))
        elif kind == "c":
            total.add(capacitor(cell, words, where))
        elif kind == "r":
            total.add(resistor(words, where))
        elif kind == "x":
            positional, parameters = split_parameters(words)
            if "m" in parameters and number(parameters["m"], where) != 1:
                raise NetlistError(f"{where}: m= on a subcircuit instance, which ngspice can drop")
            total.add(cell_tally(library, positional[-1].lower(), cache, path + (cell,)))
        else:
            raise NetlistError(f"{where}: element {words[0]} is not a transistor, capacitor, resistor or instance")
    cache[cell] = total
    return total


def block_tallies(top_text, netlists):
    """{instance's cell: tally} for each instance of the top level, and the top level's own devices."""
    library = read_subcircuits(top_text, "top level")
    if TOP_CELL not in library:
        raise NetlistError(f"the top level has no subcircuit {TOP_CELL}")
    top = library.pop(TOP_CELL)
    for path in netlists:
        path = Path(path)
        if not path.exists():
            raise NetlistError(f"{path} is missing: run make netlists")
        read_subcircuits(path.read_text(), path.name, library)
    cache, blocks, own = {}, {}, Tally()
    for where, words in top:
        if words[0][0].lower() == "x":
            cell = split_parameters(words)[0][-1].lower()
            blocks.setdefault(cell, Tally()).add(cell_tally(library, cell, cache))
        else:
            own.add(cell_tally({TOP_CELL: [(where, words)]}, TOP_CELL))
    if not blocks:
        raise NetlistError("the top level instantiates no block")
    return blocks, own


# TABLE

def area_table(blocks, own, commit, date, logic_um2=None, logic_run=None):
    rows = list(blocks.items())
    if own.devices:
        rows.append(("top level, its own devices", own))
    analog = sum(tally.estimate_um2 for _, tally in rows)
    wire_loads = sum(tally.wire_loads for tally in blocks.values()) + own.wire_loads
    lines = [f"Estimate from the schematic netlists at commit {commit} on {date}, by `make area` "
             "(python3 -m pumice.area). No analog block is drawn, so each area is its devices at the kit's "
             "pitches and densities below, and no layout has checked it.",
             "",
             "| Block | Devices (transistors, capacitors, resistors) | Fin area (µm²) | Capacitor area (µm²) "
             "| Resistor area (µm²) | Estimate (µm²) |",
             "|---|---|---|---|---|---|"]
    for name, tally in rows:
        lines.append(f"| {name} | {tally.devices} ({tally.transistors}, {tally.capacitors}, {tally.resistors}) "
                     f"| {tally.fin_um2:.1f} | {tally.capacitor_um2:.1f} | {tally.resistor_um2:.1f} "
                     f"| {tally.estimate_um2:.1f} |")
    logic = "not given" if logic_um2 is None else f"{logic_um2:.0f}"
    source = f", {logic_run}" if logic_run else ""
    lines.append(f"| logic, from the flow bench{source} | | | | | {logic} |")
    lines.append(f"| **analog blocks** | | | | | **{analog:.0f}** |")
    total = "not given, since the logic is not given" if logic_um2 is None else f"**{analog + logic_um2:.0f}**"
    lines += [f"| **sum** | | | | | {total} |",
              "",
              "The estimate rests on these figures of the kit and assumptions.",
              "",
              f"- Fin pitch {1e3 * FIN_PITCH_UM:.0f} nm and gate pitch {1e3 * GATE_PITCH_UM:.0f} nm (ASAP7 PDK "
              "design rule manual, FIN.S.1 and GATE.S.1). A channel of k times 21 nm is k gates in series, since "
              "the drawn gate length is fixed (GATE.W.1).",
              f"- Each transistor is charged {BREAK_PITCHES} more gate pitches for a diffusion break, because "
              "diffusions on different nets must be 92 nm apart (ACTIVE.S.2A).",
              f"- The fin area is multiplied by a routing factor of {ROUTING_FACTOR:g}. A 7.5-track row of the "
              f"kit's cells holds six fins in 270 nm ({ROW_FACTOR:.2f}), and analog devices add dummies, guard "
              "rings and wider wiring.",
              "- The kit's layer tables include no capacitor or resistor layer (ASAP7 PDK design rule manual, "
              "section 2, layer information). Capacitors are taken as finger capacitors on M1 to M5 at "
              f"{FINGER_FF_PER_UM2:.2f} fF/µm². This is the lateral field between fingers at each layer's "
              f"minimum width and space (18 nm on M1 to M3, 24 nm on M4 and M5), at an assumed aspect ratio of "
              f"{FINGER_ASPECT:g} and k of {FINGER_K:g} ({FINGER_FF_PER_UM2 / FINGER_USE:.2f} fF/µm²), less a "
              f"quarter for ends, vias and wiring.",
              f"- The regulator's output capacitor (COUT), which holds vreg to vss, is a MOS capacitor of "
              f"{1e18 * MOS_CAP_F_PER_FIN:.1f} aF a fin and gate (oxide and overlap terms of the kit's TT model "
              f"card, fringe left out) on a fin pitch by a gate pitch, times the row factor, which gives "
              f"{1e15 * MOS_CAP_F_PER_FIN / (FIN_PITCH_UM * GATE_PITCH_UM * ROW_FACTOR):.1f} fF/µm².",
              f"- Resistors are minimum-width M1 meanders at 70.4 Ω/µm on a 36 nm pitch with a quarter more "
              f"for turns and contacts ({RESISTOR_OHM_PER_UM2 / 1e3:.2f} kΩ/µm²), from the M1 resistance that "
              "the OpenROAD flow scripts set for ASAP7.",
              f"- The {wire_loads} wire-load capacitors of the netlists stand for wiring and have no area of "
              "their own."]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.area")
    parser.add_argument("--logic-um2", type=float, help="placed area of the logic from the flow bench")
    parser.add_argument("--logic-run", help="the flow run that gave the logic's area, for the table")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    arguments = parser.parse_args(argv[1:])
    if arguments.logic_um2 is not None and arguments.logic_um2 <= 0:
        parser.error("--logic-um2 must be positive")
    try:
        top = TOP.read_text()
        cells = [split_parameters(words)[0][-1].lower() for _, words in read_subcircuits(top, "top level")[TOP_CELL]
                 if words[0][0].lower() == "x"]
        blocks, own = block_tallies(top, [NETLISTS / f"{cell}.spice" for cell in cells])
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    table = area_table(blocks, own, head_commit(), datetime.date.today().isoformat(), arguments.logic_um2,
                       arguments.logic_run)
    print(table)
    write_section(arguments.datasheet, "area", table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
