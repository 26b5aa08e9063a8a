import argparse
import datetime
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from statistics import fmean, stdev

import numpy as np

from pumice import mismatch
from pumice.datasheet import DATASHEET, head_commit, write_section
from pumice.decks import deck, with_finish, with_params
from pumice.measure import edges, worst
from pumice.spice import ROOT, Corner, Runner, SimulationError

CORNERS = ("tt", "ss", "ff")
SEEDS = tuple(range(1, 9))
FOLDER = ROOT / "build" / "mismatch"
SECTION = "mismatch"
COMMAND = "python3 -m pumice.mismatch_tables"
CHECK_SCRIPT = ROOT / "benches" / "mmd_counts.py"

# The divider deck stops after 400 of its 560 clock periods, so 24 runs cost about 6500 CPU s. The divider
# comes out of its supply ramp in a state that differs by seed, so its divisions fall at any phase of the
# word's grid. A word is registered at a div_clk rising edge, at most one division after its change; the
# next modout edge loads it, and it sets the count of the division after the one that edge starts. The last
# required change, 31 to 4 (word changed at 284 periods), is therefore counted in a division that closes by
# 284 + 31 + 31 + 31 + 4 = 381 periods at the latest (at tt seed 7 of a 360-period run it closed at 367).
STOP_PERIODS = 400
MINUS = "\u2212"


