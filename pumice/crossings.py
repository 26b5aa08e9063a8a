import argparse
import datetime
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.calibration import trimmed_rc
from pumice import filter_bench
from pumice.datasheet import head_commit, write_section
from pumice.blocks import loop_filters
from pumice.decks import deck, figure, with_finish, with_params
from pumice.filter_bench import FilterNetlistError
from pumice.filter_code import rc_timer
from pumice.lead_in import ring_period
from pumice.measure import edges
from pumice.operating_point import OP_FAILURES, ShuntedRunner
from pumice.oscillator import START_SWING_V, reference_move_mv, reference_record, settle_time
from pumice.spice import FINISHED, ROOT, Corner, Runner, SimulationError

CELLS = ("bias", "ldo", "vco", "outbuf", "mmd", "pfd", "cp", "loop_filter")
SECTION = "crossings"
FOLDER = ROOT / "build" / "crossings"


@dataclass(frozen=True)
class Crossing:
    name: str
    base: str                         # the sign-off corner whose models it takes, and the nearer one
    title: str                        # column heading
    changes: dict = field(default_factory=dict)

    def corner(self, folder):
        if not self.changes:
            return Corner.from_limits(self.base, folder)
        return Corner.from_limits(self.base, folder, label=self.name, **self.changes)


CROSSINGS = (
    Crossing("ss_cold", "ss", "ss, 0.665 V, −40 °C, R and C 1.2", {"temp": -40}),
    Crossing("ff_hot_low", "ff", "ff, 0.665 V, 110 °C, R and C 0.8", {"vdd": 0.665, "temp": 110}),
    Crossing("ff_hot_high", "ff", "ff, 0.735 V, 110 °C, R and C 0.8", {"temp": 110}),
    Crossing("tt_r12_c08", "tt", "tt, R 1.2, C 0.8", {"rspread": 1.2, "cspread": 0.8}),
    Crossing("tt_r08_c12", "tt", "tt, R 0.8, C 1.2", {"rspread": 0.8, "cspread": 1.2}),
)
SIGNOFF_CORNERS = tuple(Crossing(name, name, f"{name} (sign-off)") for name in ("ss", "ff", "tt"))
# Blocks run again at the sign-off corners for comparison; the oscillator, output buffer and divider
# runs take 400 CPU s a corner, and the datasheet's block table already gives them there
COMPARED = ("bias", "loop_filter", "ldo", "pfd", "cp")


# RUN OUTCOMES

@dataclass
class Outcome:
    corner: str
    block: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    cpu_s: float = 0.0
    wall_s: float = 0.0


def log_cause(text):
    """A short cause from an ngspice log that the runner refused, or None where the log names none."""
    node = re.search(r'trouble with node "([^"]+)"', text)
    at_node = f" (node {node.group(1)})" if node else ""
    if any(marker in text for marker in OP_FAILURES):
        return "no operating point" + at_node
    if "Timestep too small" in text:
        found = re.search(r"Timestep too small;\s*time\s*=\s*([-+.\deE]+)", text)
        return "time step too small" + (f" at {1e9 * float(found.group(1)):.3g} ns" if found else "") + at_node
    for line in text.splitlines():
        if line.startswith(("Error", "ERROR")) or "error on line" in line or "no such vector" in line:
            return line.strip()
    if FINISHED not in text:
        return "the run stopped before its last line"
    return None


def failure_cause(error, runner=None):
    """One line for the table: the cause in the run's log where the runner refused it, else the message."""
    message = str(error).splitlines()[0] if str(error) else type(error).__name__
    found = re.match(r"^(\w+): ngspice failed", message)
    if found and runner is not None:
        log = runner.base / found.group(1) / "run.log"
        if log.exists():
            cause = log_cause(log.read_text(errors="replace"))
            if cause:
                return f"{found.group(1)}: {cause}"
    return message


