"""The loop filter's elements read from the corner's netlist, its AC confirmation and the V-to-I pole run.

The model never reads a netlist: this module reads the loop_filter subcircuit at the corner's parameters and a
ctrim code and hands the model plain element values. The elements are found by their nodes, never by their
names: R2 joins vctrl and z, R3 joins vctrl and vtune, a capacitor from vctrl, z or vtune to vss is fixed, and
one to another node is a slice whose bottom plate reaches vss through a chain of NMOS switches in series, all
gated by one ctrim bit. A node inside the chain may be held by a PMOS to vdd on the same bit (a T-switch). A
capacitor from a bottom plate or a chain node to vss (its wire load) belongs to that slice and is left out of the
model's elements, since the chain shorts it when closed and it lies in series with the slice when open.
Anything the reader does not understand is a FilterNetlistError.
"""

import math
import re
from dataclasses import dataclass, replace

import numpy as np

from pumice.decks import deck, figure, with_params

FILTER_CELL = "loop_filter"
FILTER_NODES = ("vctrl", "z", "vtune")            # the nodes of C1, C2 and C3
GROUND = "vss"
SUPPLY = "vdd"
TRIM_PORT = re.compile(r"^ctrim(\d+)$")
MATCH_FREQUENCIES_HZ = (0.2e6, 10e6, 50e6)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)
NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)


class FilterNetlistError(ValueError):
    pass


# VALUES AND EXPRESSIONS

def spice_number(word):
    """A SPICE number with an optional scale suffix (7k, 0.36p, 2meg, 1e-12); anything else fails."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise FilterNetlistError(f"{word!r} is not a number")
    suffix = match.group(1)
    digits = word.strip()[:len(word.strip()) - len(suffix)] if suffix else word.strip()
    return float(digits) * (SCALE[suffix.lower()] if suffix else 1.0)


def evaluate(text, params):
    """The value of a SPICE value or {expression} (numbers, parameters, + - * / and brackets)."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    elif not body or "{" in body or "}" in body:
        raise FilterNetlistError(f"garbled value {text!r}")
    else:
        return spice_number(body)
    tokens = _tokens(body, text)
    value, rest = _sum(tokens, params, text)
    if rest:
        raise FilterNetlistError(f"garbled value {text!r}: {' '.join(str(t) for t in rest)} left over")
    return value


def _tokens(body, text):
    tokens, k = [], 0
    while k < len(body):
        char = body[k]
        if char.isspace():
            k += 1
        elif char in "+-*/()":
            tokens.append(char)
            k += 1
        else:
            number = NUMBER.match(body, k)
            name = NAME.match(body, k)
            if number and number.end() > k and not (name and char.isalpha()):
                if number.end() < len(body) and (body[number.end()].isalnum() or body[number.end()] == "_"):
                    raise FilterNetlistError(f"garbled value {text!r} at {body[k:]!r}")
                tokens.append(spice_number(body[k:number.end()]))
                k = number.end()
            elif name:
                tokens.append(("name", name.group(0)))
                k = name.end()
            else:
                raise FilterNetlistError(f"garbled value {text!r} at {body[k:]!r}")
    return tokens


def _sum(tokens, params, text):
    value, tokens = _product(tokens, params, text)
    while tokens and tokens[0] in ("+", "-"):
        operator, (other, tokens) = tokens[0], _product(tokens[1:], params, text)
        value = value + other if operator == "+" else value - other
    return value, tokens


def _product(tokens, params, text):
    value, tokens = _factor(tokens, params, text)
    while tokens and tokens[0] in ("*", "/"):
        operator, (other, tokens) = tokens[0], _factor(tokens[1:], params, text)
        value = value * other if operator == "*" else value / other
    return value, tokens


