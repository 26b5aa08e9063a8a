import argparse
import datetime
import sys
import time
from dataclasses import dataclass
from functools import partial

import numpy as np

from pumice.datasheet import DATASHEET, head_commit, write_section
from pumice.filter_code import with_filter_code
from pumice.integer_bench import INTEGER_BANDS, INTEGER_TRIM, power_job, power_window, power_window_check
from pumice.oscillator import vco_table
from pumice.spice import ROOT, Runner, SimulationError
from pumice.supply_paths import block_corner

CORNER = "tt"                     # the power row holds at tt alone
SINGLE_SOURCE_MW = 0.8818         # integer bench's power_mw with every pin on one source
SINGLE_SOURCE_RUN = "the CI run of d7df4a5"
AGREEMENT_PCT = 1.0
TOP_INSTANCE = "xdut"             # the loop deck's instance of pumice_tile
MEASURE_LINE = "meas tran idd avg i(vdd) "
REGULATOR = "ldo"
REGULATED = "vreg"


# SPLIT TOP LEVEL

def split_top(text):
    """The top level with each block instance's vdd pin on a 0 V source of its own from vdd, and each vreg
    pin but the regulator's on a 0 V source from vreg.

    A 0 V source leaves the rail where it was, so the split run differs from the single-source run only in
    the currents it records. Returns the new text, the blocks' cell names in instance order and the cells
    that the regulator feeds.
    """
    lines = text.splitlines()
    within, cells, loads, out = False, [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() == "pumice_tile":
            within = True
        elif within and first == ".ends":
            out += [f"vsupply_{cell} vdd vdd_{cell} 0" for cell in cells]
            out += [f"vload_{cell} {REGULATED} {REGULATED}_{cell} 0" for cell in loads]
            within = False
        elif within and first.startswith("x"):
            if number < len(lines) and lines[number].lstrip().startswith("+"):
                raise SimulationError(f"top level line {number}: instance {words[0]} runs on to a "
                                      "continuation line, which the split does not follow")
            cell, nodes = words[-1], words[1:-1]
            if nodes.count("vdd") != 1:
                raise SimulationError(f"top level line {number}: instance {words[0]} has {nodes.count('vdd')} "
                                      "vdd pins, expected one")
            if cell in cells:
                raise SimulationError(f"top level line {number}: cell {cell} is placed twice")
            cells.append(cell)
            split = {"vdd": f"vdd_{cell}"}
            if cell != REGULATOR and REGULATED in nodes:
                if nodes.count(REGULATED) != 1:
                    raise SimulationError(f"top level line {number}: instance {words[0]} has more than one "
                                          f"{REGULATED} pin")
                loads.append(cell)
                split[REGULATED] = f"{REGULATED}_{cell}"
            line = " ".join([words[0]] + [split.get(node, node) for node in nodes] + [cell])
        elif within and first and first[0] not in "*+.c" and ({"vdd", REGULATED} & set(words[1:])):
            raise SimulationError(f"top level line {number}: {words[0]} draws from vdd or {REGULATED} outside "
                                  "every block, so its current would go unrecorded")
        out.append(line)
    if not cells:
        raise SimulationError("the top level has no subcircuit pumice_tile with block instances")
    if within:
        raise SimulationError("the top level's pumice_tile has no .ends")
    if REGULATOR not in cells or not loads:
        raise SimulationError(f"the top level has no {REGULATOR} instance or nothing on {REGULATED}")
    return "\n".join(out) + "\n", cells, loads


def with_block_measures(deck, cells, loads):
    """The deck with each block's supply currents and vreg averaged over the same span as its idd line.

    A deck without the idd line (an operating-point deck of a fallback start) is returned unchanged.
    """
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(MEASURE_LINE)]
    if not found:
        return deck
    if len(found) > 1:
        raise SimulationError(f"deck has {len(found)} lines {MEASURE_LINE.strip()}, expected one")
    if f"\n{TOP_INSTANCE} " not in deck or deck.count("\n.control\n") != 1:
        raise SimulationError(f"deck needs an instance {TOP_INSTANCE} and exactly one control block")
    span = lines[found[0]][len(MEASURE_LINE):]
    sources = [(f"idd_{cell}", f"vsupply_{cell}") for cell in cells] + [(f"iload_{cell}", f"vload_{cell}")
                                                                         for cell in loads]
    measures = []
    for name, source in sources:
        measures += [f"meas tran {name} avg i(v.{TOP_INSTANCE}.{source}) {span}", f"print {name}"]
    measures += [f"meas tran {REGULATED}_avg avg v({TOP_INSTANCE}.{REGULATED}) {span}", f"print {REGULATED}_avg"]
    lines[found[0] + 1:found[0] + 1] = measures
    saved = ".save " + " ".join(f"i(v.{TOP_INSTANCE}.{source})" for _, source in sources)
    saved += f" v({TOP_INSTANCE}.{REGULATED})"
    return "\n".join(lines).replace("\n.control\n", f"\n{saved}\n\n.control\n") + "\n"


