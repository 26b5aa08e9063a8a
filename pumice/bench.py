import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial

import numpy as np

from model.calibration import rc_trim
from model.startup import timer_count
from pumice import mismatch, oscillator
from pumice.decks import FREF, TREF, deck, figure, named_waves, with_finish, with_params, with_tran
from pumice.closed_loop import EDGE_S, reference_pwl, step_response, with_reference
from pumice.lock import judge_lock
from pumice.oscillator import CONTROL_RANGE, REFERENCE_NODES, VTUNE_STEPS, vco_table
from pumice.measure import edges, fm_deviation, response_difference_pct, ripple_tone, settled
from pumice.spice import ROOT, Corner, Runner, SimulationError, read_first_point

BAND0_GHZ = 2.16                  # band plan: band 0 at vtune 0.30 V and ratio between bands, at tt
BAND_STEP = 1.13
VCTRL_STEPS = [round(0.05 * k, 2) for k in range(15)]
TRIMS = range(16)
MISMATCH_SEEDS = range(1, 9)
LOOP_CHANNEL = (13, 13107)        # N = 13.2 at 250 MHz, 3.3 GHz
LOOP_RUN_NS = 304
MASH_CLOCK = "div_clk"
CHECK_CYCLES = 10
INTEGER_RUN_NS = 284              # 70 paired cycles from a first divider edge near 4 ns; judge_lock needs 68


# CHARGE PUMP TABLES

def cp_table(runner, trims=TRIMS, seeds=(None,)):
    template = deck("cp_table.sp")
    jobs = []
    for seed in seeds:
        for trim in trims:
            label = f"cp_t{trim}" + ("" if seed is None else f"_s{seed}")
            jobs.append((label, with_params(template, trim=trim), None,
                         None if seed is None else mismatch.editor(seed)))
    results = runner.run_many(jobs)
    return results


def pump_currents(result):
    """I_up and I_dn against vctrl from one cp_table run, in amperes; point k is at 50 mV times k."""
    up, down = {}, {}
    for key, value in result.values.items():
        match = re.fullmatch(r"i(up|dn)_ua_(\d+)", key)
        if match:
            (up if match.group(1) == "up" else down)[int(match.group(2))] = value * 1e-6
    if len(up) != len(VCTRL_STEPS) or sorted(up) != sorted(down):
        raise SimulationError(f"{result.name}: expected {len(VCTRL_STEPS)} points each of I_up and I_dn")
    return np.array(VCTRL_STEPS), np.array([up[k] for k in sorted(up)]), np.array([down[k] for k in sorted(up)])


def mismatch_figures(results):
    worst = 0.0
    for result in results:
        vctrl, i_up, i_dn = pump_currents(result)
        inside = (vctrl >= CONTROL_RANGE[0] - 1e-9) & (vctrl <= CONTROL_RANGE[1] + 1e-9)
        ratio = np.abs(i_up[inside] - i_dn[inside]) / (0.5 * (i_up[inside] + i_dn[inside]))
        worst = max(worst, float(ratio.max()))
    return 100 * worst


# CLOSED LOOP

LEAD_IN_NS = 24
LONG_LEAD_IN_NS = 32              # when the first divisions were long and left too few edges to align on
REFERENCE_DELAY = 2e-9            # lead-in reference delay; the aligned run moves it onto the divider
CHECK_NS = 52
CHECK_STEP_CYCLES = 6             # reference cycles of the check run before its reference is held back
CHECK_STEP_S = 2e-9               # how far it is held back, half a reference cycle
# Pulses narrower than the static phase error limit may take their sign from the pump's own offset
CLEAR_PULSE_S = 25e-12
MIN_PULSES = 2                    # of each sign in the check run
# Runs with the transistor ring collapsed at 5 and 6 ps once their divider started from the held word, and
# the power run at 5 ps also under the settling form's charge tolerance. At 4 ps with that tolerance the check
# chain at tt and ss and the power run at tt ran through, with the same counts and pulse signs as at 2 ps
TRANSISTOR_STEP = "4p"
# Started from the settling form's operating point at ff, the check chain collapsed at 4 ps on div_clk (lead-in
# at 14.1 ns, run proper at 16.0 ns), so runs started that way keep 2 ps
SETTLING_START_STEP = "2p"
AGREE_MIN = 0.75
STEP_PS = 100                     # reference advance of the phase-step run
STEP_AT_NS = 100
STEP_SPAN_NS = 200
INTEGER_TARGETS = ((0.16, 1), (0.30, 2), (0.44, 3))   # vtune and mismatch seed of each integer run
INTEGER_RATIOS = range(8, 17)
INTEGER_BANDS = (0, 1, 2, 5)   # low bands spread the integer channels over the control range; 5 holds 4.0 GHz
POWER_CYCLES = 8
POWER_PHASE_MAX_S = 200e-12       # largest PFD pulse in the power window that still counts as lock


def ring_step(frequency_hz):
    """Step limit of a settling run: 50 steps a cycle of the d_osc ring, and no more than 5 ps.

    d_osc places its edges on the analog steps, and at 10 ps its edges scatter by 1.8 ps rms against
    0.04 ps at 5 ps, so 5 ps, three steps of a bridge's 15 ps edge, is the ceiling. The collapses that
    the settling runs met at 5 to 20 ps came at the PFD's reset after a quiet spell, and the tighter
    charge tolerance in benches/behavioural/settling.sp removes them.
    """
    return f"{min(5.0, 1e12 / (50 * frequency_hz)):.2f}p"


def preset_codes(runner, target_hz):
    """Band and vtune as band search would leave them, from this corner's oscillator runs.

    The search starts at the two bands that the band plan puts either side of the target at 0.30 V, and
    walks towards the target until a band holds it inside the control range; of those it keeps the one
    whose vtune is nearest 0.30 V, once the neighbour on the side of 0.30 V has been measured too. A
    higher band holds the target at a lower vtune, so that neighbour decides, and a third band is run only
    where the plan is off (at ss, whose bands are slower).
    """
    target = target_hz / 1e9
    position = float(np.clip(np.log(target / BAND0_GHZ) / np.log(BAND_STEP), 0, 7))
    measured, settled = {}, {}
    candidates = {int(np.floor(position)), int(np.ceil(position))}
    while candidates:
        vtunes, table = vco_table(runner, sorted(candidates), settled)
        measured.update(zip(sorted(candidates), table))
        inside = {band: float(np.interp(target, row, vtunes)) for band, row in measured.items()
                  if np.interp(CONTROL_RANGE[0], vtunes, row) <= target <= np.interp(CONTROL_RANGE[1], vtunes, row)}
        if inside:
            band = min(inside, key=lambda b: abs(inside[b] - 0.30))
            # a lower band holds the target at a higher vtune
            side = band - 1 if inside[band] < 0.30 else band + 1
            if 0 <= side <= 7 and side not in measured:
                candidates = {side}
                continue
            return band, inside[band], measured, reference_preset(settled)
        centres = {band: float(np.interp(0.30, vtunes, row)) for band, row in measured.items()}
        nearest = min(centres, key=lambda b: abs(np.log(centres[b] / target)))
        step = 1 if target > centres[nearest] else -1
        candidates = {nearest + step} - set(measured) if 0 <= nearest + step <= 7 else set()
    raise SimulationError(f"no band holds {target:.3f} GHz inside the control range")


def reference_preset(settled):
    return "".join(f".ic v(xdut.xvco.{node})={value:.5f}\n" for node, value in settled.items())


def integer_plan(vtunes, table, bands=INTEGER_BANDS, targets=INTEGER_TARGETS, ratios=INTEGER_RATIOS):
    """For each target vtune, the integer ratio and band whose settled vtune in the table lies nearest it.

    Returns (target, seed, ratio, band, settled vtune) for each target.
    """
    plan = []
    for target, seed in targets:
        choices = []
        for band, row in zip(bands, table):
            if not np.all(np.diff(row) > 0):
                raise SimulationError(f"band {band} does not rise with vtune")
            for ratio in ratios:
                frequency = FREF * ratio / 1e9
                vtune = float(np.interp(frequency, row, vtunes))
                # the lock judgement holds the settled vtune to the control range, so the plan does too
                if row[0] <= frequency <= row[-1] and CONTROL_RANGE[0] <= vtune <= CONTROL_RANGE[1]:
                    choices.append((abs(vtune - target), ratio, band, vtune))
        if not choices:
            raise SimulationError(f"no integer ratio of {FREF / 1e6:.0f} MHz falls in bands {list(bands)}")
        _, ratio, band, vtune = min(choices)
        plan.append((target, seed, ratio, band, vtune))
    return plan