def _factor(tokens, params, text):
    if not tokens:
        raise FilterNetlistError(f"garbled value {text!r}: it ends early")
    first, rest = tokens[0], tokens[1:]
    if first == "-":
        value, rest = _factor(rest, params, text)
        return -value, rest
    if first == "(":
        value, rest = _sum(rest, params, text)
        if not rest or rest[0] != ")":
            raise FilterNetlistError(f"garbled value {text!r}: unbalanced brackets")
        return value, rest[1:]
    if isinstance(first, float):
        return first, rest
    if isinstance(first, tuple):
        key = first[1].lower()
        if key not in params:
            raise FilterNetlistError(f"value {text!r} uses {first[1]}, which the corner does not set")
        return params[key], rest
    raise FilterNetlistError(f"garbled value {text!r} at {first!r}")


def header_params(header_text):
    """The corner's .param lines (vdd, rspread, cspread, wireload), each evaluated in order."""
    params = {}
    for line in header_text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", words[1]):
                params[name.lower()] = evaluate(value, params)
    return params


# NETLIST

def subcircuit(netlist, name=FILTER_CELL):
    """Ports and element lines (continuations joined, comments dropped) of the one subcircuit `name`."""
    lines, ports, body, found = [], None, None, 0
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise FilterNetlistError(f"a .subckt {name} inside .subckt {name}")
            found += 1
            ports, body = [word.lower() for word in words[2:]], []
        elif keyword == ".ends" and body is not None:
            elements, body = body, None
        elif body is not None:
            body.append(line)
    if found != 1:
        raise FilterNetlistError(f"the netlist holds {found} subcircuits {name}, expected one")
    if body is not None:
        raise FilterNetlistError(f"subcircuit {name} has no .ends")
    return ports, elements


@dataclass(frozen=True)
class Element:
    name: str
    kind: str                         # "R", "C", "N" (an NMOS switch) or "P" (a PMOS pull-up)
    nodes: tuple
    value: float = None               # ohm or farad
    model: str = None


def element(line, params):
    """One element of the filter; anything but a two-terminal R or C or a four-terminal transistor fails."""
    words = line.split()
    name, first = words[0], words[0][0].upper()
    if first in "RC":
        if len(words) < 4:
            raise FilterNetlistError(f"{name}: expected {first} node node value, got {line!r}")
        value = evaluate(words[3], params)
        multiplier = 1.0
        for word in words[4:]:
            key, equals, setting = word.partition("=")
            if not equals or key.lower() != "m":
                raise FilterNetlistError(f"{name}: the reader does not understand {word!r}")
            multiplier = evaluate(setting, params)
        if not math.isfinite(value) or value <= 0 or multiplier <= 0:
            raise FilterNetlistError(f"{name}: value {value!r} times m={multiplier!r} is not a positive element")
        value = value / multiplier if first == "R" else value * multiplier
        return Element(name, first, (words[1].lower(), words[2].lower()), value)
    if first in "NM":
        if len(words) < 6:
            raise FilterNetlistError(f"{name}: expected a transistor d g s b model, got {line!r}")
        model = words[5].lower()
        if not model.startswith(("nmos", "pmos")):
            raise FilterNetlistError(f"{name}: a {model} device is not one the reader understands")
        return Element(name, model[0].upper(), tuple(word.lower() for word in words[1:5]), model=model)
    raise FilterNetlistError(f"{name}: the reader does not understand a {first} element ({line!r})")


@dataclass(frozen=True)
class Slice:
    """A trimmed capacitor: its top node, its value, and the switch chain that takes its bottom plate to vss."""

    node: str                         # vctrl, z or vtune
    capacitor: str
    capacitance: float
    plate: str
    switch: str                       # the chain's device on the plate, which names the chain
    bit: int                          # the ctrim bit on the chain's gates
    closed: bool
    resistance: float = None          # the chain's resistance at its operating point, once an op gives it
    chain: tuple = ()                 # (series NMOS, PMOS pull-ups on its lower node) from the plate down

    @property
    def devices(self):
        return tuple(name for device, pulls in self.chain for name in (device,) + pulls)

    def chain_resistance(self, conductance):
        """The chain's small-signal resistance from the plate, vdd and vss both AC ground, from {device: S}."""
        below = 0.0
        for device, pulls in reversed(self.chain):
            if below > 0 or pulls:
                shunt = sum(conductance[name] for name in pulls) + (1 / below if below > 0 else math.inf)
                below = 1 / shunt
            below += 1 / conductance[device]
        return below