class SplitRunner(Runner):
    """A runner whose top level has every block's vdd pin on its own source, each current measured."""

    def __init__(self, corner, jobs=1):
        super().__init__(corner, jobs)
        self.inputs["top.spice"], self.cells, self.loads = split_top(self.inputs["top.spice"])

    def run(self, name, deck, extra_files=None, netlist_edit=None):
        return super().run(name, with_block_measures(deck, self.cells, self.loads), extra_files, netlist_edit)


# POWER RUN WITH SPLIT PINS

@dataclass
class BlockPower:
    currents: dict                # block to its vdd pin's current (A)
    loads: dict                   # block to its vreg pin's current (A)
    total: float                  # the bench's vdd source (A)
    vdd: float
    vreg: float                   # mean over the window (V)
    window: tuple                 # averaging window (s)
    pulses: np.ndarray            # PFD pulses inside the window (s)
    wrong: int                    # division counts that differ from the word
    locked: bool
    cpu_s: float


def block_power():
    """The integer bench's power run at 4.0 GHz with every block's vdd pin on its own source."""
    folder = ROOT / "build" / "power_blocks" / CORNER
    _, cells, _ = split_top((ROOT / "spice" / "pumice_tile.sp").read_text())
    corner = block_corner(CORNER, folder, cells)
    runner = Runner(corner, jobs=2)
    settled = {}
    table_run = partial(vco_table, runner, INTEGER_BANDS, settled)
    (vtunes, table), found_code = with_filter_code(corner, "oscillator table", table_run)

    split = SplitRunner(corner)
    run = power_job(split, corner, vtunes, table, settled, INTEGER_TRIM, found_code.code)()
    wrong, inside, locked = power_window_check(run, corner)
    result, _, delay, _, run_ns = run
    currents = {cell: result.value(f"idd_{cell}") for cell in split.cells}
    loads = {cell: result.value(f"iload_{cell}") for cell in split.loads}
    return BlockPower(currents, loads, -result.value("idd"), corner.vdd, result.value(f"{REGULATED}_avg"),
                      power_window(run_ns, delay), inside, len(wrong), locked,
                      runner.cpu_s + split.cpu_s + found_code.cpu_s)


# TABLE

def difference_pct(power, reference_mw=SINGLE_SOURCE_MW):
    return 100 * (1e3 * power.total * power.vdd - reference_mw) / reference_mw


def block_watts(power):
    """Each block's power. A block on vreg is charged its vreg current at the mean vreg, and the regulator
    keeps its own current and the dropout of what it delivers."""
    delivered = sum(power.loads.values())
    watts = {}
    for cell, current in power.currents.items():
        watts[cell] = current * power.vdd + power.loads.get(cell, 0.0) * power.vreg
        if cell == REGULATOR:
            watts[cell] -= delivered * power.vreg
    return watts