def _check_module():
    spec = importlib.util.spec_from_file_location("mmd_counts", CHECK_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


REQUIRED = _check_module().REQUIRED
CROSSINGS = REQUIRED                       # each is counted before STOP_PERIODS


# FLAT NETLISTS

GLOBAL_NODES = {"0", "gnd"}
NODE_COUNTS = {"n": 4, "c": 2, "r": 2}


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subcircuits(text):
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current[0]}")
            if any("=" in word for word in words[2:]):
                raise ValueError(f"subcircuit {words[1]} takes parameters, which the flattening does not carry")
            current = (words[1].lower(), [word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is None:
            raise ValueError(f"line outside any subcircuit: {line.strip()}")
        else:
            current[2].append(line.strip())
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def _expand(cells, name, nets, path, out, inner, depth=0):
    if depth > 20:
        raise ValueError(f"subcircuit {name} nests too deep")
    ports, body = cells[name]
    if len(nets) != len(ports):
        raise ValueError(f"subcircuit {name} has {len(ports)} ports, its instance {len(nets)}")
    mapping = dict(zip(ports, nets))

    def node(word):
        word = word.lower()
        if word in GLOBAL_NODES:
            return word
        if word in mapping:
            return mapping[word]
        if not path:
            return word
        flat = f"{path}_{word}"
        if inner.setdefault(flat, (path, word)) != (path, word):
            raise ValueError(f"flattening gave two inner nodes the name {flat}")
        return flat

    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        label = f"{words[0]}_{path}" if path else words[0]
        if kind == "x":
            if any("=" in word for word in words[1:]):
                raise ValueError(f"instance {words[0]} passes parameters, which the flattening does not carry")
            child = words[-1].lower()
            if child not in cells:
                raise ValueError(f"instance {words[0]} of unknown subcircuit {words[-1]}")
            child_path = f"{path}_{words[0]}" if path else words[0]
            _expand(cells, child, [node(word) for word in words[1:-1]], child_path.lower(), out, inner,
                    depth + 1)
        elif kind in NODE_COUNTS:
            count = NODE_COUNTS[kind]
            if len(words) < count + 2:
                raise ValueError(f"element line too short: {line}")
            out.append(" ".join([label, *(node(word) for word in words[1:count + 1]), *words[count + 1:]]))
        else:
            raise ValueError(f"element {words[0]} is of a kind the flattening does not know")


def _subcircuit_lines(cells, name):
    ports, body = cells[name]
    yield ports
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        yield words[1:-1] if kind == "x" else words[1:NODE_COUNTS.get(kind, 0) + 1]


def flatten(text, top):
    """The subcircuit `top` with every instance below it expanded, so that each FinFET has a line of its own.

    pumice/mismatch.py draws one offset a netlist line, so a cell used several times would carry the same
    offsets in every instance. Element names take the instance path as a suffix and inner nodes as a prefix.
    """
    cells = _subcircuits(text)
    top = top.lower()
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    lines, inner = [], {}
    _expand(cells, top, cells[top][0], "", lines, inner)
    names = [line.split()[0].lower() for line in lines]
    if len(set(names)) != len(names):
        raise ValueError(f"flattening {top} gave two elements of one name")
    outer = {word.lower() for line in _subcircuit_lines(cells, top) for word in line}
    clash = sorted(outer.intersection(inner))
    if clash:
        raise ValueError(f"flattening {top} gave inner nodes named as its own: {', '.join(clash)}")
    return f".subckt {top} {' '.join(cells[top][0])}\n" + "\n".join(lines) + "\n.ends\n"


# DECKS

def divider_deck(stop_periods=STOP_PERIODS):
    """benches/mmd_counts.sp with the corner and cells included, its finish line and an earlier stop."""
    title, rest = deck("mmd_counts.sp").split("\n", 1)
    text = f"{title}\n.include corner.spice\n.include cells.spice\n{rest}"
    return with_finish(with_params(text, tstop=f"{{{stop_periods}*tck}}"))


# READING THE RUNS

@dataclass
class PfdFigures:
    updn_ps: float                # UP against DN delay, (UP rise - ref) - (DN rise - div)
    reset_ps: float


@dataclass
class DividerCount:
    checked: int
    errors: int
    changes: tuple                # word changes checked, (from, to)
    wrong: list                   # (time in ns, modulus, count, p0 to p4 in V at the loading edge) a miscount


def pfd_figures(values):
    """UP against DN delay and reset pulse from the values that benches/pfd_delay.sp prints."""
    figures = {}
    for key in ("updn_mismatch_ps", "reset_ps"):
        if key not in values:
            raise SimulationError(f"the PFD run printed no {key}")
        if not math.isfinite(values[key]):
            raise SimulationError(f"the PFD run printed {key} = {values[key]}")
        figures[key] = values[key]
    if figures["reset_ps"] <= 0:
        raise SimulationError(f"the PFD run printed a reset pulse of {figures['reset_ps']} ps, so UP and DN "
                              "never overlapped")
    return PfdFigures(figures["updn_mismatch_ps"], figures["reset_ps"])


CYCLE_LINE = re.compile(r"^\s*(-?\d+\.\d+) ns\s+modulus\s+(\d+)\s+count\s+(\d+)\s+(ok|WRONG)\s*$")
SUMMARY_LINE = re.compile(r"^(cycles_checked|count_errors|changes_missing) = (\d+)\s*$")
CHANGES_LINE = re.compile(r"^word changes checked: ?(.*)$")
CHANGE = re.compile(r"^(\d+)->(\d+)$")


def divider_count(text, status):
    """Cycles checked, errors and word changes from what benches/mmd_counts.py printed, and its exit status.

    Its status is 1 for a missed required change as well, which an early stop leaves out on purpose, so the
    printed lines are read and must agree with each other and with the status.
    """
    cycles, summary, changes = [], {}, None
    for line in text.splitlines():
        if match := CYCLE_LINE.match(line):
            cycles.append((float(match.group(1)), int(match.group(2)), int(match.group(3)), match.group(4)))
        elif match := SUMMARY_LINE.match(line):
            if match.group(1) in summary:
                raise SimulationError(f"the count check printed {match.group(1)} twice")
            summary[match.group(1)] = int(match.group(2))
        elif match := CHANGES_LINE.match(line):
            if changes is not None:
                raise SimulationError("the count check printed its word changes twice")
            changes = []
            for word in filter(None, (part.strip() for part in match.group(1).split(","))):
                change = CHANGE.match(word)
                if not change:
                    raise SimulationError(f"the count check printed an unreadable word change {word!r}")
                changes.append((int(change.group(1)), int(change.group(2))))
    missing = [key for key in ("cycles_checked", "count_errors", "changes_missing") if key not in summary]
    if missing or changes is None:
        raise SimulationError("the count check printed no " + ", ".join(missing or ["word changes"]))
    wrong = [(when, modulus, count, None) for when, modulus, count, verdict in cycles if verdict == "WRONG"]
    if summary["cycles_checked"] != len(cycles) or summary["count_errors"] != len(wrong):
        raise SimulationError(f"the count check listed {len(cycles)} cycles and {len(wrong)} wrong, against "
                              f"{summary['cycles_checked']} and {summary['count_errors']} in its summary")
    if any(modulus != count and verdict == "ok" for _, modulus, count, verdict in cycles):
        raise SimulationError("the count check passed a cycle whose count differs from its modulus")
    if summary["cycles_checked"] == 0:
        raise SimulationError("the count check found no division cycle")
    failed = summary["count_errors"] > 0 or summary["changes_missing"] > 0
    if status not in (0, 1) or status != int(failed):
        raise SimulationError(f"the count check ended with status {status} against its own summary")
    return DividerCount(summary["cycles_checked"], summary["count_errors"], tuple(changes), wrong)


def loading_levels(table, start_ns):
    """p0 to p4 in volts at the modout edge that loaded the division from start_ns.

    benches/mmd_counts.py takes that edge as the second last modout rising edge before the division starts and
    reads the word there at half of clk_in's swing, so these are the levels it read.
    """
    if table.ndim != 2 or table.shape[1] != 16:
        raise SimulationError(f"the divider table has shape {table.shape}, expected 16 columns")
    time_s, clock, modout = table[:, 0], table[:, 1], table[:, 5]
    try:
        loads = edges(time_s, modout, 0.5 * clock.max())
    except ValueError as error:
        raise SimulationError(f"the divider table has no modout edge: {error}") from None
    before = loads[loads < start_ns * 1e-9]
    if len(before) < 2:
        raise SimulationError(f"no loading modout edge before the division from {start_ns} ns")
    return tuple(float(np.interp(before[-2], time_s, table[:, 7 + 2 * bit])) for bit in range(5))


def between_rails(levels, vdd, margin=0.2):
    """Indices of the bits that stand between margin * vdd and (1 - margin) * vdd."""
    return [bit for bit, level in enumerate(levels) if margin * vdd < level < (1 - margin) * vdd]


# RUNS

@dataclass
class Run:
    block: str
    corner: str
    seed: int
    cpu_s: float = 0.0
    wall_s: float = 0.0
    figures: object = None
    error: str = ""
    notes: list = field(default_factory=list)
    vdd: float = 0.0

    @property
    def failed(self):
        return bool(self.error)


def block_corner(name, block):
    folder = FOLDER / name / block
    corner = Corner.from_limits(name, folder)
    source = ROOT / "build" / "netlist" / f"{block}.spice"
    if not source.exists():
        raise SimulationError(f"{source} is missing: run make netlists")
    corner.netlist.write_text(flatten(source.read_text(), block))
    return corner


def check_counts(folder):
    """benches/mmd_counts.py on the run's table, its output kept as check.log; returns text, status, CPU s."""
    log_path = folder / "check.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen([sys.executable, str(CHECK_SCRIPT), str(folder)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    return log_path.read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_one(corner, block, seed):
    run = Run(block, corner.name, seed, vdd=corner.vdd)
    runner = Runner(corner, jobs=1)
    started = time.time()
    try:
        if block == "pfd":
            result = runner.run(f"seed{seed}", deck("pfd_delay.sp"), None, mismatch.editor(seed))
            run.figures = pfd_figures(result.values)
        else:
            result = runner.run(f"seed{seed}", divider_deck(), None, mismatch.editor(seed))
            text, status, check_cpu = check_counts(result.folder)
            runner.cpu_s += check_cpu
            run.figures = divider_count(text, status)
            if run.figures.wrong:
                table = result.table("mmd_counts.txt")
                run.figures.wrong = [(when, modulus, count, loading_levels(table, when))
                                     for when, modulus, count, _ in run.figures.wrong]
            missed = [change for change in CROSSINGS if change not in run.figures.changes]
            if missed:
                run.notes.append("crossings not checked: " + arrows(missed))
    except (SimulationError, OSError, ValueError) as error:
        run.error = str(error).splitlines()[0].replace(f"{ROOT}/", "")
    run.cpu_s = runner.cpu_s
    run.wall_s = time.time() - started
    verdict = f"failed: {run.error}" if run.failed else describe(run)
    print(f"{corner.name} seed {seed} {block}: {verdict}; CPU {run.cpu_s:.1f} s, wall {run.wall_s:.1f} s",
          flush=True)
    return run


def describe(run):
    if run.block == "pfd":
        return f"UP against DN {run.figures.updn_ps:.3f} ps, reset pulse {run.figures.reset_ps:.2f} ps"
    count = run.figures
    text = f"{count.checked} cycles checked, {count.errors} wrong, changes {arrows(count.changes)}"
    return "; ".join([text, *run.notes])


def run_all(corners, seeds, jobs):
    """Every divider run first, since they are the long ones, then the PFD runs, `jobs` at a time."""
    setups = {(name, block): block_corner(name, block) for name in corners for block in ("mmd", "pfd")}
    order = [(name, block, seed) for block in ("mmd", "pfd") for name in corners for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, setups[(name, block)], block, seed) for name, block, seed in order]
        return [future.result() for future in futures]


# STATISTICS

@dataclass
class Spread:
    mean: float
    std: float
    worst: float
    worst_seed: int
    count: int


def spread(by_seed, key=None):
    """Mean, sample standard deviation and the worst by `key` (the value itself by default) over seeds."""
    if len(by_seed) < 2:
        raise ValueError("a spread needs at least two seeds")
    values = list(by_seed.values())
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a seed's figure is not finite")
    seed, value = worst(dict(by_seed), key=key)
    return Spread(fmean(values), stdev(values), value, seed, len(values))


# TABLES

def number(value, digits):
    text = f"{value:.{digits}f}"
    if text.startswith("-"):
        text = MINUS + text[1:] if float(text) != 0 else text[1:]
    return text


def arrows(changes):
    return ", ".join(f"{a}\u2192{b}" for a, b in changes) or "none"


def pfd_rows(runs, corners, seeds):
    rows = []
    figures = (("UP against DN delay (ps)", "updn_ps", 2, abs), ("reset pulse (ps)", "reset_ps", 1, None))
    for name in corners:
        for title, attribute, digits, key in figures:
            cells, by_seed, failed = [], {}, []
            for seed in seeds:
                run = find(runs, "pfd", name, seed)
                if run.failed:
                    cells.append("failed")
                    failed.append(seed)
                else:
                    value = getattr(run.figures, attribute)
                    cells.append(number(value, digits))
                    by_seed[seed] = value
            if len(by_seed) >= 2:
                stats = spread(by_seed, key)
                share = f" ({stats.count} of {len(seeds)})" if failed else ""
                summary = [number(stats.mean, digits) + share, number(stats.std, digits) + share,
                           f"{number(stats.worst, digits)} (seed {stats.worst_seed})"]
            else:
                summary = ["no figure"] * 3
            if failed:
                summary[2] = "seed " + ", ".join(map(str, failed)) + " failed; " + summary[2]
            rows.append([name, title, *cells, *summary])
    header = ["Corner", "Figure", *(f"seed {seed}" for seed in seeds), "mean", "σ", "worst"]
    lines = [table_line(header), table_line(["---"] * len(header)), *map(table_line, rows)]
    lines.append("")
    lines.append("The worst UP against DN delay is the one of largest magnitude, the worst reset pulse the "
                 "longest. σ is the sample standard deviation over the seeds.")
    return lines


def divider_rows(runs, corners, seeds):
    rows, groups = [], []
    for name in corners:
        checked, errors = [], []
        for seed in seeds:
            run = find(runs, "mmd", name, seed)
            checked.append("failed" if run.failed else str(run.figures.checked))
            errors.append("failed" if run.failed else str(run.figures.errors))
        rows.append([name, "division cycles checked", *checked])
        rows.append([name, "count errors", *errors])
        covered = {}
        for seed in seeds:
            run = find(runs, "mmd", name, seed)
            if not run.failed:
                covered.setdefault(run.figures.changes, []).append(seed)
        for changes, group in covered.items():
            missing = [change for change in REQUIRED if change not in changes]
            groups.append([name, seed_list(group, seeds), arrows(changes), arrows(missing)])
    header = ["Corner", "Figure", *(f"seed {seed}" for seed in seeds)]
    lines = [table_line(header), table_line(["---"] * len(header)), *map(table_line, rows), ""]
    header = ["Corner", "Seeds", "Word changes checked", "Required changes not checked"]
    lines += [table_line(header), table_line(["---"] * len(header)), *map(table_line, groups)]
    return lines


def seed_list(group, seeds):
    if list(group) == list(seeds):
        return "every seed"
    return ", ".join(map(str, group))


def findings(runs):
    lines = []
    for run in runs:
        block = "PFD" if run.block == "pfd" else "divider"
        if run.failed:
            lines.append(f"- {run.corner} seed {run.seed}, {block}: the run failed ({run.error})")
            continue
        if run.block == "mmd":
            for when, modulus, count, levels in run.figures.wrong:
                line = (f"- {run.corner} seed {run.seed}, divider: modulus {modulus} counted {count} in the "
                        f"division from {when:.3f} ns")
                if levels is not None:
                    line += (", p0 to p4 at the modout edge that loaded it "
                             + ", ".join(f"{level:.3f}" for level in levels) + " V")
                    middle = between_rails(levels, run.vdd)
                    if middle:
                        line += ", " + ", ".join(f"p{bit}" for bit in middle) + " between the rails"
                lines.append(line)
        lines += [f"- {run.corner} seed {run.seed}, {block}: {note}" for note in run.notes]
    return lines


def find(runs, block, name, seed):
    found = [run for run in runs if (run.block, run.corner, run.seed) == (block, name, seed)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {block} runs of {name} seed {seed}, expected one")
    return found[0]


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


def tables(runs, corners, seeds, commit, date):
    lines = [f"Generated by `make mismatch` ({COMMAND}) at commit {commit} on {date}.", ""]
    lines += pfd_rows(runs, corners, seeds)
    lines += ["", f"The divider runs stop after {STOP_PERIODS} clock periods at 4 GHz "
                  f"({STOP_PERIODS / 4:g} ns) of the deck's 560.", ""]
    lines += divider_rows(runs, corners, seeds)
    found = findings(runs)
    if found:
        lines += ["", "Findings:", "", *found]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--datasheet", action="store_true",
                        help="write the tables into doc/datasheet.md (every corner and seed only)")
    arguments = parser.parse_args(argv[1:])
    unknown = [name for name in arguments.corners if name not in CORNERS]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)}")
    if len(arguments.seeds) < 2 or min(arguments.seeds) < 1 or len(set(arguments.seeds)) != len(arguments.seeds):
        parser.error("name at least two different seeds from 1")
    if arguments.datasheet and (arguments.corners != list(CORNERS) or arguments.seeds != list(SEEDS)):
        parser.error("the datasheet takes seeds 1 to 8 at tt, ss and ff")

    commit = head_commit()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    started = time.time()
    try:
        runs = run_all(arguments.corners, arguments.seeds, arguments.jobs)
    except (SimulationError, ValueError, OSError) as error:
        print(f"mismatch tables failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"mismatch runs wall time {time.time() - started:.0f} s")
    for block in ("pfd", "mmd"):
        print(f"{block} CPU {sum(run.cpu_s for run in runs if run.block == block):.0f} s")
    print(f"total CPU {sum(run.cpu_s for run in runs):.0f} s")

    body = tables(runs, arguments.corners, arguments.seeds, commit, date)
    if arguments.datasheet:
        write_section(DATASHEET, SECTION, body.rstrip("\n"))
        print(f"tables written to {DATASHEET.relative_to(ROOT)}")
    else:
        print(body)
    return 1 if findings(runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