# FILTER CODE FROM THE REPLICA RC TIMER

TIMER_RUN = "ctrim_timer"         # apart from the model's own rc_timer run, which may share the folder
TIMER_COUNT_STOP = 255            # the logic's 8-bit count stops the timer here


@dataclass
class FilterCode:
    code: int
    rc_cycles: float              # timer delay in reference cycles, as the deck measured it
    count: int                    # whole cycles the logic counts
    cpu_s: float


def timer_code(rc_cycles):
    """Whole-cycle count and ctrim that the logic reaches from the replica timer's delay in reference cycles."""
    try:
        count = timer_count(float(rc_cycles))
    except (TypeError, ValueError) as error:
        raise SimulationError(f"RC timer: {error}, so no filter code") from None
    if count < 1:
        raise SimulationError(f"RC timer ran {rc_cycles!r} cycles, less than one count, so no filter code")
    # the logic reads a count at its stop as a timer that never finished
    if count >= TIMER_COUNT_STOP:
        raise SimulationError(f"RC timer count {count} reaches the logic's stop at {TIMER_COUNT_STOP}, "
                              "so no filter code")
    return count, rc_trim(count)


def rc_timer(runner, cells=None):
    """The RC timer deck (benches/bias_rctimer.sp) and the filter code the logic takes from its count.

    cells replaces the corner's netlist for this run, where the bench's own netlist has no transistor bias.
    """
    extra = None if cells is None else {"cells.spice": cells}
    result = runner.run(TIMER_RUN, with_finish(deck("bias_rctimer.sp")), extra)
    rc_cycles = result.value("rc_cycles")
    count, code = timer_code(rc_cycles)
    return FilterCode(code, rc_cycles, count, result.cpu_s)


def with_filter_code(corner, name, first):
    """first() and the RC timer run side by side, the timer on a runner of its own; returns both results."""
    timer = Runner(corner, jobs=1)
    runs, failures = run_side_by_side({name: first, "rc timer": partial(rc_timer, timer)}, workers=2)
    if failures:
        raise SimulationError("; ".join(failures))
    report_filter_code(runs["rc timer"])
    return runs[name], runs["rc timer"]


def report_filter_code(found):
    print(f"filter code: RC timer {found.rc_cycles:.3f} reference cycles, counted {found.count}, "
          f"ctrim {found.code}, CPU {found.cpu_s:.1f} s")
    figure("ctrim", found.code)
    figure("rc_timer_cycles", found.rc_cycles)
    figure("rc_timer_cpu_s", found.cpu_s)


def mash_files(n_int, frac, mode):
    """The modulus word: held at n_int in integer mode, from the MASH in d_cosim in fractional mode."""
    if mode == "integer":
        bits = [(n_int >> k) & 1 for k in range(5)]
        return {"mash.spice": "".join(f"vp{k} p{k} 0 {{vdd*{bit}}}\n" for k, bit in enumerate(bits))}
    vvp = ROOT / "build" / "cosim" / "mash111_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing: run make rtl")
    word = [("n_int", n_int, 5), ("frac", frac, 16)]
    lines = [(ROOT / "benches" / "cosim" / "mash111_cosim.spice").read_text(),
             "vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})", "rrst rst_src rst_n 1k"]
    for name, value, width in word:
        lines += [f"v{name}{k} {name}{k} 0 {{vdd*{(value >> k) & 1}}}" for k in range(width)]
    ports = " ".join(f"{name}{k}" for name, _, width in word for k in range(width))
    lines.append(f"xmash {MASH_CLOCK} rst_n {ports} p0 p1 p2 p3 p4 mash111_cosim")
    # The divider loads the word on p at the operating point for its first division, and the modulator's
    # bridges show 0 there (a division of 30 counts), so the word is held at n_int for the operating point
    lines.append(".ic " + " ".join(f"v(p{k})={{vdd*{(n_int >> k) & 1}}}" for k in range(5)))
    return {"mash.spice": "\n".join(lines) + "\n", "mash111_cosim.vvp": vvp}


def loop_deck(band, trim, ctrim, vtune, run_ns, step="2p", tref="0.6n", plates=""):
    """The loop deck at these codes; plates holds the open filter slices' start values (open_plates_ic)."""
    text = with_params(deck("loop.sp"), band=band, trim=trim, ctrim=ctrim, vtune0=f"{vtune:.4f}", tref=tref)
    if plates:
        if text.count("\n.control\n") != 1:
            raise SimulationError("loop deck needs exactly one control block")
        text = text.replace("\n.control\n", f"\n{plates}\n.control\n", 1)
    return with_tran(text, step, f"{run_ns:g}n")


def filter_plates(runner, ctrim):
    """open_plates_ic for the runner's corner netlist at this code."""
    from pumice.filter_bench import header_params, open_plates_ic

    return open_plates_ic(runner.inputs["cells.spice"], header_params(runner.inputs["corner.spice"]), ctrim)


def settling_files(netlist, vtunes, frequencies_ghz, n_int, frac, mode="fractional"):
    """Oscillator, output buffer and divider (with the MASH) as behavioural blocks fitted to this corner's benches."""
    vvp = ROOT / "build" / "cosim" / "settling_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing: run make rtl")
    text = (ROOT / "benches" / "behavioural" / "settling.sp").read_text()
    for key, value in (("@CONTROL@", " ".join(f"{v:.3f}" for v in vtunes)),
                       ("@FREQUENCY@", " ".join(f"{1e9 * f:.6e}" for f in frequencies_ghz)),
                       ("@NINT@", str(n_int)), ("@FRAC@", str(frac)),
                       ("@MODE@", '"+integer"' if mode == "integer" else "")):
        text = text.replace(key, value)
    netlist = without_subcircuits(netlist, {"vco", "outbuf", "mmd"})
    return {"cells.spice": netlist + text, "settling_cosim.vvp": vvp, "mash.spice": "", "preset.spice": ""}


def split_subcircuits(netlist, names):
    """The netlist's lines outside and inside the named subcircuits."""
    outside, inside, within = [], [], False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            within = True
        (inside if within else outside).append(line)
        if within and words and words[0].lower() == ".ends":
            within = False
    return outside, inside


def without_subcircuits(netlist, names):
    return "\n".join(split_subcircuits(netlist, names)[0]) + "\n"


OP_FAILURES = ("Transient op failed", "could not be simulated", "initial timepoint")
RAMP_NS = 8
RAMP_SUPPLY = "vdd vdd 0 {vdd}"
RAMP_REFERENCE_CURRENT = "iref vdd iref {10u/rspread}"
# A dc source whose value is an expression in vdd: the logic's words, enables and the modulator's inputs
SUPPLY_LEVEL = re.compile(r"^(v\w*\s+\S+\s+\S+)\s+(\{vdd[^}]*\})[ \t]*$", re.MULTILINE | re.IGNORECASE)


def op_failed(runner, name):
    log = runner.base / name / "run.log"
    return log.exists() and any(marker in log.read_text(errors="replace") for marker in OP_FAILURES)


def with_levels_ramped(text):
    """Every dc source set from vdd ramped from zero over 1 ns, with the supply."""
    return SUPPLY_LEVEL.sub(r"\1 pwl(0 0 1n \2)", text)


def ramped(text):
    """The same run powered up over 1 ns from zero, whose operating point is trivial, and RAMP_NS longer.

    The logic's words and enables and the reference current rise with vdd. Held at their full values while
    vdd is 0 they drove the whole deck's operating point to NaN at ff, also with no .ic at all.
    """
    for line in (RAMP_SUPPLY, RAMP_REFERENCE_CURRENT):
        if text.count(line) != 1:
            raise SimulationError(f"deck needs exactly one line {line} to ramp")
    text = text.replace(RAMP_REFERENCE_CURRENT, "iref vdd iref pwl(0 0 1n {10u/rspread})")
    text = with_levels_ramped(text)
    stop = float(text_stop(text).rstrip("n"))
    return with_tran(text, re.search(r"^tran\s+(\S+)", text, re.MULTILINE).group(1), f"{stop + RAMP_NS:g}n")


