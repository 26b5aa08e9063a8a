import numpy as np

from pumice.filter_bench import header_params, read_filter
from pumice.measure import edges
from pumice.spice import SimulationError

# Pulses narrower than the static phase error limit may take their sign from the pump's own offset
CLEAR_PULSE_S = 25e-12
MIN_PULSES = 2                    # of each sign in the check run
AGREE_MIN = 0.75


def division_counts(waves, vdd):
    """Each division's count of divider clocks against the word the divider loaded for it."""
    t = waves["t"]
    clock = edges(t, waves["clk"], vdd / 2)
    divider = edges(t, waves["div"], vdd / 2)
    loads = edges(t, waves["modout"], vdd / 2)
    if len(divider) < 4 or len(loads) < 4:
        raise SimulationError("too few divider edges to check the counts")
    words = sum((np.interp(loads, t, waves[f"p{k}"]) > vdd / 2).astype(int) << k for k in range(5))
    checked = []
    for first, second in zip(divider[1:-1], divider[2:]):
        count = int(np.count_nonzero((clock > first) & (clock <= second)))
        # div_clk follows modout by one clock; this division runs on the word loaded one modout edge before
        start = int(np.searchsorted(loads, first)) - 1
        if start >= 1:
            checked.append((first, count, int(words[start - 1])))
    if not checked:
        raise SimulationError("no division could be paired with its word")
    return checked


def pfd_pulses(ref_edges, div_edges):
    """The pulses of an ideal tri-state PFD driven by these edges: start, end and signed width.

    The width is positive for UP (the reference edge came first, the divider is late) and negative for DN.
    An edge that arrives while its own input's state is already set is absorbed, as in the PFD's
    flip-flop, so a divider that has lost a cycle gives one long UP pulse a cycle, not a pairing with the
    nearest reference edge.
    """
    events = sorted([(float(time), 1) for time in ref_edges] + [(float(time), -1) for time in div_edges])
    pulses, state, begun = [], 0, 0.0
    for time, side in events:
        if state == 0:
            state, begun = side, time
        elif state != side:
            pulses.append((begun, time, state * (time - begun)))
            state = 0
    return np.array(pulses, dtype=float).reshape(-1, 3)


def correction_sign(waves, vdd):
    """Fraction of PFD pulses, among those wider than 10 ps, whose pump charge went the way of the pulse.

    The pulses are those that an ideal tri-state PFD makes from the reference and divider edges of the run
    (pfd_pulses), so the check holds the transistor PFD and pump to the direction that the loop must take,
    also where the divider is more than half a cycle away. The charge is read from the voltage on C2
    (node z), which holds most of the filter's capacitance and carries none of the R2 step that vtune shows
    while a pump pulse is on, from just before one pulse to just before the next.

    Returns the fraction and the signed pulse widths (the phase error as the PFD sees it).
    """
    t = waves["t"]
    pulses = pfd_pulses(edges(t, waves["ref"], vdd / 2), edges(t, waves["div"], vdd / 2))
    if len(pulses) < 2:
        raise SimulationError("fewer than two PFD pulses to judge the correction by")
    charge = np.interp(pulses[:, 0] - 20e-12, t, waves["z"])
    step, width = np.diff(charge), pulses[:-1, 2]
    clear = np.abs(width) > 10e-12
    if np.count_nonzero(clear) < 3:
        raise SimulationError("fewer than three cycles with a phase error to judge the correction by")
    # An UP pulse (divider late) must add charge and raise the control voltage
    agree = np.sign(step[clear]) == np.sign(width[clear])
    return float(np.mean(agree)), pulses[:, 2]


def filter_charge(waves, corner, ctrim):
    """Charge on the loop filter's capacitors, C1 vctrl + C2 z + C3 vtune, for each sample of a run.

    The capacitors and R2 are those of the corner's netlist at its parameters and the run's ctrim code, read by
    pumice/filter_bench.py as the model reads them. An open slice floats on its bottom plate and holds its
    charge, so only the closed slices count. vctrl is not recorded, so it is rebuilt from the current through R2
    into C2 (vctrl = z + R2 C2 dz/dt). The pump's charge is the change of this sum; C2's voltage alone also moves
    with the charge that C1 hands on to it through R2 after a long pulse, which made short pulses of the other
    sign look wrong.
    """
    t, z = waves["t"], waves["z"]
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise SimulationError("the filter charge needs three or more samples on a rising time axis")
    elements = read_filter(corner.netlist.read_text(), header_params(corner.header.read_text()), ctrim)
    vctrl = z + elements.r2 * elements.c2 * np.gradient(z, t)
    return elements.c1 * vctrl + elements.c2 * z + elements.c3 * waves["vtune"]


def correction_by_sign(waves, vdd, clear=CLEAR_PULSE_S, charge=None):
    """correction_sign for UP and DN pulses apart: the count of each, wider than `clear`, and the
    fraction of those whose pump charge went their way (nan where a sign has no pulse).

    charge is the filter's charge at each sample (filter_charge); without it C2's voltage stands in.
    """
    t = waves["t"]
    pulses = pfd_pulses(edges(t, waves["ref"], vdd / 2), edges(t, waves["div"], vdd / 2))
    if len(pulses) < 2:
        raise SimulationError("fewer than two PFD pulses to judge the correction by")
    charge = np.interp(pulses[:, 0] - 20e-12, t, waves["z"] if charge is None else charge)
    step, width = np.diff(charge), pulses[:-1, 2]
    signs = {}
    for name, sign in (("up", 1), ("dn", -1)):
        chosen = np.sign(width) * (np.abs(width) > clear) == sign
        count = int(np.count_nonzero(chosen))
        signs[name] = (count, float(np.mean(np.sign(step[chosen]) == sign)) if count else float("nan"))
    return signs, pulses[:, 2]


def sign_failures(signs, minimum=MIN_PULSES, agree=AGREE_MIN):
    """What a check run's UP and DN pulses miss: too few of a sign, or a sign that corrects the wrong way."""
    failures = []
    for name, (count, fraction) in signs.items():
        if count < minimum:
            failures.append(f"{count} {name.upper()} pulses, at least {minimum} needed")
        elif not fraction >= agree:
            failures.append(f"{100 * fraction:.0f}% of {name.upper()} pulses moved the charge their way")
    return failures