def power_table(power, commit, date, reference_mw=SINGLE_SOURCE_MW, reference_run=SINGLE_SOURCE_RUN):
    if not power.currents:
        raise ValueError("no block currents to tabulate")
    rest = power.total - sum(power.currents.values())
    total_w = power.total * power.vdd
    difference = difference_pct(power, reference_mw)
    begin, end = power.window
    lines = [f"Generated by `make power-blocks` (python3 -m pumice.power_blocks) at commit {commit} on {date}, "
             f"from one transistor run (schematic) of the integer bench's power run, locked at 4.0 GHz at tt, "
             f"with each block's vdd pin on a 0 V source of its own and each {REGULATED} pin but the "
             f"regulator's on one from {REGULATED}. Currents are averaged over {1e9 * begin:.3f} to "
             f"{1e9 * end:.3f} ns, the power row's window of the last eight reference cycles.",
             "",
             f"| Block | vdd pin (µA) | {REGULATED} pin (µA) | Power (µW) | Share (%) |",
             "|---|---|---|---|---|"]
    delivered = sum(power.loads.values())
    for cell, watts in block_watts(power).items():
        if cell == REGULATOR:
            regulated = f"{-1e6 * delivered:.2f} (delivered)"
        else:
            regulated = f"{1e6 * power.loads[cell]:.2f}" if cell in power.loads else ""
        lines.append(f"| {cell} | {1e6 * power.currents[cell]:.2f} | {regulated} | {1e6 * watts:.2f} | "
                     f"{100 * watts / total_w:.1f} |")
    lines += [f"| iref, the testbench's 10 µA reference from vdd (the rail's total less the blocks) | "
              f"{1e6 * rest:.2f} | | {1e6 * rest * power.vdd:.2f} | {100 * rest / power.total:.1f} |",
              f"| **sum, split-pin run** | **{1e6 * power.total:.2f}** | | **{1e6 * total_w:.2f}** | 100 |",
              f"| single-source run, {reference_run} | | | {1e3 * reference_mw:.2f} | |",
              "",
              f"A block on {REGULATED} is charged its {REGULATED} current at the window's mean {REGULATED} of "
              f"{power.vreg:.4f} V, and the regulator keeps its own current and the dropout of what it delivers. "
              f"The split-pin sum differs from the single-source run by {difference:+.2f}% "
              f"(bound {AGREEMENT_PCT:g}%)."]
    if power.locked:
        lines.append(f"The loop held lock over the window, with every division counted right and PFD pulses "
                     f"within {1e12 * np.max(np.abs(power.pulses)):.0f} ps.")
    else:
        shown = " ".join(f"{1e12 * pulse:.0f}" for pulse in power.pulses) or "none"
        lines.append(f"The split-pin run did not hold lock over the window ({power.wrong} divisions counted "
                     f"wrong, PFD pulses {shown} ps), so these currents are not those of the locked loop.")
    if abs(difference) > AGREEMENT_PCT:
        lines.append(f"The sum misses the single-source figure by more than {AGREEMENT_PCT:g}%, so the split "
                     f"does not reproduce the power row's run.")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.power_blocks")
    parser.add_argument("--write", metavar="DATASHEET", help=f"write the table there (for example {DATASHEET})")
    arguments = parser.parse_args(argv[1:])
    commit, date = head_commit(), datetime.date.today().isoformat()
    started = time.time()
    try:
        power = block_power()
    except SimulationError as error:
        print(f"power by block failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"power by block wall time {time.time() - started:.0f} s")
    print(f"power by block CPU {power.cpu_s:.0f} s")
    table = power_table(power, commit, date)
    print(table)
    if arguments.write:
        write_section(arguments.write, "power", table)
    return 0 if power.locked and abs(difference_pct(power)) <= AGREEMENT_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