@dataclass(frozen=True)
class FilterElements:
    """The filter at one ctrim code, as the netlist and the corner's parameters give it."""

    code: int
    r2: float
    r3: float
    fixed: dict                       # node to its capacitance to vss
    slices: tuple

    def capacitance(self, node):
        """The node's capacitance to vss: fixed parts plus the slices that the code closes."""
        return self.fixed[node] + sum(s.capacitance for s in self.slices if s.node == node and s.closed)

    @property
    def c1(self):
        return self.capacitance("vctrl")

    @property
    def c2(self):
        return self.capacitance("z")

    @property
    def c3(self):
        return self.capacitance("vtune")

    def with_switches(self, resistances):
        """The same filter with each slice's switch resistance, from {switch: {closed: ohm}}."""
        parts = []
        for part in self.slices:
            found = resistances.get(part.switch, {}).get(part.closed)
            if found is None or not math.isfinite(found) or found <= 0:
                state = "closed" if part.closed else "open"
                raise FilterNetlistError(f"no resistance of switch {part.switch} {state} at ctrim {self.code}")
            parts.append(replace(part, resistance=found))
        return FilterElements(self.code, self.r2, self.r3, dict(self.fixed), tuple(parts))

    def model_values(self):
        """Plain element values for the model's LoopFilter: the fixed capacitors, R2, R3 and every slice as
        (node, capacitance, switch resistance), closed or open."""
        if any(part.resistance is None for part in self.slices):
            raise FilterNetlistError(f"ctrim {self.code}: the switches' resistances are not known yet")
        return {"c1": self.fixed["vctrl"], "r2": self.r2, "c2": self.fixed["z"], "r3": self.r3,
                "c3": self.fixed["vtune"],
                "slices": [(FILTER_NODES.index(part.node), part.capacitance, part.resistance) for part in self.slices]}

    def describe(self):
        """One line of the elements, C1 to C3 as the fixed parts plus the closed slices."""
        closed = [part for part in self.slices if part.closed]
        switches = ", ".join(f"{part.switch} {1e-3 * part.resistance:.3g}" for part in closed
                             if part.resistance is not None)
        open_parts = [part.resistance for part in self.slices if not part.closed and part.resistance is not None]
        text = (f"ctrim {self.code}: C1 {1e12 * self.c1:.4f} pF, R2 {1e-3 * self.r2:.4f} kohm, "
                f"C2 {1e12 * self.c2:.4f} pF, R3 {1e-3 * self.r3:.4f} kohm, C3 {1e12 * self.c3:.4f} pF; "
                f"closed slices {' '.join(part.capacitor for part in closed) or 'none'}")
        if switches:
            text += f", their switch chains (kohm) {switches}"
        if open_parts:
            text += f"; least open chain {1e-6 * min(open_parts):.3g} Mohm"
        return text