def take(values, key, run):
    """A finite value the run printed; a missing or garbled one fails."""
    if key not in values:
        raise SimulationError(f"{run}: the log has no value {key}")
    value = values[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{run}: {key} is {value!r}, not a finite number")
    return float(value)


# BIAS AND LOOP FILTER

TAPS = ("vref_ldo", "vc_lo", "vc_mid", "vc_hi")
BIAS_CURRENTS = ("ib_cp", "ib_ldo", "ib_vco")


def bias_figures(values):
    found = {f"{tap}_mv": take(values, f"{tap}_mv", "bias_taps") for tap in TAPS}
    found.update({f"{name}_ua": take(values, f"{name}_ua", "bias_taps") for name in BIAS_CURRENTS})
    return found


def bias_block(runner, found):
    found.update(bias_figures(runner.run("bias_taps", with_finish(deck("bias_taps.sp"))).values))
    timer = rc_timer(runner)
    corner = runner.corner
    after = trimmed_rc(corner.rspread, corner.cspread, timer.code)
    print(f"{corner.name} bias: RC timer {timer.rc_cycles:.2f} reference cycles, counted {timer.count}, "
          f"ctrim {timer.code}, filter R C after trim {after:.3f} of nominal", flush=True)
    found.update(rc_ns=4 * timer.rc_cycles, rc_count=timer.count, ctrim=timer.code, rc_after=after)


def open_chain_range(elements):
    """Least and greatest resistance of the open switch chains at one code (ohm), or None if all are closed."""
    opened = [part.resistance for part in elements.slices if not part.closed]
    if any(value is None for value in opened):
        raise FilterNetlistError(f"ctrim {elements.code}: an open chain has no resistance yet")
    return (min(opened), max(opened)) if opened else None


def filter_block(runner, found, code):
    runs = filter_bench.run_filter(runner, [code])
    _, match = loop_filters(runs)
    found.update(ctrim=code, match_pct=match[code])
    chains = open_chain_range(runs.elements[code])
    if chains is not None:
        found.update(open_min_gohm=1e-9 * chains[0], open_max_gohm=1e-9 * chains[1])


# REGULATOR

LDO_LOADS = ("0m1", "1m", "3m", "6m")


def ldo_figures(load, ac):
    found = {f"vreg_v_{name}": take(load, f"vreg_v_{name}", "ldo_load") for name in LDO_LOADS}
    found["vreg_err_pct"] = take(load, "vreg_err_pct", "ldo_load")
    for key in ("pm_deg_0m1", "pm_deg_6m", "psrr50_db", "ugf_mhz_0m1", "ugf_mhz_6m"):
        found[key] = take(ac, key, "ldo_ac")
    return found


def ldo_block(runner, found):
    load = runner.run("ldo_load", with_finish(deck("ldo_load.sp")))
    ac = runner.run("ldo_ac", with_finish(deck("ldo_ac.sp")))
    found.update(ldo_figures(load.values, ac.values))


# OSCILLATOR

RING_RUNS = ((0, 0.15), (7, 0.45))    # band and vtune: the range's two ends
RING_WINDOW_S = (50e-9, 60e-9)        # the later of the deck's two reference windows
RING_FILE = "ring.txt"
MIN_RING_CYCLES = 8


def with_ring_record(text):
    """The start-up deck with ph0 - phb0 written out beside the reference nodes."""
    finish = "echo pumice run finished\n"
    if text.count(finish) != 1:
        raise SimulationError("start-up deck needs exactly one finish line")
    return text.replace(finish, f"wrdata {RING_FILE} v(dif)\n{finish}")


def ring_frequency(t, difference, window=RING_WINDOW_S, swing=START_SWING_V, cycles=MIN_RING_CYCLES):
    """Ring frequency from the rising zero crossings of ph0 - phb0 in the window, a least-squares period.

    A latched ring gives crossings of rounding noise, so its swing in the window is checked first.
    """
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if t.ndim != 1 or t.shape != difference.shape or t.size < 3:
        raise SimulationError("the ring record needs one value of ph0 - phb0 a time point")
    if not np.all(np.isfinite(difference)) or np.any(np.diff(t) <= 0):
        raise SimulationError("the ring record has a non-finite value or a time axis that does not rise")
    if t[0] > window[0] or t[-1] < window[1]:
        raise SimulationError(f"the ring record ({1e9 * t[0]:.3g} to {1e9 * t[-1]:.3g} ns) does not hold the "
                              f"window {1e9 * window[0]:.3g} to {1e9 * window[1]:.3g} ns")
    inside = (t >= window[0]) & (t <= window[1])
    peak = float(np.ptp(difference[inside]))
    if peak < swing:
        raise SimulationError(f"ph0 - phb0 swings {1e3 * peak:.0f} mV, so the ring is latched or stopped")
    crossings = edges(t[inside], difference[inside], 0.0)
    if len(crossings) < cycles + 1:
        raise SimulationError(f"{len(crossings)} ring edges in the window, at least {cycles + 1} needed")
    return 1 / ring_period(crossings)


def start_figures(values):
    """Swing at 16-20 and 56-60 ns, the hold's release and the reference's move, from the start-up deck."""
    start = take(values, "start_max", "vco_start") - take(values, "start_min", "vco_start")
    late = take(values, "swing_max", "vco_start") - take(values, "swing_min", "vco_start")
    if "t_release" not in values:
        raise SimulationError("the start-up hold was never released")
    return {"start_mv": 1e3 * start, "late_mv": 1e3 * late, "release_ns": 1e9 * take(values, "t_release", "vco_start"),
            "reference_move_mv": reference_move_mv(values)}


def ring_run(runner, band, vtune):
    name = f"vco_start_b{band}"
    result = runner.run(name, with_ring_record(with_params(deck("vco_start.sp"), band=band, vtune=f"{vtune:.2f}")))
    found = start_figures(result.values)
    if found["start_mv"] < 1e3 * START_SWING_V:
        raise SimulationError(f"{name}: latched, ph0 - phb0 {found['start_mv']:.0f} mV at 16-20 ns")
    if found["reference_move_mv"] >= 1.0:
        raise SimulationError(f"{name}: reference moved {found['reference_move_mv']:.2f} mV over 40-60 ns, "
                              "not settled")
    settle = settle_time(*reference_record(result))
    if settle is None:
        raise SimulationError(f"{name}: reference never settled")
    data = result.table(RING_FILE)
    if data.shape[1] != 2:
        raise SimulationError(f"{name}: {RING_FILE} has {data.shape[1]} columns, expected 2")
    try:
        found["ghz"] = 1e-9 * ring_frequency(data[:, 0], data[:, 1])
    except (SimulationError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from None
    found["settle_ns"] = 1e9 * settle
    return {f"b{band}_{key}": value for key, value in found.items()}


def vco_block(runner, found):
    problems = []
    for band, vtune in RING_RUNS:
        try:
            found.update(ring_run(runner, band, vtune))
        except (SimulationError, ValueError) as error:
            problems.append(failure_cause(error, runner))
    if problems:
        raise SimulationError("; ".join(problems))


# OUTPUT BUFFER, DIVIDER, PFD, PUMP

OUTBUF_KEYS = ("f_ghz", "duty_pct", "duty_mmd_pct", "rise_ps", "fall_ps", "i_vdd_ua", "gated_pulses",
               "runt_pulses", "narrow_pulses", "pulse_min_pct")


def outbuf_block(runner, found):
    result = runner.run("outbuf_duty", with_finish(deck("outbuf_duty.sp")))
    found.update({key: take(result.values, key, "outbuf_duty") for key in OUTBUF_KEYS})


MODULUS = 16
SKIPPED_EDGES = 2                 # div_clk edges of the supply ramp and the divider's first division
MIN_DIVISIONS = 4


def divider_sweep(t, divided, phase, frequency, vdd, modulus=MODULUS, skip=SKIPPED_EDGES):
    """Each division's count of input cycles over the chirp, from the input phase at the div_clk edges.

    Returns the input frequency at the end of the last division before the first miscount (GHz), whether a
    miscount came, and the number of divisions checked. A divider that stops toggling counts as a miscount
    at its last edge.
    """
    t, divided, phase, frequency = (np.asarray(column, dtype=float) for column in (t, divided, phase, frequency))
    if not t.ndim == 1 or any(column.shape != t.shape for column in (divided, phase, frequency)):
        raise SimulationError("the divider record needs div_clk, ph and fr at every time point")
    try:
        rising = edges(t, divided, vdd / 2)[skip:]
    except ValueError as error:
        raise SimulationError(f"div_clk: {error}") from None
    if len(rising) < MIN_DIVISIONS + 1:
        raise SimulationError(f"{len(rising)} div_clk edges after the first {skip}, at least "
                              f"{MIN_DIVISIONS + 1} needed")
    counts = np.diff(np.interp(rising, t, phase))
    at_edges = np.interp(rising, t, frequency)
    wrong = np.abs(counts - modulus) > 0.5
    if wrong[0]:
        raise SimulationError(f"the first division checked, ending at {at_edges[1]:.2f} GHz, counted "
                              f"{counts[0]:.1f} input cycles")
    if wrong.any():
        return float(at_edges[int(np.argmax(wrong))]), True, len(counts)
    # a divider that stopped leaves more than two divisions of input after its last edge
    stopped = phase[-1] - np.interp(rising[-1], t, phase) > 2 * modulus
    return float(at_edges[-1]), bool(stopped), len(counts)


def mmd_block(runner, found):
    result = runner.run("mmd_fmax", deck("mmd_fmax.sp"))
    data = result.table("mmd_fmax.txt")
    if data.shape[1] != 6:
        raise SimulationError(f"mmd_fmax: mmd_fmax.txt has {data.shape[1]} columns, expected 6")
    fmax, failed, divisions = divider_sweep(data[:, 0], data[:, 1], data[:, 3], data[:, 5], runner.corner.vdd)
    found.update(fmax_ghz=fmax, sweep_failed=failed, divisions=divisions)


PFD_KEYS = ("reset_ps", "up_delay_ps", "updn_mismatch_ps", "net_width_error_ps")
PUMP_KEYS = ("iup_ua", "idn_ua", "up_delay_ps", "up_rise_ps", "dn_delay_ps", "dn_rise_ps", "dum_offset_mv")


def pfd_block(runner, found):
    result = runner.run("pfd_delay", deck("pfd_delay.sp"))
    found.update({key: take(result.values, key, "pfd_delay") for key in PFD_KEYS})


def cp_block(runner, found):
    result = runner.run("cp_pulse", deck("cp_pulse.sp"))
    found.update({key: take(result.values, key, "cp_pulse") for key in PUMP_KEYS})


BLOCKS = {"vco": vco_block, "mmd": mmd_block, "outbuf": outbuf_block, "pfd": pfd_block, "cp": cp_block,
          "ldo": ldo_block, "bias": bias_block}


# SCHEDULE

def timed(corner, block, work, runner):
    """Runs work(runner, figures) and keeps what it found, its failure and its CPU and wall time."""
    outcome = Outcome(corner.name, block)
    started = time.monotonic()
    try:
        work(runner, outcome.figures)
    except (SimulationError, ValueError) as error:
        outcome.failures.append(failure_cause(error, runner))
    outcome.cpu_s = runner.cpu_s
    outcome.wall_s = time.monotonic() - started
    state = "failed: " + "; ".join(outcome.failures) if outcome.failures else "done"
    print(f"{corner.name} {block}: {state}; CPU {outcome.cpu_s:.1f} s, wall {outcome.wall_s:.1f} s", flush=True)
    return outcome


def bias_and_filter(corner, blocks):
    """The bias block, then the loop filter at the code its RC timer gives, each timed on its own."""
    outcomes = []
    if "bias" in blocks or "loop_filter" in blocks:
        outcomes.append(timed(corner, "bias", bias_block, Runner(corner, jobs=1)))
    if "loop_filter" in blocks:
        code = outcomes[0].figures.get("ctrim")
        if code is None:
            reason = "; ".join(outcomes[0].failures) or "no code"
            outcomes.append(Outcome(corner.name, "loop_filter", failures=[f"not run, the RC timer gave no code "
                                                                          f"({reason})"]))
            print(f"{corner.name} loop_filter: not run, the RC timer gave no code; CPU 0.0 s, wall 0.0 s")
        else:
            outcomes.append(timed(corner, "loop_filter", lambda runner, found: filter_block(runner, found, code),
                                  Runner(corner, jobs=1)))
    if "bias" not in blocks:
        outcomes = outcomes[1:]
    return outcomes


def prepare(crossing):
    corner = crossing.corner(FOLDER / crossing.name)
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [path.name for path in netlists if not path.exists()]
    if missing:
        raise SimulationError(f"netlists missing ({', '.join(missing)}): run make netlists")
    corner.netlist.write_text("".join(path.read_text() for path in netlists))
    return corner


SHUNTED = ("vco", "outbuf")


def runner_for(block, corner):
    """The oscillator's and output buffer's decks run again with a shunt where they find no operating point."""
    return ShuntedRunner(corner, jobs=1) if block in SHUNTED else Runner(corner, jobs=1)


# Longest runs first, so the two slots stay busy to the end
ORDER = ("vco", "mmd", "outbuf", "pfd", "bias", "cp", "ldo")


def run_all(plan, jobs):
    """Each crossing's blocks, from (Crossing, blocks) pairs, through a pool of `jobs` runs; every runner
    runs one deck at a time, so no more than `jobs` simulations run at once."""
    corners = [(prepare(crossing), blocks) for crossing, blocks in plan]
    futures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for block in ORDER:
            for corner, blocks in corners:
                if block == "bias" and ("bias" in blocks or "loop_filter" in blocks):
                    futures.append(pool.submit(bias_and_filter, corner, blocks))
                elif block in blocks and block != "bias":
                    futures.append(pool.submit(lambda corner=corner, block=block: [
                        timed(corner, block, BLOCKS[block], runner_for(block, corner))]))
    return [outcome for future in futures for outcome in future.result()]


# TABLE

def both(first, second, digits=1):
    return f"{first:.{digits}f} / {second:.{digits}f}"


ROWS = (
    ("bias", "vref_ldo / vc_lo / vc_mid / vc_hi (mV)",
     lambda f: " / ".join(f"{f[f'{tap}_mv']:.1f}" for tap in TAPS)),
    ("bias", "ib_cp / ib_ldo / ib_vco into diode loads (µA)",
     lambda f: " / ".join(f"{f[f'{name}_ua']:.2f}" for name in BIAS_CURRENTS)),
    ("bias", "replica RC timer (ns) and the cycles the logic counts",
     lambda f: f"{f['rc_ns']:.1f}, {f['rc_count']}"),
    ("bias", "ctrim from the count, and the filter's R C after trim (share of nominal)",
     lambda f: f"{f['ctrim']}, {f['rc_after']:.3f}"),
    ("ldo", "vreg at 0.1 / 6 mA (V)", lambda f: both(f["vreg_v_0m1"], f["vreg_v_6m"], 4)),
    ("ldo", "largest vreg error over 0.1 to 6 mA (%)", lambda f: f"{f['vreg_err_pct']:.2f}"),
    ("ldo", "phase margin at 0.1 / 6 mA (deg), 20 mV below vdd", lambda f: both(f["pm_deg_0m1"], f["pm_deg_6m"])),
    ("ldo", "supply rejection at 50 MHz, worse load (dB), 20 mV below vdd", lambda f: f"{f['psrr50_db']:.1f}"),
    ("vco", "band 0 at vtune 0.15 V, band 7 at 0.45 V (GHz)", lambda f: f"{f['b0_ghz']:.3f}, {f['b7_ghz']:.3f}"),
    ("vco", "ph0 − phb0 at 16 to 20 ns from a bias ramp, band 0 / band 7 (mV)",
     lambda f: both(f["b0_start_mv"], f["b7_start_mv"], 0)),
    ("vco", "start-up hold released, band 0 / band 7 (ns)", lambda f: both(f["b0_release_ns"], f["b7_release_ns"], 2)),
    ("vco", "reference settled, later of the two runs (ns)",
     lambda f: f"{max(f['b0_settle_ns'], f['b7_settle_ns']):.1f}"),
    ("outbuf", "clk_out frequency (GHz) and duty (%), band 7 at vtune 0.40 V",
     lambda f: f"{f['f_ghz']:.2f}, {f['duty_pct']:.1f}"),
    ("outbuf", "clk_out rise / fall 20-80% at 30 fF (ps)", lambda f: both(f["rise_ps"], f["fall_ps"])),
    ("outbuf", "runt / narrow pulses of the enable toggles", lambda f: f"{f['runt_pulses']:.0f} / "
     f"{f['narrow_pulses']:.0f} of {f['gated_pulses']:.0f}"),
    ("mmd", "highest input frequency at modulus 16 (GHz)",
     lambda f: f"{f['fmax_ghz']:.2f}" if f["sweep_failed"] else f"≥ {f['fmax_ghz']:.2f} (end of the sweep)"),
    ("pfd", "reset pulse at zero phase error (ps)", lambda f: f"{f['reset_ps']:.1f}"),
    ("pfd", "UP against DN delay (ps)", lambda f: f"{f['updn_mismatch_ps']:.2f}"),
    ("cp", "I_up / I_dn at vctrl 0.30 V, code 8 (µA)", lambda f: both(f["iup_ua"], -f["idn_ua"], 2)),
    ("cp", "UP switching delay, UP current edge 10-90% (ps)", lambda f: f"{f['up_delay_ps']:.1f}, {f['up_rise_ps']:.1f}"),
    ("loop_filter", "ctrim from the RC timer, and the model's transimpedance against the AC run, worst of 0.2, "
     "10 and 50 MHz (%)", lambda f: f"{f['ctrim']}, {f['match_pct']:.3f}"),
)


def cell(outcome, render, told=False):
    """A figure, or why there is none; told gives a short form once the block's cause is in the column."""
    if outcome is None:
        return "not run"
    try:
        return render(outcome.figures)
    except KeyError:
        pass
    if told:
        return "fails, as above"
    text = "; ".join(outcome.failures) or "no figure"
    return "fails: " + text.replace("|", "/")


def table(outcomes, columns):
    """Markdown table: a row a block figure, a column a crossing (Crossing), and the runs' CPU a row."""
    found = {(outcome.corner, outcome.block): outcome for outcome in outcomes}
    lines = ["| Block | Figure | " + " | ".join(column.title for column in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    told = set()
    for block, label, render in ROWS:
        cells = []
        for column in columns:
            text = cell(found.get((column.name, block)), render, (column.name, block) in told)
            if text.startswith("fails: "):
                told.add((column.name, block))
            cells.append(text)
        lines.append(f"| {block} | {label} | " + " | ".join(cells) + " |")
    cpu = [sum(outcome.cpu_s for outcome in outcomes if outcome.corner == column.name) for column in columns]
    lines.append("| all | CPU of the block runs (s) | " + " | ".join(f"{value:.0f}" for value in cpu) + " |")
    return "\n".join(lines)


def write_table(path, body):
    write_section(path, SECTION, body)


def provenance(commit, date, cpu_s, wall_s):
    return (f"Generated by `make crossings` (python3 -m pumice.crossings) at commit {commit} on {date}, "
            f"{cpu_s:.0f} CPU s of ngspice runs in {wall_s:.0f} s of wall time.")


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.crossings")
    parser.add_argument("--crossings", default=",".join(c.name for c in CROSSINGS))
    parser.add_argument("--blocks", default=",".join(CELLS))
    parser.add_argument("--compare", action="store_true", help="the same runs at the nearer sign-off corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write", type=Path, help="datasheet whose crossings section the table replaces")
    arguments = parser.parse_args(argv[1:])
    known = {crossing.name: crossing for crossing in CROSSINGS + SIGNOFF_CORNERS}
    chosen = arguments.crossings.split(",")
    blocks = arguments.blocks.split(",")
    unknown = [name for name in chosen if name not in known] + [name for name in blocks if name not in CELLS]
    if unknown:
        parser.error(f"unknown {', '.join(unknown)}")
    plan = [(known[name], blocks) for name in chosen]
    if arguments.compare:
        nearer = dict.fromkeys(known[name].base for name in chosen if known[name].changes)
        plan += [(known[name], [block for block in blocks if block in COMPARED]) for name in nearer
                 if name not in chosen]
    if arguments.write and (chosen != [crossing.name for crossing in CROSSINGS] or set(blocks) != set(CELLS)):
        parser.error("the datasheet's table needs every block at every crossing")

    started = time.monotonic()
    commit = head_commit()
    try:
        outcomes = run_all(plan, arguments.jobs)
    except SimulationError as error:
        print(f"crossings not run: {error}", file=sys.stderr)
        return 1
    cpu = sum(outcome.cpu_s for outcome in outcomes)
    wall = time.monotonic() - started
    figure("crossings_cpu_s", cpu, 6)
    figure("crossings_wall_s", wall, 6)
    columns = [crossing for crossing, _ in plan]
    body = provenance(commit, datetime.date.today().isoformat(), cpu, wall) + "\n\n" + table(outcomes, columns)
    print(body)
    if arguments.write:
        write_table(arguments.write, body)
        print(f"table written to {arguments.write}")
    failed = [outcome for outcome in outcomes if outcome.failures]
    for outcome in failed:
        print(f"{outcome.corner} {outcome.block} fails: {'; '.join(outcome.failures)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