def ramped_files(files):
    """The run's extra files with their supply-level sources ramped as in ramped()."""
    return {name: with_levels_ramped(content) if isinstance(content, str) else content
            for name, content in files.items()}


# Instances that the settling form replaces, and the nodes that they drive
SWAPPED_BLOCKS = ("xdut.xvco.", "xdut.xout.", "xdut.xmmd.")
SWAPPED_OUTPUTS = {f"xdut.{side}{stage}" for side in ("ph", "phb") for stage in range(4)} | {
    "clk_out", "xdut.clk_mmd", "div_clk", "modout"} | {f"p{bit}" for bit in range(5)}
HELD_NODE = re.compile(r"\bv\(([^)]+)\)\s*=")


def held_nodes(texts):
    """Nodes that the .ic lines of these deck texts already set."""
    found = set()
    for text in texts:
        for line in text.splitlines():
            if line.lower().startswith(".ic"):
                found.update(node.lower() for node in HELD_NODE.findall(line))
    return found


def start_deck(text):
    """The deck cut down to its transient operating point, written with every node to start.raw."""
    pattern = re.compile(r"^\.save .*$", re.MULTILINE)
    control = re.compile(r"^\.control$.*^\.endc$", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1 or len(control.findall(text)) != 1:
        raise SimulationError("deck needs exactly one .save line and one control block")
    text = pattern.sub(".save all", text)
    return control.sub(".control\ntran 1p 2p\nset filetype=ascii\nwrite start.raw all\n"
                       "echo pumice run finished\n.endc", text)


def start_conditions(values, held, swapped=SWAPPED_BLOCKS, driven=SWAPPED_OUTPUTS):
    """.ic lines for the nodes of a behavioural form's solution that the transistor deck shares with it.

    The nodes inside the swapped instances, the nodes that they drive and the nodes that the deck already
    holds are left out, so the transistor blocks start with every node at 0.
    """
    lines = []
    for node, value in sorted(values.items()):
        if node.startswith(swapped) or node in driven or node.lower() in held or "#" in node:
            continue
        if not np.isfinite(value):
            raise SimulationError(f"the behavioural form's operating point has {value} at {node}")
        lines.append(f".ic v({node})={value:.6g}")
    if not lines:
        raise SimulationError("the behavioural form's operating point shares no node with the deck")
    return "\n".join(lines) + "\n"


def with_start(text, conditions_file="start.spice"):
    """The deck with a transient from its .ic values (uic), the behavioural form's solution included."""
    control = "\n.control\n"
    tran = re.compile(r"^(tran\s+\S+.*?)[ \t]*$", re.MULTILINE)
    if text.count(control) != 1 or len(tran.findall(text)) != 1:
        raise SimulationError("deck needs exactly one control block and one tran line")
    if re.search(r"^tran\s.*\buic\b", text, re.MULTILINE):
        raise SimulationError("deck already runs its transient with uic")
    text = text.replace(control, f"\n.include {conditions_file}\n{control}", 1)
    return tran.sub(r"\1 uic", text)


def behavioural_start(runner, name, text, files, behavioural, netlist_edit=None, swapped=SWAPPED_BLOCKS,
                      driven=SWAPPED_OUTPUTS):
    """Start conditions for a transistor deck from the operating point of its behavioural form.

    The behavioural form (behavioural files, or a netlist edit, in place of the swapped blocks) converges
    where the whole transistor deck does not, and holds the same bias, regulator, pump and filter nodes.
    Returns the .ic text and the operating point's CPU seconds.
    """
    result = runner.run(f"{name}_start", start_deck(text), behavioural, netlist_edit)
    values = read_first_point(result.folder / "start.raw", result.name)
    held = held_nodes([text] + [content for content in files.values() if isinstance(content, str)])
    return start_conditions(values, held, swapped, driven), result.cpu_s


def run_loop(runner, name, text, files, netlist_edit=None, behavioural=None):
    """A loop run, from the operating point or, where that does not converge, from a fixed fallback.

    With behavioural (the settling form's files) the fallback starts the transient (uic) from the
    settling form's operating point, with the ring, output buffer and divider at 0; without it, from a
    supply ramp. Returns the result and the time from which its waveforms are judged. Each fallback is
    fixed, so a deck always takes the same path.
    """
    try:
        return runner.run(name, text, files, netlist_edit), 0.0
    except SimulationError:
        if not op_failed(runner, name):
            raise
    if behavioural is None:
        print(f"{name}: the operating point did not converge, so the run starts from a supply ramp")
        return runner.run(name, ramped(text), ramped_files(files), netlist_edit), RAMP_NS * 1e-9
    conditions, cpu = behavioural_start(runner, name, text, files, behavioural)
    print(f"{name}: the operating point did not converge, so the run starts from the settling form's "
          f"operating point with the ring, output buffer and divider at 0 ({len(conditions.splitlines())} "
          f"nodes, CPU {cpu:.0f} s)")
    started = with_start(with_tran(text, SETTLING_START_STEP, text_stop(text)))
    result = runner.run(name, started, {**files, "start.spice": conditions}, netlist_edit)
    result.cpu_s += cpu
    return result, 0.0


def run_settling(runner, name, text, files, netlist_edit=None, behavioural=None):
    """A loop run, repeated once at a 2 ps step where its own step collapses at a bridge's edge."""
    try:
        return run_loop(runner, name, text, files, netlist_edit, behavioural)
    except SimulationError as error:
        if "Timestep too small" not in str(error) or op_failed(runner, name):
            raise
        print(f"{name}: time step collapsed, repeated at 2 ps as {name}_2ps")
        return run_loop(runner, f"{name}_2ps", with_tran(text, "2p", text_stop(text)), files, netlist_edit,
                        behavioural)


def text_stop(text):
    return re.search(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE).group(1)


def waveforms(result, start=0.0):
    data = result.table("loop.txt")
    data = data[data[:, 0] >= start]
    names = ["ref", "div", "vtune", "clk", "modout", "p0", "p1", "p2", "p3", "p4", "z"]
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{result.name}: loop.txt has {data.shape[1]} columns, expected {2 * len(names)}")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    waves["t"] = data[:, 0]
    return waves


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
    from pumice.filter_bench import header_params, read_filter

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


def aligned_delay(waves, vdd, delay, skip=2):
    """Reference delay that puts the reference edges on the divider edges after its first `skip` divisions.

    The first division runs from the divider's state at the operating point and the second carries the
    modulator's reset word, so neither shows where the divider settles against the reference.
    """
    divider = edges(waves["t"], waves["div"], vdd / 2)[skip:]
    if len(divider) < 2:
        raise SimulationError(f"the lead-in run shows {len(divider)} divider edges after its first {skip}")
    angle = 2 * np.pi * (divider - delay) / TREF
    shift = float(np.angle(np.mean(np.exp(1j * angle)))) * TREF / (2 * np.pi)
    return (delay + shift - 0.2e-9) % TREF + 0.2e-9


def aligned_run(runner, name, make_deck, run_ns, files, vdd, netlist_edit=None, behavioural=None):
    """A transistor run started in lock: a lead-in finds where the divider's edges fall against a reference
    delayed by REFERENCE_DELAY, and the run proper has its reference moved onto them.

    make_deck(run_ns, tref) gives the deck. Returns the result, the time from which it is judged and the
    reference delay.
    """
    lead, start = run_settling(runner, f"{name}_lead", make_deck(LEAD_IN_NS, f"{REFERENCE_DELAY * 1e9:.4f}n"),
                               files, netlist_edit, behavioural)
    waves, lead_cpu = waveforms(lead, start), lead.cpu_s
    # The divider's first divisions run from its operating-point state and the modulator's reset word, and
    # can be long enough to leave one edge to align on; the lead-in is then run again, longer.
    if len(edges(waves["t"], waves["div"], vdd / 2)) < 4:
        print(f"{name}_lead: fewer than four divider edges in {LEAD_IN_NS} ns, so the lead-in runs "
              f"{LONG_LEAD_IN_NS} ns")
        lead, start = run_settling(runner, f"{name}_lead_long",
                                   make_deck(LONG_LEAD_IN_NS, f"{REFERENCE_DELAY * 1e9:.4f}n"),
                                   files, netlist_edit, behavioural)
        waves, lead_cpu = waveforms(lead, start), lead_cpu + lead.cpu_s
    delay = aligned_delay(waves, vdd, REFERENCE_DELAY)
    result, start = run_settling(runner, name, make_deck(run_ns, f"{delay * 1e9:.4f}n"), files, netlist_edit,
                                 behavioural)
    return result, start, delay, lead_cpu


# RUNS STARTED IN LOCK

LOCK_LEAD_NS = 24                 # quiet lead-in of a run that starts in lock
LEAD_SKIP = 2                     # divisions of a lead-in left out of its timing
FREQUENCY_TOLERANCE = 3e-4        # ring frequency error that a lead-in leaves uncorrected
LEAD_RESISTOR = "rlead div_clk refsrc 100"


def quiet_lead_in(text):
    """The deck with the PFD's reference input fed from the divider's own output.

    Both PFD inputs then see the same edge, so the pump gives only its reset pulses and vtune holds its
    preset while the lead-in times the ring and the divider.
    """
    return with_reference(text, LEAD_RESISTOR)


def ring_period(clock):
    """Least-squares period of a run of ring edges; d_osc places its edges on the analog steps, so the
    end points alone carry a picosecond or two of error."""
    return float(np.polyfit(np.arange(len(clock)), clock, 1)[0])


def lead_timing(waves, vdd, skip=LEAD_SKIP):
    """The first divider edge of a lead-in, the phase of its later edges within a reference cycle and the
    ring's frequency over those divisions.

    The phase is a circular mean, so edges that straddle a reference edge do not average to mid-cycle. The
    ring's frequency is timed on the divider's input clock, so a fractional word does not disturb it.
    """
    t = waves["t"]
    divider = edges(t, waves["div"], vdd / 2)
    if len(divider) < skip + 3:
        raise SimulationError(f"the lead-in shows {len(divider)} divider edges, at least {skip + 3} needed")
    later = divider[skip:]
    clock = edges(t, waves["clk"], vdd / 2)
    clock = clock[(clock >= later[0]) & (clock <= later[-1])]
    if len(clock) < 8:
        raise SimulationError(f"the lead-in shows {len(clock)} ring edges over its timed divisions")
    frequency = 1 / ring_period(clock)
    angle = 2 * np.pi * later / TREF
    phase = float(np.angle(np.mean(np.exp(1j * angle)))) * TREF / (2 * np.pi) % TREF
    return float(divider[0]), phase, float(frequency)


def reference_delay(first, phase, edge=EDGE_S):
    """Delay of a reference source (edge time `edge`) whose mid-supply crossings fall at `phase` in each
    cycle, with its first crossing the one nearest the divider's first edge `first`.

    A divider edge that comes with no reference edge near it holds DN on for a whole cycle, so the reference
    starts with the divider rather than from time zero.
    """
    crossing = phase + TREF * round((first - phase) / TREF)
    while crossing - edge / 2 < edge:
        crossing += TREF
    return crossing - edge / 2


def corrected_vtune(vtunes, row, vtune, measured_hz, target_hz):
    """vtune that brings the ring to target_hz, from its frequency measured_hz at vtune.

    The ring is taken to run off the oscillator table (row, GHz) by a fixed ratio, and the table's local
    slope carries it from there.
    """
    vtunes, row = np.asarray(vtunes, dtype=float), np.asarray(row, dtype=float)
    if not np.all(np.diff(row) > 0) or not np.isfinite(measured_hz) or measured_hz <= 0:
        raise SimulationError("vtune correction needs a rising table and a measured frequency")
    wanted = float(np.interp(vtune, vtunes, row)) * target_hz / measured_hz
    if not row[0] <= wanted <= row[-1]:
        raise SimulationError(f"the ring needs {wanted:.3f} GHz on the table for {target_hz / 1e9:.3f} GHz, "
                              f"outside {row[0]:.3f} to {row[-1]:.3f}")
    return float(np.interp(wanted, row, vtunes))


def locked_start(runner, name, make_deck, target_hz, vtunes, row, vtune, files, vdd, netlist_edit=None,
                 lead_ns=LOCK_LEAD_NS):
    """vtune and reference delay that start a loop run in lock, from quiet lead-ins.

    make_deck(vtune, run_ns) gives the deck. A lead-in at the table's vtune times the ring and the divider;
    where the ring runs more than FREQUENCY_TOLERANCE off target_hz, vtune is corrected through the table
    and a second lead-in there gives the divider's phase. Returns vtune, the reference delay and the
    lead-ins' CPU seconds.
    """
    cpu = 0.0
    for attempt in (1, 2):
        label = f"{name}_lead" if attempt == 1 else f"{name}_lead{attempt}"
        lead, start = run_settling(runner, label, quiet_lead_in(make_deck(vtune, lead_ns)), files, netlist_edit)
        cpu += lead.cpu_s
        first, phase, frequency = lead_timing(waveforms(lead, start), vdd)
        error = frequency / target_hz - 1
        print(f"{label}: vtune {vtune:.4f} V, ring {frequency / 1e9:.5f} GHz ({1e6 * error:+.0f} ppm), "
              f"first divider edge {1e9 * first:.3f} ns, divider phase {1e9 * phase:.3f} ns, CPU {lead.cpu_s:.0f} s")
        if abs(error) <= FREQUENCY_TOLERANCE or attempt == 2:
            break
        vtune = corrected_vtune(vtunes, row, vtune, frequency, target_hz)
    return vtune, reference_delay(first, phase), cpu


def locked_run(runner, name, make_deck, run_ns, target_hz, vtunes, row, vtune, files, vdd, netlist_edit=None,
               step_at=None, advance=0.0):
    """A loop run started in lock (locked_start), with a PWL reference that may step at step_at.

    Returns the result, the time from which it is judged, the reference delay and the lead-ins' CPU seconds.
    """
    vtune, delay, lead_cpu = locked_start(runner, name, make_deck, target_hz, vtunes, row, vtune, files, vdd,
                                          netlist_edit)
    text = with_reference(make_deck(vtune, run_ns), reference_pwl(delay, run_ns * 1e-9, step_at, advance))
    result, start = run_settling(runner, name, text, files, netlist_edit)
    return result, start, delay, lead_cpu


# POWER RUN RELEASED IN LOCK

POWER_FORCE = 2                   # force[1:0] = 10 holds vctrl at vc_mid while the ring and divider start
# The forced lead-in runs at 50 steps a cycle at 4.0 GHz. The run proper stays at 2 ps, since at 5 ps it
# collapsed at 28.9 ns, ten cycles after the release, even with the tighter charge tolerance
POWER_LEAD_STEP = "5p"
POWER_LEAD_NS = 26
POWER_SETTLE_NS = 8               # from the release to the averaging window
RELEASE_AFTER_S = 0.5e-9          # release after the paired edges, once the PFD has reset
# The ring starts late, so UP is still pending from an earlier reference edge when the divider's first
# regular edge comes. A reference crossing just after that edge fell in the PFD's reset and was lost, while
# pfd_pulses, which has no reset time, took it as a new UP and paired every later cycle one edge late.
# The moved crossing therefore comes ahead of the divider edge, where both absorb it.
PAIR_LEAD_S = 40e-12


def with_charge_tolerance(text):
    """The deck with the settling form's charge tolerance, under which a 5 ps run on transistors also
    got through the PFD's reset after the start-up pulses."""
    line = "\n.options method=trap\n"
    if text.count(line) != 1:
        raise SimulationError("deck needs exactly one line .options method=trap")
    return text.replace(line, "\n.options method=trap chgtol=1e-15\n")


def forced_lead_timing(waves, vdd, skip=1):
    """From a lead-in with vctrl forced: the divider edge that the run is released after, and the ring's
    frequency and vtune from that edge to the end of the record.

    The ring starts some nanoseconds after the operating point and the divider's first division runs on
    from its state there, so the edge `skip` is the first that closes a regular division.
    """
    t = waves["t"]
    divider = edges(t, waves["div"], vdd / 2)
    if len(divider) < skip + 2:
        raise SimulationError(f"the forced lead-in shows {len(divider)} divider edges, at least {skip + 2} needed")
    anchor = divider[skip]
    clock = edges(t, waves["clk"], vdd / 2)
    clock = clock[clock >= anchor]
    if len(clock) < 16:
        raise SimulationError(f"the forced lead-in shows {len(clock)} ring edges after its divider edge "
                              f"at {1e9 * anchor:.3f} ns, at least 16 needed")
    span = t >= anchor
    return float(anchor), 1 / ring_period(clock), float(np.mean(waves["vtune"][span]))


def release_plan(anchor, delay, edge=EDGE_S, lead=PAIR_LEAD_S):
    """Reference step and release time that pair a reference crossing with the divider edge `anchor`.

    The reference keeps the lead-in's delay up to half a cycle before the pair, so the run proper follows
    the lead-in up to there, and its moved crossing comes `lead` ahead of the divider edge. Returns the
    step time, the advance of the reference edges from it, the edge that the first moved reference
    crossing pairs with, and the release time.
    """
    cycle = round((anchor - lead - delay - edge / 2) / TREF)
    if cycle < 1:
        raise SimulationError(f"divider edge {1e9 * anchor:.3f} ns comes before the reference's second cycle")
    advance = delay + edge / 2 + cycle * TREF - (anchor - lead)
    # an advance near half a cycle would put a rising edge on the end of the falling one, so the moved
    # edge is taken a cycle later and pairs with the next divider edge instead
    if advance > TREF / 2 - 2 * edge:
        advance -= TREF
        anchor += TREF
    return delay + (cycle - 0.5) * TREF, advance, anchor, anchor + RELEASE_AFTER_S


def with_force(text, code, release_s):
    """The deck with force[1:0] held at `code` from the logic's 1 kohm outputs until release_s, then 0."""
    lines = "".join(f"vf{k} f{k}s 0 pwl(0 {{vdd*{(code >> k) & 1}}} {release_s * 1e9:.4f}n {{vdd*{(code >> k) & 1}}} "
                    f"{release_s * 1e9 + 0.02:.4f}n 0)\nrf{k} f{k}s force{k} 1k\n" for k in range(2))
    plain = "vf0 force0 0 0\nvf1 force1 0 0\n"
    if text.count(plain) != 1:
        raise SimulationError("deck needs exactly the two lines vf0 force0 0 0 and vf1 force1 0 0")
    return text.replace(plain, lines)


def power_deck_at(band, trim, ctrim, vtune, run_ns, step, release_s, step_at=None, advance=0.0, plates=""):
    """The transistor loop deck at 4.0 GHz, forced to vc_mid until release_s, its reference stepped at step_at."""
    text = with_force(loop_deck(band, trim, ctrim, vtune, run_ns, step, plates=plates), POWER_FORCE, release_s)
    text = with_charge_tolerance(text)
    return with_reference(text, reference_pwl(REFERENCE_DELAY, run_ns * 1e-9, step_at, advance))


def power_in_lock(runner, corner, band, vtune, vtunes, row, trim, ctrim, files):
    """The transistor loop released into lock at 4.0 GHz, its supply current averaged over its last cycles.

    The lead-in holds vctrl at vc_mid throughout. The run proper follows it, with the reference moved onto
    the divider's edges, and is released at the vtune that the lead-in's ring needs for 4.0 GHz. Returns
    the result, the time it is judged from, the reference delay after the step, the lead-in's CPU seconds
    and the run's length in ns.
    """
    plates = filter_plates(runner, ctrim)
    lead, start = run_settling(runner, "power_4g0_lead",
                               power_deck_at(band, trim, ctrim, vtune, POWER_LEAD_NS, POWER_LEAD_STEP, 1.0,
                                             plates=plates), files)
    anchor, frequency, forced = forced_lead_timing(waveforms(lead, start), corner.vdd)
    locked = corrected_vtune(vtunes, row, forced, frequency, 4.0e9)
    step_at, advance, anchor, release = release_plan(anchor, REFERENCE_DELAY)
    run_ns = round(1e9 * release) + POWER_SETTLE_NS + 4 * POWER_CYCLES + 2
    delay = REFERENCE_DELAY - advance
    print(f"power run: forced lead-in ring {frequency / 1e9:.5f} GHz at vtune {forced:.4f} V, CPU {lead.cpu_s:.0f} s; "
          f"released at {1e9 * release:.3f} ns at vtune {locked:.4f} V, reference advanced {1e12 * advance:.0f} ps "
          f"from {1e9 * step_at:.3f} ns onto the divider edge at {1e9 * anchor:.3f} ns, {run_ns} ns")
    text = power_deck(power_deck_at(band, trim, ctrim, locked, run_ns, TRANSISTOR_STEP, release, step_at, advance,
                                    plates),
                      run_ns, f"{delay * 1e9:.4f}n")
    result, start = run_settling(runner, "power_4g0", text, files)
    return result, start, delay, lead.cpu_s, run_ns


def judge_power(run, corner):
    """Division counts and PFD pulses over the power window, then the power figure if the loop held lock."""
    result, start, delay, lead_cpu, run_ns = run
    waves = waveforms(result, start)
    counts = division_counts(waves, corner.vdd)
    wrong = [count for _, count, word in counts if count != word]
    pulses = pfd_pulses(edges(waves["t"], waves["ref"], corner.vdd / 2),
                        edges(waves["t"], waves["div"], corner.vdd / 2))
    begin, _ = power_window(run_ns, delay)
    inside = pulses[pulses[:, 0] >= begin, 2]
    print(f"power run: reference delay {delay * 1e9:.3f} ns, {len(counts)} divisions checked, {len(wrong)} "
          f"wrong, PFD pulses (ps) " + " ".join(f"{1e12 * w:.0f}" for w in pulses[:, 2])
          + "; in the window " + " ".join(f"{1e12 * w:.0f}" for w in inside))
    figure("count_errors", len(wrong))
    figure("power_cpu_s", result.cpu_s + lead_cpu)
    # a run that is not locked over its window gives no power figure, so the row fails as unmeasured
    if wrong or not len(inside) or np.max(np.abs(inside)) > POWER_PHASE_MAX_S:
        print("power run: the loop was not locked over the averaging window, so no power figure is taken")
        return None
    figure("power_phase_max_ps", 1e12 * np.max(np.abs(inside)))
    figure("power_mw", -result.value("idd") * corner.vdd * 1e3)
    return -result.value("idd") * corner.vdd


def run_side_by_side(jobs, workers=3):
    """Run the named callables side by side; every one runs to its end, and the first failure is raised after."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (SimulationError, ValueError) as error:
            failures.append(f"{name}: {error}")
    return results, failures


def power_window(run_ns, delay):
    """The last POWER_CYCLES whole reference cycles of a run, from a reference edge."""
    cycles = int((run_ns * 1e-9 - 1e-9 - delay) // TREF)
    end = delay + cycles * TREF
    return end - POWER_CYCLES * TREF, end


def power_deck(text, run_ns, tref):
    """Supply current averaged over power_window instead of from 16 ns."""
    pattern = re.compile(r"^meas tran idd avg i\(vdd\) from=\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("deck needs exactly one line meas tran idd avg i(vdd) from=...")
    begin, end = power_window(run_ns, float(tref.rstrip("n")) * 1e-9)
    return pattern.sub(f"meas tran idd avg i(vdd) from={begin * 1e9:.4f}n to={end * 1e9:.4f}n", text)


def bench_model(corner):
    runner = Runner(corner, jobs=2)
    vtunes, table = oscillator.oscillator_figures(corner)

    # PHASE-DOMAIN MODEL ON THIS CORNER'S BLOCK TABLES
    # Pump tables are run only at the trim codes the model's calibrations choose, and the mismatch seeds
    # only at the spur channel's code, since the pump runs are most of the bench's CPU after the oscillator.
    from pumice import model_bench
    started = time.monotonic()
    try:
        model_bench.run(runner, corner, vtunes, table)
    finally:
        figure("model_part_wall_s", time.monotonic() - started)


def judge_check(runs, corner, band, verdicts):
    """Ten cycles on transistors, started in lock: every division's count and both signs of correction."""
    result, start, delay, lead_cpu = runs["check"]
    waves = waveforms(result, start)
    counts = division_counts(waves, corner.vdd)
    wrong = [(when, count, word) for when, count, word in counts if count != word]
    for when, count, word in wrong:
        print(f"division at {when * 1e9:.2f} ns counted {count}, word {word}")
    charge = filter_charge(waves, corner, runs["ctrim"])
    signs, widths = correction_by_sign(waves, corner.vdd, charge=charge)
    problems = sign_failures(signs)
    print(f"check run: reference delay {delay * 1e9:.3f} ns; {len(counts)} divisions checked, "
          f"{len(wrong)} wrong; pulses (ps) " + " ".join(f"{1e12 * w:.0f}" for w in widths))
    print("check run: " + ("; ".join(problems) or "both signs corrected their way"))
    figure("count_errors", len(wrong))
    for name, (count, fraction) in signs.items():
        figure(f"{name}_pulses", count)
        if count:
            figure(f"{name}_agree_pct", 100 * fraction)
    figure("check_cpu_s", result.cpu_s + lead_cpu)
    per_ns = result.cpu_s / CHECK_NS
    figure("cpu_s_per_ns", per_ns)
    figure("full_run_estimate_s", per_ns * LOOP_RUN_NS)
    return not wrong and not problems


def judge_settling(runs, corner, band, verdicts):
    """Lock of the settling run, with the oscillator and divider behavioural and fitted to this corner."""
    settle, start = runs["settle"]
    waves = waveforms(settle, start)
    verdict = judge_lock(waves["t"], waves["ref"], waves["div"], waves["vtune"], corner.vdd)
    print(f"settling run, band {band} fitted at {corner.name}: {verdict.reason}")
    figure("settle_locked", 1 if verdict.locked else 0)
    figure("phase_error_ps", verdict.phase_s * 1e12)
    figure("vtune_v", verdict.vtune_v)
    figure("settle_cpu_s", settle.cpu_s)
    return verdict, waves


def judge_step(runs, corner, band, verdicts):
    """Per-cycle response to the reference phase step, against the settling run as its baseline."""
    if "settle" not in verdicts:
        raise SimulationError("no settling run to take as the baseline")
    stepped, start = runs["step"]
    times, response = step_response(verdicts["settle"][1], waveforms(stepped, start), corner.vdd,
                                    STEP_AT_NS * 1e-9, STEP_SPAN_NS * 1e-9)
    np.savetxt(corner.folder / "phase_step.csv", np.column_stack([times * 1e9, response * 1e12]),
               delimiter=",", fmt="%.4f", header=f"time_ns,phase_error_ps: reference advanced {STEP_PS} ps at "
               f"{STEP_AT_NS} ns, settling run at {corner.name}")
    figure("step_peak_ps", 1e12 * response[np.argmax(np.abs(response))])
    figure("step_final_ps", 1e12 * response[-1])
    figure("step_cpu_s", stepped.cpu_s)
    return times, response


def judge_agreement(runs, corner, band, verdicts):
    """The model's phase-step response from the settled vtune against the transistor run's, in percent.

    The transistor response is the stepped run less its baseline, so the MASH's quantisation cancels,
    and the model takes an exact divider to match.
    """
    from model.phase_step import phase_step

    if "step" not in verdicts:
        raise SimulationError("no transistor phase-step response to compare the model with")
    found, ctrim = runs["blocks"], runs["ctrim"]
    # the model's blocks make their own timer run, which must reach the code the transistor runs took
    own = timer_code(found.rc_cycles)[1]
    if own != ctrim:
        raise SimulationError(f"the model's RC timer run gives ctrim {own}, the loop runs {ctrim}")
    n_int, frac = LOOP_CHANNEL
    times, response = verdicts["step"]
    vtune = verdicts["settle"][0].vtune_v
    model_times, model_response = phase_step(found, 0, 8, ctrim, vtune, n_int, frac,
                                             STEP_PS * 1e-12, STEP_SPAN_NS * 1e-9, with_mash=False)
    agree = response_difference_pct(times, response, model_times, model_response, STEP_SPAN_NS * 1e-9)
    np.savetxt(corner.folder / "phase_step_model.csv", np.column_stack([model_times * 1e9, model_response * 1e12]),
               delimiter=",", fmt="%.4f", header=f"time_ns,phase_error_ps: model, reference advanced {STEP_PS} ps "
               f"from lock at vtune {vtune:.4f} V, band {band} at {corner.name}")
    print(f"phase step: model peak {1e12 * model_response[np.argmax(np.abs(model_response))]:.1f} ps, "
          f"transistor peak {1e12 * response[np.argmax(np.abs(response))]:.1f} ps")
    figure("agree_pct", agree)
    return agree


def merge_settling(runs, failures):
    """The loop bench's runs and failures with its settling chain (model blocks, then the settling and
    phase-step pair) taken apart into blocks, settle and step."""
    runs, failures = dict(runs), list(failures)
    if "settling" in runs:
        found, (pair_runs, pair_failures) = runs.pop("settling")
        if isinstance(found, Exception):
            failures.append(f"blocks: {found}")
        else:
            runs["blocks"] = found
        runs.update(pair_runs)
        failures += pair_failures
    return runs, failures


def bench_loop(corner):
    runner = Runner(corner, jobs=3)
    n_int, frac = LOOP_CHANNEL
    target = FREF * (n_int + frac / 65536)
    # the timer goes beside the band presets' oscillator runs, a fourth process for a few seconds
    presets_run = partial(preset_codes, runner, target)
    (band, vtune, presets, preset_ic), found_code = with_filter_code(corner, "band presets", presets_run)
    trim, ctrim = 8, found_code.code
    plates = filter_plates(runner, ctrim)
    print(f"preset: band {band}, vtune {vtune:.3f} V, trim {trim}, ctrim {ctrim}")
    files = {**mash_files(n_int, frac, "fractional"), "preset.spice": preset_ic}
    cells = {**files, **settling_files(runner.inputs["cells.spice"], VTUNE_STEPS, presets[band], n_int, frac)}

    def check_deck(ns, tref):
        text = with_charge_tolerance(loop_deck(band, trim, ctrim, vtune, ns, TRANSISTOR_STEP, tref, plates))
        if ns != CHECK_NS:
            return text
        # The reference is held back half-way through the run proper, so the divider leads and DN pulses
        # must pull the loop back after the UP pulses of the first half
        delay = float(tref.rstrip("n")) * 1e-9
        return with_reference(text, reference_pwl(delay, ns * 1e-9, delay + CHECK_STEP_CYCLES * TREF,
                                                  advance=-CHECK_STEP_S))

    def check():
        return aligned_run(runner, "check", check_deck, CHECK_NS, files, corner.vdd, behavioural=cells)

    # The settling run is also the baseline of the phase-step run, so both take the same PWL reference
    # and the same start from one lead-in
    def settling_deck(vtune, run_ns):
        return loop_deck(band, trim, ctrim, vtune, run_ns, step=ring_step(target), plates=plates)

    def settling_pair():
        start_vtune, delay, lead_cpu = locked_start(runner, "settle", settling_deck, target, VTUNE_STEPS,
                                                    presets[band], vtune, cells, corner.vdd)
        text = settling_deck(start_vtune, LOOP_RUN_NS)
        stop, at = LOOP_RUN_NS * 1e-9, STEP_AT_NS * 1e-9
        pair = {"settle": lambda: run_settling(runner, "settle", with_reference(text, reference_pwl(delay, stop)),
                                               cells),
                "step": lambda: run_settling(runner, "step_response", with_reference(
                    text, reference_pwl(delay, stop, at, advance=STEP_PS * 1e-12)), cells)}
        figure("settle_lead_cpu_s", lead_cpu)
        return run_side_by_side(pair, workers=2)

    def model_blocks():
        from pumice import blocks

        found = blocks.measure(block_runner, corner, VTUNE_STEPS, presets[band][None, :])
        blocks.measure_pumps(block_runner, found, [trim])
        return found

    # The block runs go one at a time ahead of the settling runs' lead-in, so the bench holds no more
    # than three simulations at once
    block_runner = Runner(corner, jobs=1)

    def blocks_then_settling():
        try:
            found = model_blocks()
        except (SimulationError, ValueError) as error:
            found = error
        return found, settling_pair()

    runs, failures = merge_settling(*run_side_by_side({"check": check, "settling": blocks_then_settling},
                                                      workers=2))
    runs["ctrim"] = ctrim

    # The model comparison gives loop.agree_pct alone; where it cannot be made, the figure is missing and its
    # row fails, but the lock figures of the transistor runs still stand
    comparison = [failure for failure in failures if failure.startswith("blocks:")]
    failures = [failure for failure in failures if not failure.startswith("blocks:")]
    verdicts = {}
    for name, judge in (("check", judge_check), ("settle", judge_settling), ("step", judge_step),
                        ("blocks", judge_agreement)):
        if name not in runs:
            continue
        try:
            verdicts[name] = judge(runs, corner, band, verdicts)
        except (SimulationError, ValueError) as error:
            (comparison if name == "blocks" else failures).append(f"{name}: {error}")
    for problem in comparison:
        print(f"model agreement not taken: {problem}")
    # lock stands on the check and settling runs alone, so a failed comparison does not hide it
    if "check" in verdicts and "settle" in verdicts:
        figure("locked", 1 if verdicts["check"] and verdicts["settle"][0].locked else 0)
    if failures:
        raise SimulationError("; ".join(failures))


def bench_integer(corner):
    runner = Runner(corner, jobs=3)
    settled = {}
    table_run = partial(vco_table, runner, INTEGER_BANDS, settled)
    (vtunes, table), found_code = with_filter_code(corner, "oscillator table", table_run)
    plan = integer_plan(vtunes, table)
    trim, ctrim = 8, found_code.code
    plates = filter_plates(runner, ctrim)
    jobs = {}
    for target, seed, ratio, band, vtune in plan:
        print(f"integer run near vtune {target:.2f} V: ratio {ratio}, band {band}, table vtune {vtune:.3f} V, "
              f"mismatch seed {seed}")
        row = table[INTEGER_BANDS.index(band)]
        files = {**mash_files(ratio, 0, "integer"),
                 **settling_files(runner.inputs["cells.spice"], VTUNE_STEPS, row, ratio, 0, mode="integer")}

        def make_deck(vtune, run_ns, band=band, ratio=ratio):
            return loop_deck(band, trim, ctrim, vtune, run_ns, step=ring_step(FREF * ratio), plates=plates)

        name = f"spe_{target:.2f}"
        jobs[name] = partial(locked_run, runner, name, make_deck, INTEGER_RUN_NS, FREF * ratio, vtunes, row,
                             vtune, files, corner.vdd, mismatch.editor(seed))

    # POWER: TRANSISTOR LOOP LOCKED AT 4.0 GHZ
    # The power row holds at tt alone, so the other corners spend their CPU on the settling runs
    if corner.name == "tt":
        inside = [(abs(float(np.interp(4.0, row, vtunes)) - 0.30), band, float(np.interp(4.0, row, vtunes)))
                  for band, row in zip(INTEGER_BANDS, table)
                  if np.interp(CONTROL_RANGE[0], vtunes, row) <= 4.0 <= np.interp(CONTROL_RANGE[1], vtunes, row)]
        if not inside:
            raise SimulationError("no band holds 4.0 GHz inside the control range")
        _, power_band, power_vtune = min(inside)
        print(f"power run: band {power_band}, vtune {power_vtune:.3f} V at 4.0 GHz")
        power_files = {**mash_files(16, 0, "integer"), "preset.spice": reference_preset(settled)}
        power = partial(power_in_lock, runner, corner, power_band, power_vtune, vtunes,
                        table[INTEGER_BANDS.index(power_band)], trim, ctrim, power_files)

        # the power run is the longest chain, so it starts first
        jobs = {"power": power, **jobs}
    else:
        print(f"transistor power run not made at {corner.name}: the power row holds at tt alone")
    runs, failures = run_side_by_side(jobs)

    if "power" in runs:
        judge_power(runs["power"], corner)

    # STATIC PHASE ERROR: SETTLING RUNS FITTED TO THIS CORNER, ONE A TARGET VTUNE
    worst, unlocked = None, []
    for target, seed, ratio, band, vtune in plan:
        name = f"spe_{target:.2f}"
        if name not in runs:
            continue
        settle, start, delay, lead_cpu = runs[name]
        settled_waves = waveforms(settle, start)
        verdict = judge_lock(settled_waves["t"], settled_waves["ref"], settled_waves["div"],
                             settled_waves["vtune"], corner.vdd)
        print(f"{name}: ratio {ratio}, band {band}, seed {seed}: {verdict.reason}, vtune {verdict.vtune_v:.3f} V, "
              f"phase error {verdict.phase_s * 1e12:.2f} ps moving {verdict.phase_drift_s * 1e12:.2f} ps a window, "
              f"CPU {settle.cpu_s:.0f} s and {lead_cpu:.0f} s of lead-in")
        if not verdict.locked:
            unlocked.append(f"{name}: {verdict.reason}")
            continue
        figure(f"spe_{round(100 * target)}_ps", verdict.phase_s * 1e12)
        if worst is None or abs(verdict.phase_s) > worst:
            worst = abs(verdict.phase_s)
    # an unsettled run gives no figure, so the row fails as unmeasured and the power row still stands
    if worst is not None and not unlocked and all(f"spe_{target:.2f}" in runs for target, *_ in plan):
        figure("spe_ps", worst * 1e12)
    else:
        print("static phase error not taken: " + "; ".join(unlocked or ["a run failed"]))
    if failures:
        raise SimulationError("; ".join(failures))


# SUPPLY RIPPLE

RIPPLE_HZ = 50e6
RIPPLE_START_NS = 60         # after the oscillator reference's start-up, which the bench checks
RIPPLE_SETTLE_PERIODS = 1
RIPPLE_FIT_PERIODS = 4
SUPPLY_TOP_HZ = 4.0e9
SUPPLY_BOTTOM_VTUNE = 0.30
CONTROL_LIMIT = 0.05e-2
SETTLE_LIMIT_V = 1e-3
SETTLE_WINDOW_S = 10e-9
SUPPLY_PINS = ("bias", "ldo", "vco", "out")
SUPPLY_COLUMNS = ["ph0", "phb0", "vreg", "vref_ldo", "vc_mid_vco"] + REFERENCE_NODES
BIAS_COLUMNS = ["vref_ldo", "vc_mid_vco", "vc_mid", "vc_hi", "icp_ua", "ivco_ua", "vreg"]


def supply_deck(band, vtune, ripple=True, pins=SUPPLY_PINS):
    """The supply deck with 20 mV of ripple on the listed vdd pins (none for a control run)."""
    fit_start = RIPPLE_START_NS + 1e9 * RIPPLE_SETTLE_PERIODS / RIPPLE_HZ
    stop = fit_start + 1e9 * RIPPLE_FIT_PERIODS / RIPPLE_HZ
    save = RIPPLE_START_NS - 1e9 * (2 * SETTLE_WINDOW_S) - 5
    text = with_params(deck("supply.sp"), band=band, vtune=f"{vtune:.4f}", ripple="20m" if ripple else "0",
                       fripple=f"{RIPPLE_HZ:g}", tripple=f"{RIPPLE_START_NS}n",
                       **{f"ripple_{pin}": int(pin in pins) for pin in SUPPLY_PINS})
    pattern = re.compile(r"^tran\s+\S+\s+\S+\s+\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("supply deck needs exactly one line tran STEP STOP START")
    return pattern.sub(f"tran 1p {stop:g}n {save:g}n", text)


SUPPLY_SWAPPED = ("xvco.", "xout.")
SUPPLY_DRIVEN = {f"{side}{stage}" for side in ("ph", "phb") for stage in range(4)} | {"clk_out", "clk_mmd"}
# The operating point alone is taken from the behavioural oscillator, so its table needs only to rise
START_TABLE_GHZ = [2.0 + 0.25 * k for k in range(len(VTUNE_STEPS))]


def subcircuits(text, names):
    """The named subcircuits of a netlist, as text."""
    kept = split_subcircuits(text, names)[1]
    found = {line.split()[1].lower() for line in kept if line.lower().startswith(".subckt")}
    if found != set(names):
        raise SimulationError(f"netlist lacks subcircuits {', '.join(sorted(set(names) - found))}")
    return "\n".join(kept) + "\n"


def behavioural_oscillator(netlist):
    """The netlist with the oscillator and output buffer of the settling form in place of the transistor ones."""
    text = (ROOT / "benches" / "behavioural" / "settling.sp").read_text()
    text = text.replace("@CONTROL@", " ".join(f"{v:.3f}" for v in VTUNE_STEPS))
    text = text.replace("@FREQUENCY@", " ".join(f"{1e9 * f:.6e}" for f in START_TABLE_GHZ))
    return without_subcircuits(netlist, {"vco", "outbuf"}) + subcircuits(text, {"vco", "outbuf"})


def run_supply(runner, name, text):
    """A supply run from the operating point or, where that does not converge, from the operating point
    of the same deck with the oscillator and output buffer behavioural, the transistor ones at 0.

    A supply ramp is no start for this deck: the bias block's 200 kohm gate filters and vref_ldo's 1.6 us
    filter then hold the bias and the regulator down for well over the run.
    """
    try:
        return runner.run(name, text)
    except SimulationError:
        if not op_failed(runner, name):
            raise
    conditions, cpu = behavioural_start(runner, name, text, {}, None, behavioural_oscillator, SUPPLY_SWAPPED,
                                        SUPPLY_DRIVEN)
    print(f"{name}: the operating point did not converge, so the run starts from the operating point with the "
          f"oscillator and output buffer behavioural, the transistor ones at 0 ({len(conditions.splitlines())} "
          f"nodes, CPU {cpu:.0f} s)")
    result = runner.run(name, with_start(text), {"start.spice": conditions})
    result.cpu_s += cpu
    return result


def top_band_vtune(runner, band=7):
    """vtune for SUPPLY_TOP_HZ in the top band from this corner's oscillator run, held inside the control range."""
    vtunes, table = vco_table(runner, [band])
    row = table[0]
    low, high = (np.interp(v, vtunes, row) for v in CONTROL_RANGE)
    vtune = float(np.clip(np.interp(SUPPLY_TOP_HZ / 1e9, row, vtunes), *CONTROL_RANGE))
    if not low <= SUPPLY_TOP_HZ / 1e9 <= high:
        print(f"band {band} spans {low:.3f} to {high:.3f} GHz over the control range, so the top-band runs "
              f"use vtune {vtune:.2f} V, the end nearest {SUPPLY_TOP_HZ / 1e9:.1f} GHz")
    return vtune


def supply_fit(result, vdd):
    """Settling check of the oscillator's reference, then the fitted FM tone of the ring and the vreg tone."""
    t, waves = named_waves(result, "supply.txt", SUPPLY_COLUMNS)
    ripple_start = RIPPLE_START_NS * 1e-9

    # The reference must have settled before the ripple starts
    for node in REFERENCE_NODES:
        still, change = settled(t, waves[node], ripple_start, SETTLE_WINDOW_S, SETTLE_LIMIT_V)
        if not still:
            raise SimulationError(f"{result.name}: reference node {node} moved {1e3 * change:.2f} mV between "
                                  f"the two 10 ns windows before the ripple, so it has not settled")

    start = ripple_start + RIPPLE_SETTLE_PERIODS / RIPPLE_HZ
    window = t >= start
    differential = waves["ph0"] - waves["phb0"]
    swing = np.ptp(differential[window])
    if swing < 0.3:
        raise SimulationError(f"{result.name}: ph0 - phb0 swings {1e3 * swing:.0f} mV peak to peak, so the ring "
                              "is latched or not oscillating")
    try:
        fm = fm_deviation(t, differential, 0.0, RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
        vreg = ripple_tone(t, waves["vreg"], RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None
    return fm, vreg


def bias_ripple(result):
    data = result.table("bias_ripple.txt")
    if data.shape[1] != 2 * len(BIAS_COLUMNS):
        raise SimulationError(f"{result.name}: bias_ripple.txt has {data.shape[1]} columns, "
                              f"expected {2 * len(BIAS_COLUMNS)}")
    start = 40e-9
    try:
        return {name: ripple_tone(data[:, 0], data[:, 2 * k + 1], RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
                for k, name in enumerate(BIAS_COLUMNS)}
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None


def supply_runs(runner, cases, bias=False):
    """Runs each case (name, band, vtune or None for the top band at 4.0 GHz, ripple, pins) side by side.

    The top band's oscillator run takes one of the runner's slots alongside the fixed cases, and its own
    runner has one slot, so no more than runner.jobs simulations run at once.
    """
    from concurrent.futures import ThreadPoolExecutor

    waiting = [case for case in cases if case[2] is None]
    table_runner = Runner(runner.corner, jobs=1)
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        table = pool.submit(top_band_vtune, table_runner, waiting[0][1]) if waiting else None
        fixed = [(case, pool.submit(run_supply, runner, case[0], supply_deck(*case[1:])))
                 for case in cases if case[2] is not None]
        extra = pool.submit(runner.run, "bias_ripple", deck("bias_ripple.sp")) if bias else None
        tuned = []
        try:
            if table is not None:
                vtune = table.result()
                tuned = [((name, band, vtune, ripple, pins),
                          pool.submit(run_supply, runner, name, supply_deck(band, vtune, ripple, pins)))
                         for name, band, _, ripple, pins in waiting]
            results = [(case, future.result()) for case, future in fixed + tuned]
            return results, (extra.result() if extra else None)
        finally:
            runner.cpu_s += table_runner.cpu_s


def bench_supply(corner):
    runner = Runner(corner, jobs=3)
    # one control run serves both bands, since the fit's floor does not depend on the band
    cases = [("ripple_b7", 7, None, True, SUPPLY_PINS), ("control_b7", 7, None, False, SUPPLY_PINS),
             ("ripple_b0", 0, SUPPLY_BOTTOM_VTUNE, True, SUPPLY_PINS)]
    results, bias = supply_runs(runner, cases, bias=True)

    for name, tone in bias_ripple(bias).items():
        unit, scale = ("ua", 1) if name.endswith("_ua") else ("mv", 1e3)
        figure(f"bias_{name.removesuffix('_ua')}_ripple_{unit}", scale * tone.amplitude)

    worst, control = 0.0, 0.0
    for (name, band, vtune, ripple, _), result in results:
        fm, vreg = supply_fit(result, corner.vdd)
        print(f"{name}: band {band}, vtune {vtune:.3f} V, {fm.mean / 1e9:.4f} GHz, peak deviation "
              f"{100 * fm.peak:.4f}%, at 50 MHz {100 * fm.amplitude:.4f}% ({'rising' if fm.in_phase > 0 else 'falling'}"
              f" with vdd), vreg tone {1e3 * vreg.amplitude:.3f} mV")
        if ripple:
            worst = max(worst, 100 * fm.peak)
        else:
            control = max(control, 100 * fm.peak)
    figure("control_pct", control)
    if control >= 100 * CONTROL_LIMIT:
        raise SimulationError(f"a control run without ripple reads {control:.4f}%, at or above "
                              f"{100 * CONTROL_LIMIT:.2f}%, so the fit cannot resolve the ripple's tone")
    figure("fdev_pct", worst)


BENCHES = {"model": bench_model, "loop": bench_loop, "integer": bench_integer, "supply": bench_supply}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pumice.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    corner = Corner()
    started = time.monotonic()
    status = 1
    try:
        BENCHES[name](corner)
        status = 0
    except (SimulationError, ValueError) as error:
        print(f"bench {name} failed at {corner.name}: {error}", file=sys.stderr)
    finally:
        # ngspice runs are children of this process, so their CPU time is counted once they are reaped
        figure(f"{name}_cpu_s", cpu_seconds(), 6)
        figure(f"{name}_wall_s", time.monotonic() - started, 6)
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