def read_filter(netlist, params, code, name=FILTER_CELL):
    """The filter's elements at ctrim `code`, from the subcircuit `name` of the netlist text."""
    ports, lines = subcircuit(netlist, name)
    elements = [element(line, params) for line in lines]
    bits = {}
    for port in ports:
        match = TRIM_PORT.match(port)
        if match:
            bits[port] = int(match.group(1))
    for needed in ("vctrl", "vtune", GROUND):
        if needed not in ports:
            raise FilterNetlistError(f"subcircuit {name} has no port {needed}")
    if not bits:
        raise FilterNetlistError(f"subcircuit {name} has no ctrim ports")
    if not 0 <= code < 2 ** len(bits):
        raise FilterNetlistError(f"ctrim code {code} is outside the {len(bits)} bits of {name}")

    resistors = {}
    fixed = {node: 0.0 for node in FILTER_NODES}
    tops, plates_to_ground, channels, pulls = [], {}, {}, {}
    used = set()
    for item in elements:
        if item.kind == "R":
            pair = frozenset(item.nodes)
            if pair == {"vctrl", "z"}:
                resistors.setdefault("r2", []).append(item)
            elif pair == {"vctrl", "vtune"}:
                resistors.setdefault("r3", []).append(item)
            else:
                raise FilterNetlistError(f"{item.name}: a resistor between {' and '.join(item.nodes)} is not "
                                         "R2 (vctrl to z) or R3 (vctrl to vtune)")
        elif item.kind == "C":
            a, b = item.nodes
            if GROUND in (a, b) and a != b:
                other = b if a == GROUND else a
                if other in FILTER_NODES:
                    fixed[other] += item.value
                else:
                    plates_to_ground.setdefault(other, []).append(item)
            elif a in FILTER_NODES or b in FILTER_NODES:
                top, plate = (a, b) if a in FILTER_NODES else (b, a)
                if plate in FILTER_NODES or plate in ports:
                    raise FilterNetlistError(f"{item.name}: a capacitor between {a} and {b} is not one the "
                                             "reader understands")
                tops.append((top, plate, item))
            else:
                raise FilterNetlistError(f"{item.name}: a capacitor between {a} and {b} touches no filter node")
        elif item.kind == "N":
            drain, gate, source, bulk = item.nodes
            if bulk != GROUND or drain == source or SUPPLY in (drain, source) or drain in FILTER_NODES \
                    or source in FILTER_NODES or drain in ports and drain != GROUND \
                    or source in ports and source != GROUND:
                raise FilterNetlistError(f"{item.name}: a switch must run between chain nodes or to vss with its "
                                         f"bulk on vss, not {' '.join(item.nodes)}")
            if gate not in bits:
                raise FilterNetlistError(f"{item.name}: its gate {gate} is not a ctrim port")
            for node in (drain, source):
                if node != GROUND:
                    channels.setdefault(node, []).append(item)
        else:
            drain, gate, source, bulk = item.nodes
            if SUPPLY not in ports or source != SUPPLY or bulk != SUPPLY or drain in ports or drain in FILTER_NODES:
                raise FilterNetlistError(f"{item.name}: a pull-up must run from vdd (its source and bulk) to a chain "
                                         f"node, not {' '.join(item.nodes)}")
            if gate not in bits:
                raise FilterNetlistError(f"{item.name}: its gate {gate} is not a ctrim port")
            pulls.setdefault(drain, []).append(item)

    for key, label in (("r2", "R2 (vctrl to z)"), ("r3", "R3 (vctrl to vtune)")):
        found = resistors.get(key, [])
        if len(found) != 1:
            raise FilterNetlistError(f"subcircuit {name} has {len(found)} resistors {label}, expected one")
    if fixed["vctrl"] <= 0 or fixed["z"] <= 0 or fixed["vtune"] <= 0:
        missing = [node for node in FILTER_NODES if fixed[node] <= 0]
        raise FilterNetlistError(f"subcircuit {name} has no fixed capacitor to vss on {', '.join(missing)}")

    slices = []
    for top, plate, item in tops:
        if sum(1 for other_top, other_plate, _ in tops if other_plate == plate) != 1:
            raise FilterNetlistError(f"{item.name}: its bottom plate {plate} is shared with another capacitor")
        if plate in pulls:
            raise FilterNetlistError(f"{item.name}: a pull-up on its bottom plate {plate} would hold it when open")
        chain, node, previous = [], plate, None
        while node != GROUND:
            onward = [device for device in channels.get(node, []) if device is not previous]
            if len(onward) != 1 or len(channels.get(node, [])) != (1 if previous is None else 2):
                raise FilterNetlistError(f"{item.name}: node {node} of its switch chain has "
                                         f"{len(channels.get(node, []))} switches, expected a single series chain "
                                         "to vss")
            device = onward[0]
            drain, gate, source, _ = device.nodes
            following = source if drain == node else drain
            held = tuple(pull.name for pull in pulls.get(following, []))
            gates = {gate} | {pull.nodes[1] for pull in pulls.get(following, [])}
            if chain and gates != {chain_gate} or len(gates) != 1:
                raise FilterNetlistError(f"{item.name}: its switch chain is gated by {', '.join(sorted(gates))}, "
                                         "expected one ctrim bit")
            chain_gate = gate
            if following in used or following == plate:
                raise FilterNetlistError(f"{item.name}: its switch chain meets itself or another at {following}")
            chain.append((device.name, held))
            used.add(node)
            node, previous = following, device
        bit = bits[chain_gate]
        slices.append(Slice(top, item.name, item.value, plate, chain[0][0], bit, bool((code >> bit) & 1),
                            chain=tuple(chain)))
    stray = sorted((set(channels) | set(pulls)) - used)
    if stray:
        raise FilterNetlistError(f"switches on {', '.join(stray)} hold no capacitor")
    loose = sorted(set(plates_to_ground) - used)
    if loose:
        raise FilterNetlistError(f"capacitors to vss on {', '.join(loose)} belong to no slice")
    return FilterElements(code, resistors["r2"][0].value, resistors["r3"][0].value, fixed, tuple(slices))


