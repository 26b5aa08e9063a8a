import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from pathlib import Path

from pumice.decks import FREF
from pumice.filter_code import rc_timer, report_filter_code
from pumice.lock import judge_lock
from pumice.loop_bench import CHECK_CYCLES, LOOP_CHANNEL
from pumice.loop_runs import loop_deck, mash_files, preset_codes, run_loop, run_settling, waveforms
from pumice.pulses import correction_sign, division_counts
from pumice.spice import ROOT, Corner, Runner, SimulationError

# Each stage swaps one more block from its behavioural stand-in to its transistors
STAGES = [
    [],
    ["loop_filter"],
    ["loop_filter", "cp"],
    ["loop_filter", "cp", "bias"],
    ["loop_filter", "cp", "bias", "ldo"],
    ["loop_filter", "cp", "bias", "ldo", "pfd"],
    ["loop_filter", "cp", "bias", "ldo", "pfd", "vco", "outbuf"],
    ["loop_filter", "cp", "bias", "ldo", "pfd", "vco", "outbuf", "mmd"],
]
BEHAVIOURAL_N = 13
RUN_NS = 600
REPORT = ROOT / "doc" / "swaps.md"


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(0)
    return found


def stage_netlist(swapped):
    behavioural = (ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    parts = [behavioural.split(".subckt", 1)[0]]
    for name, body in subcircuits(behavioural).items():
        if name not in swapped:
            parts.append(body)
    for name in swapped:
        path = ROOT / "build" / "netlist" / f"{name}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def run_stage(runner, index, swapped, ctrim):
    """Settle on the stage's blocks; once the ring is on transistors, ten cycles from lock instead."""
    corner = runner.corner
    fractional = "mmd" in swapped
    n_int, frac = LOOP_CHANNEL if fractional else (BEHAVIOURAL_N, 0)
    netlist = stage_netlist(swapped)
    band, vtune, preset = 3, 0.30, ""
    if "vco" in swapped:
        parts = Runner(corner, jobs=2)
        parts.base = runner.base / f"stage{index}_presets"
        parts.base.mkdir(parents=True, exist_ok=True)
        parts.inputs["cells.spice"] = netlist
        band, vtune, _, preset = preset_codes(parts, FREF * (n_int + frac / 65536))
        runner.cpu_s += parts.cpu_s
    files = {"cells.spice": netlist, "preset.spice": preset,
             **mash_files(n_int, frac, "fractional" if fractional else "integer")}
    ratio = f"{n_int + frac / 65536:.4f}"
    if "vco" not in swapped:
        text = loop_deck(band, 8, ctrim, vtune, RUN_NS, step="5p")
        result, start = run_settling(runner, f"stage{index}", text, files)
        waves = waveforms(result, start)
        verdict = judge_lock(waves["t"], waves["ref"], waves["div"], waves["vtune"], corner.vdd)
        return (ratio, f"{RUN_NS} ns settling", "yes" if verdict.locked else "no", verdict.reason,
                f"{verdict.phase_s * 1e12:.1f}", f"{verdict.vtune_v:.3f}", f"{result.cpu_s:.0f}")
    check_ns = CHECK_CYCLES * 4 + 8
    result, start = run_loop(runner, f"stage{index}", loop_deck(band, 8, ctrim, vtune, check_ns), files)
    waves = waveforms(result, start)
    counts = division_counts(waves, corner.vdd)
    wrong = sum(1 for _, count, word in counts if count != word)
    agree, error = correction_sign(waves, corner.vdd)
    good = wrong == 0 and agree >= 0.75
    reason = f"{len(counts)} divisions, {wrong} miscounted; {100 * agree:.0f}% of cycles corrected the right way"
    return (ratio, f"{check_ns:g} ns from lock", "yes" if good else "no", reason,
            f"{np.mean(error[-4:]) * 1e12:.1f}", f"{vtune:.3f}", f"{result.cpu_s:.0f}")


def kept_rows(stages):
    """Rows of the existing report for the stages not being run, so that a partial rerun keeps them."""
    if not REPORT.exists():
        return []
    rows = []
    for line in REPORT.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0].isdigit() and int(cells[0]) not in stages:
            rows.append(tuple(cells))
    return rows


def main(argv):
    stages = range(len(STAGES)) if len(argv) < 2 else [int(item) for item in argv[1:]]
    corner = Corner.from_limits("tt", ROOT / "build" / "swaps")
    corner.netlist.write_text("")
    runner = Runner(corner, jobs=2)

    # every stage takes the code of the transistor bias block's timer, as the chip does
    bias = ROOT / "build" / "netlist" / "bias.spice"
    if not bias.exists():
        raise SimulationError(f"{bias} is missing: run make netlists")
    found = rc_timer(runner, bias.read_text())
    report_filter_code(found)

    def attempt(index):
        swapped = STAGES[index]
        try:
            return (index, ", ".join(swapped) or "none", *run_stage(runner, index, swapped, found.code))
        except (SimulationError, ValueError) as error:
            return (index, ", ".join(swapped) or "none", "", "", "no", str(error).splitlines()[0], "", "", "")

    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(attempt, stages))
    for row in rows:
        print(" | ".join(str(item) for item in row))
    kept = kept_rows(set(stages))
    rerun = sorted(stages) if kept else []
    rows = sorted(rows + kept, key=lambda row: int(row[0]))
    lines = [
        "# Block swaps at tt",
        "",
        "Written by `make swaps` (pumice/swaps.py). Each stage runs the loop bench deck at tt with the named "
        "blocks on transistors and the rest behavioural (benches/behavioural/blocks.sp). Until the ring is on "
        f"transistors a stage settles for {RUN_NS} ns and lock is judged from the phase error and vtune of the "
        "last two 32-cycle windows. With the ring on transistors a full settling run costs more than an hour, so "
        "those stages run ten reference cycles from the preset band and vtune and are judged on the division "
        "counts and the direction of each correction, as in the loop bench. Schematic netlists, no layout.",
        "",
    ]
    if rerun:
        lines += [f"Stages {', '.join(str(index) for index in rerun)} were rerun on their own "
                  f"(`python3 -m pumice.swaps {' '.join(str(index) for index in rerun)}`); the other rows are "
                  "kept from the report before.", ""]
    lines += [
        "| Stage | On transistors | N | Run | Passed | Verdict | Phase error (ps) | vtune (V) | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    REPORT.write_text("\n".join(lines) + "\n")
    return 0 if all(row[4] == "yes" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