# AC CONFIRMATION

AC_DECK = "loop_filter_ac.sp"
SWITCH_LIST = re.compile(r"^foreach sw .*$", re.MULTILINE)
FREQUENCY_KEYS = {0.2e6: "2e5", 10e6: "1e7", 50e6: "5e7"}


# The loop decks' instance of the filter, inside the top level's xdut
LOOP_FILTER_INSTANCE = "xdut.xlf"


def open_plates_ic(netlist, params, code, instance=LOOP_FILTER_INSTANCE):
    """.ic lines that start every open slice's bottom plate at vdd, where its pull-up chain leaves it.

    An open plate is held only by the off device at its top, and the loop decks' operating point fails on
    it at every corner (tt and ss for the whole deck, ff for the settling form) without a start value.
    """
    elements = read_filter(netlist, params, code)
    return "".join(f".ic v({instance}.{part.plate})={{vdd}}\n" for part in elements.slices if not part.closed)


def ac_deck(template, code, switches):
    """The AC deck at one ctrim code, printing gds, gm and gmbs of the named devices at its operating point."""
    if len(SWITCH_LIST.findall(template)) != 1:
        raise FilterNetlistError(f"{AC_DECK} needs exactly one line foreach sw ...")
    text = SWITCH_LIST.sub("foreach sw " + " ".join(name.lower() for name in switches), template)
    pattern = re.compile(r"^\.param\s+ctrim\s*=.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise FilterNetlistError(f"{AC_DECK} needs exactly one line .param ctrim=")
    return pattern.sub(f".param ctrim={code}", text)


def transimpedance(values, frequencies=MATCH_FREQUENCIES_HZ):
    """vtune per ampere at each frequency, from the AC run's real and imaginary parts."""
    found = {}
    for frequency in frequencies:
        key = FREQUENCY_KEYS[frequency]
        if f"zr_{key}" not in values or f"zi_{key}" not in values:
            raise FilterNetlistError(f"the AC run printed no transimpedance at {frequency / 1e6:g} MHz")
        found[frequency] = complex(values[f"zr_{key}"], values[f"zi_{key}"])
    return found


def conductances(values, switches, floating=()):
    """Each device's channel conductance at the AC run's operating point (siemens).

    A device in `floating` has neither channel terminal on a rail, so the terminal that acts as its source moves
    with the signal and gm and gmbs add to gds. They are nearly zero in a closed chain, where vds is zero, and
    count in an open one, whose top device is held in weak inversion below its middle node.
    """
    found = {}
    for name in switches:
        key = name.lower()
        if f"gds_{key}" not in values or not values[f"gds_{key}"] > 0:
            raise FilterNetlistError(f"the AC run printed no conductance for switch {name}")
        found[name] = values[f"gds_{key}"]
        if name in floating:
            for term in ("gm", "gmbs"):
                if f"{term}_{key}" not in values or not math.isfinite(values[f"{term}_{key}"]):
                    raise FilterNetlistError(f"the AC run printed no {term} for switch {name}")
                found[name] += abs(values[f"{term}_{key}"])
    return found


def match_pct(measured, impedance):
    """Worst |Zc - Zm| / |Zc| in percent over the measured frequencies, with each frequency's share."""
    shares = {}
    for frequency, circuit in measured.items():
        model = complex(impedance(frequency))
        shares[frequency] = 100 * abs(circuit - model) / abs(circuit)
    return max(shares.values()), shares


@dataclass
class FilterRuns:
    """The filter at every ctrim code from the netlist, with switch resistances from the AC runs' operating
    points, and the transimpedance of each code that was run."""

    elements: dict                    # code to FilterElements, switch resistances in
    measured: dict                    # code run to {frequency: complex transimpedance}
    cpu_s: float


def run_filter(runner, codes, name=FILTER_CELL):
    """AC runs at the codes in use and at their complements, so that every switch is seen closed and open.

    The netlist and the corner's parameters are the runner's own (the corner's header and netlist).
    """
    netlist, params = runner.inputs["cells.spice"], header_params(runner.inputs["corner.spice"])
    bits = sum(1 for port in subcircuit(netlist, name)[0] if TRIM_PORT.match(port))
    full = 2 ** bits - 1
    ideal = {code: read_filter(netlist, params, code, name) for code in range(full + 1)}
    run_codes = sorted(set(codes) | {full - code for code in codes})
    switches = [name for part in ideal[0].slices for name in part.devices]
    floating = {device for part in ideal[0].slices for device, _ in part.chain[:-1]}
    template = deck(AC_DECK)
    results = runner.run_many([(f"filter_ac_code{code}", ac_deck(template, code, switches)) for code in run_codes])
    resistances = {}
    for code, result in zip(run_codes, results):
        conductance = conductances(result.values, switches, floating)
        for part in ideal[code].slices:
            resistances.setdefault(part.switch, {})[part.closed] = part.chain_resistance(conductance)
    elements = {code: ideal[code].with_switches(resistances) for code in ideal}
    measured = {code: transimpedance(result.values) for code, result in zip(run_codes, results)}
    return FilterRuns(elements, measured, sum(result.cpu_s for result in results))


# V-TO-I POLE

VTOI_DECK = "vco_vtoi.sp"
VTOI_STEPS = ((0.15, 0.20), (0.30, 0.35), (0.40, 0.45))   # bottom, middle and top of the control range
REFERENCE_PERIOD_S = 4e-9
SETTLED_PCT = 1.0                 # largest change of the ring current between the last two reference cycles
REFERENCE_LIMIT_MV = 1.0


@dataclass
class VtoiPole:
    step: tuple                       # vtune before and after the step (V)
    pole_hz: float
    delay_s: float                    # the current's mean delay after the step, 1 / (2 pi pole)
    t63_s: float                      # 63% time of the cycle-averaged current, for comparison
    dn_t63_s: float                   # the same of the mirror gate xvco.dn
    current_before: float
    current_after: float
    cpu_s: float


def ring_edges(t, ph, phb):
    """Times at which ph - phb rises through zero, interpolated."""
    difference = ph - phb
    k = np.where((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    return t[k] - difference[k] * (t[k + 1] - t[k]) / (difference[k + 1] - difference[k])


def _crossing(times, values, level, start, rising):
    """First time after start at which the series reaches level, interpolated between its samples."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        if (values[k] >= level) if rising else (values[k] <= level):
            a, b = values[k - 1], values[k]
            return times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a) if b != a else times[k]
    return None


def vtoi_run(levels):
    """Name and deck of the V-to-I run for one vtune step."""
    low, high = levels
    name = f"vco_vtoi_{round(1e3 * low)}mv"
    return name, with_params(deck(VTOI_DECK), vfrom=f"{low:g}", vto=f"{high:g}")


def vtoi_pole(result, levels=VTOI_STEPS[1], step_at_s=None):
    """The V-to-I pole that the ring's tail current sees, from the vco_vtoi run.

    The current i(Vreg) is integrated between the ring's own edges, so its GHz ripple drops out, and the levels
    before and after the step are the averages over two whole reference cycles, so the 250 MHz ripple of the
    switched-capacitor reference drops out as well. The pole is 1 / (2 pi tau), tau the current's mean delay
    after the step, the area between its final level and its rise over the step: a single pole with the same
    tau has the same phase lag at the loop's bandwidth. The run fails unless its reference was settled and
    the current held within SETTLED_PCT of the step over the reference cycle before the step and the last one.
    """
    move = result.value("ref_move_mv")
    if not move < REFERENCE_LIMIT_MV:
        raise FilterNetlistError(f"{result.name}: reference moved {move:.3f} mV before the step, not settled")
    step_at = 1e-9 * result.value("step_at_ns") if step_at_s is None else step_at_s
    data = result.table("vtoi.txt")
    if data.shape[1] != 10:
        raise FilterNetlistError(f"{result.name}: vtoi.txt has {data.shape[1]} columns, expected 10")
    t, current, ph, phb, vtune, dn = data[:, 0], -data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    edges = ring_edges(t, ph, phb)
    stop = edges[-1] if len(edges) else t[-1]     # the late windows end at the last ring edge
    if len(edges) < 20 or edges[0] > step_at - 2 * REFERENCE_PERIOD_S or stop - step_at < 3 * REFERENCE_PERIOD_S:
        raise FilterNetlistError(f"{result.name}: the record holds too few ring cycles around the step")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    flux = np.concatenate([[0.0], np.cumsum(0.5 * (dn[1:] + dn[:-1]) * np.diff(t))])

    def edge_near(when):
        return edges[np.argmin(np.abs(edges - when))]

    # The charge is read at the ring's edges, where its GHz ripple is zero, and interpolated between them to
    # the window's exact ends, so a window always spans whole reference periods. Windows made of whole ring
    # cycles took 9 or 11 cycles for a 10-cycle reference period when the ring ran at 10 fref (band 4 at
    # 0.15 V at ff), and the level then jumped by 1.3% of the bottom step between two reference cycles
    charge_at_edges = np.interp(edges, t, charge)
    flux_at_edges = np.interp(edges, t, flux)

    def mean(at_edges, start, end):
        ends = np.interp([start, end], edges, at_edges)
        return (ends[1] - ends[0]) / (end - start)

    middle = 0.5 * sum(levels)
    step = _crossing(t, vtune, middle, step_at - 1e-9, rising=True)
    if step is None:
        raise FilterNetlistError(f"{result.name}: vtune never crossed {middle:.3f} V")
    before = mean(charge_at_edges, step - 2 * REFERENCE_PERIOD_S, step)
    after = mean(charge_at_edges, stop - 2 * REFERENCE_PERIOD_S, stop)
    previous = mean(charge_at_edges, stop - 2 * REFERENCE_PERIOD_S, stop - REFERENCE_PERIOD_S)
    last = mean(charge_at_edges, stop - REFERENCE_PERIOD_S, stop)
    rise = after - before
    if not rise > 0:
        raise FilterNetlistError(f"{result.name}: the ring current did not rise with vtune")
    early = mean(charge_at_edges, step - 2 * REFERENCE_PERIOD_S, step - REFERENCE_PERIOD_S)
    late = mean(charge_at_edges, step - REFERENCE_PERIOD_S, step)
    if abs(late - early) > SETTLED_PCT / 100 * rise:
        moved = 100 * abs(late - early) / rise
        raise FilterNetlistError(f"{result.name}: the ring current moved {moved:.2f}% of the step over the last "
                                 "reference cycle before it; lengthen tsettle")
    if abs(last - previous) > SETTLED_PCT / 100 * rise:
        moved = 100 * abs(last - previous) / rise
        raise FilterNetlistError(f"{result.name}: the ring current still moved {moved:.2f}% of its step over the "
                                 "last reference cycle; lengthen thold")
    # the area between the final level and the current, from the step to the last whole ring cycle
    first = edges[edges <= step][-1]
    end = edge_near(stop)
    delivered = np.interp(end, t, charge) - np.interp(first, t, charge) - before * (step - first)
    delay = (after * (end - step) - delivered) / rise
    if not delay > 0:
        raise FilterNetlistError(f"{result.name}: the ring current's mean delay {delay!r} is not positive")

    centres = 0.5 * (edges[1:] + edges[:-1])
    averaged = np.diff(np.interp(edges, t, charge)) / np.diff(edges)
    gate = np.diff(np.interp(edges, t, flux)) / np.diff(edges)
    t63 = _crossing(centres, averaged, before + 0.632 * rise, step, rising=True)
    gate_before = mean(flux_at_edges, step - 2 * REFERENCE_PERIOD_S, step)
    gate_after = mean(flux_at_edges, stop - 2 * REFERENCE_PERIOD_S, stop)
    dn63 = _crossing(centres, gate, gate_before + 0.632 * (gate_after - gate_before), step,
                     rising=gate_after > gate_before)
    return VtoiPole(tuple(levels), 1 / (2 * np.pi * delay), delay, None if t63 is None else t63 - step,
                    None if dn63 is None else dn63 - step, before, after, result.cpu_s)


# FIGURES OF THE MODEL BENCH

def report(blocks):
    """The V-to-I pole, the filter's elements at each code in use and their AC match, and the runs' CPU."""
    poles, runs = blocks.values.get("vtoi", []), blocks.values.get("filter")
    for pole in poles:
        low, high = pole.step
        notes = [f"pole {1e-6 * pole.pole_hz:.1f} MHz", f"mean delay {1e9 * pole.delay_s:.3f} ns",
                 f"ring current {1e6 * pole.current_before:.1f} to {1e6 * pole.current_after:.1f} uA"]
        if pole.t63_s is not None:
            notes.append(f"63% of the cycle-averaged current after {1e9 * pole.t63_s:.3f} ns")
        if pole.dn_t63_s is not None:
            notes.append(f"of xvco.dn after {1e9 * pole.dn_t63_s:.3f} ns")
        print(f"V-to-I step {low:.2f} to {high:.2f} V: " + ", ".join(notes) + f", CPU {pole.cpu_s:.1f} s")
        figure(f"vtoi_pole_mhz_{round(1e3 * low)}mv", 1e-6 * pole.pole_hz)
    figure("vtoi_pole_mhz", 1e-6 * blocks.vtoi_pole_hz)
    if poles:
        figure("vtoi_cpu_s", sum(pole.cpu_s for pole in poles))
    if runs is not None:
        for code in sorted(runs.measured):
            elements = runs.elements[code]
            use = "in use" if code in blocks.ctrims else "run for its switches' other state"
            _, shares = match_pct(runs.measured[code], blocks.filters[code].impedance)
            print(f"{elements.describe()} ({use}); AC difference "
                  + ", ".join(f"{share:.2f}% at {f / 1e6:g} MHz" for f, share in shares.items()))
        for code in blocks.ctrims:
            elements = runs.elements[code]
            for name, value in (("c1", elements.c1), ("c2", elements.c2), ("c3", elements.c3)):
                figure(f"filter_{name}_pf_code{code}", 1e12 * value)
            figure(f"filter_r2_kohm_code{code}", 1e-3 * elements.r2)
            figure(f"filter_r3_kohm_code{code}", 1e-3 * elements.r3)
            for part in elements.slices:
                if part.closed:
                    figure(f"filter_{part.switch.lower()}_kohm_code{code}", 1e-3 * part.resistance)
                else:
                    figure(f"filter_{part.switch.lower()}_open_gohm_code{code}", 1e-9 * part.resistance)
        figure("filter_cpu_s", runs.cpu_s)
    figure("filter_match_pct", max(blocks.filter_match_pct[code] for code in blocks.ctrims))
