import re
import sys
import time

import numpy as np

from pumice import mismatch
from pumice.lock import judge_lock
from pumice.measure import edges
from pumice.spice import ROOT, Corner, Runner, SimulationError, set_param

FREF = 250e6
# The oscillator's switched-capacitor reference node and its RC filter, preset from the corner's oscillator
# run. The amplifier's output g between them is left to the operating point: forcing both the input and
# the output of a high-gain loop over-constrains it, and the operating point then failed to converge.
REFERENCE_NODES = ["xs", "f1", "f2", "f3"]
BAND0_GHZ = 1.7                   # band plan: centre of band 0 and ratio between band centres
BAND_STEP = 1.13
TREF = 1 / FREF
VTUNE_STEPS = [round(0.10 + 0.05 * k, 2) for k in range(9)]
VCTRL_STEPS = [round(0.05 * k, 2) for k in range(15)]
CONTROL_RANGE = (0.15, 0.45)
BANDS = range(8)
TRIMS = range(16)
MISMATCH_SEEDS = range(1, 9)
LOOP_CHANNEL = (13, 13107)        # N = 13.2 at 250 MHz, 3.3 GHz
LOOP_RUN_NS = 600
MASH_CLOCK = "div_clk"
CHECK_CYCLES = 10
FULL_RUN_LIMIT_S = 1800           # the specification's 30 minutes a corner
INTEGER_RUN_NS = 600


def deck(name):
    return (ROOT / "benches" / name).read_text()


def with_params(text, **params):
    for key, value in params.items():
        text = set_param(text, key, value)
    return text


def with_tran(text, step, stop):
    pattern = re.compile(r"^tran\s+\S+\s+\S+.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("deck needs exactly one tran line")
    return pattern.sub(f"tran {step} {stop}", text)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# OSCILLATOR TABLE

def vco_table(runner, bands=BANDS, settled=None):
    """Ring frequency against vtune (VTUNE_STEPS) in each band, one staircase run a band.

    settled, a dict, receives the oscillator reference's settled node voltages of the last band run.
    """
    template = deck("vco_table.sp")
    results = runner.run_many([(f"vco_band{band}", with_params(template, band=band)) for band in bands])
    table = np.array([[result.value(f"f_ghz_{k}") for k in range(len(VTUNE_STEPS))] for result in results])
    # A ring that does not oscillate cleanly gives crossings of noise, so every band must rise step by step
    for band, row in zip(bands, table):
        if not np.all(np.diff(row) > 0):
            listed = " ".join(f"{f:.3f}" for f in row)
            raise SimulationError(f"band {band} does not rise with vtune ({listed} GHz): the ring is not "
                                  "oscillating cleanly, so no table is taken")
    if settled is not None:
        settled.update({node: results[-1].value(f"preset_{node}") for node in REFERENCE_NODES})
    return np.array(VTUNE_STEPS), table


def range_figures(vtunes, table):
    low = np.array([np.interp(CONTROL_RANGE[0], vtunes, row) for row in table])
    high = np.array([np.interp(CONTROL_RANGE[1], vtunes, row) for row in table])
    if np.any(high <= low):
        raise SimulationError("a band does not rise with vtune over the control range")
    order = np.argsort(low)
    overlaps = []
    for a, b in zip(order[:-1], order[1:]):
        shared = min(high[a], high[b]) - max(low[a], low[b])
        narrower = min(high[a] - low[a], high[b] - low[b])
        overlaps.append(100 * shared / narrower)
    span = high / low
    return low.min(), high.max(), min(overlaps), span.min(), span.max()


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

def preset_codes(runner, target_hz):
    """Band and vtune as band search would leave them, from this corner's oscillator runs.

    The search starts at the band the band plan puts the target in and walks towards the target until
    a band holds it inside the control range; of those it keeps the one whose vtune is nearest 0.30 V.
    """
    target = target_hz / 1e9
    guess = int(np.clip(round(np.log(target / BAND0_GHZ) / np.log(BAND_STEP)), 0, 7))
    measured, settled = {}, {}
    candidates = {guess, min(guess + 1, 7)}
    while candidates:
        vtunes, table = vco_table(runner, sorted(candidates), settled)
        measured.update(zip(sorted(candidates), table))
        inside = {band: float(np.interp(target, row, vtunes)) for band, row in measured.items()
                  if np.interp(CONTROL_RANGE[0], vtunes, row) <= target <= np.interp(CONTROL_RANGE[1], vtunes, row)}
        if inside:
            band = min(inside, key=lambda b: abs(inside[b] - 0.30))
            preset = "".join(f".ic v(xdut.xvco.{node})={value:.5f}\n" for node, value in settled.items())
            return band, inside[band], measured, preset
        centres = {band: float(np.interp(0.30, vtunes, row)) for band, row in measured.items()}
        nearest = min(centres, key=lambda b: abs(np.log(centres[b] / target)))
        step = 1 if target > centres[nearest] else -1
        candidates = {nearest + step} - set(measured) if 0 <= nearest + step <= 7 else set()
    raise SimulationError(f"no band holds {target:.3f} GHz inside the control range")


def ctrim_code(corner):
    """The code the RC timer settles on at this corner's passives."""
    product = corner.rspread * corner.cspread
    return int(np.argmin([abs(product * (0.72 + 0.15 * code) - 1) for code in range(8)]))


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
    return {"mash.spice": "\n".join(lines) + "\n", "mash111_cosim.vvp": vvp}


def loop_deck(band, trim, ctrim, vtune, run_ns, step="2p", tref="0.6n"):
    text = with_params(deck("loop.sp"), band=band, trim=trim, ctrim=ctrim, vtune0=f"{vtune:.4f}", tref=tref)
    return with_tran(text, step, f"{run_ns}n")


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


def without_subcircuits(netlist, names):
    kept, skipping = [], False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


OP_FAILURES = ("Transient op failed", "could not be simulated", "initial timepoint")
RAMP_NS = 8


def op_failed(runner, name):
    log = runner.base / name / "run.log"
    return log.exists() and any(marker in log.read_text(errors="replace") for marker in OP_FAILURES)


def ramped(text):
    """The same run with vdd ramped up over 1 ns from zero, whose operating point is trivial, and RAMP_NS longer."""
    if "vdd vdd 0 {vdd}" not in text:
        raise SimulationError("deck has no plain vdd source to ramp")
    text = text.replace("vdd vdd 0 {vdd}", "vdd vdd 0 pwl(0 0 1n {vdd})")
    stop = float(text_stop(text).rstrip("n"))
    return with_tran(text, re.search(r"^tran\s+(\S+)", text, re.MULTILINE).group(1), f"{stop + RAMP_NS:g}n")


def run_loop(runner, name, text, files, netlist_edit=None):
    """A loop run, from the operating point or, where that does not converge, from a supply ramp.

    Returns the result and the time from which its waveforms are judged. Each fallback is fixed, so a
    deck always takes the same path.
    """
    try:
        return runner.run(name, text, files, netlist_edit), 0.0
    except SimulationError:
        if not op_failed(runner, name):
            raise
        print(f"{name}: the operating point did not converge, so the run starts from a supply ramp")
        return runner.run(name, ramped(text), files, netlist_edit), RAMP_NS * 1e-9


def run_settling(runner, name, text, files, netlist_edit=None):
    """A settling run, repeated once at a 2 ps step where the 5 ps step collapses at a bridge's edge."""
    try:
        return run_loop(runner, name, text, files, netlist_edit)
    except SimulationError as error:
        if "Timestep too small" not in str(error) or op_failed(runner, name):
            raise
        print(f"{name}: time step collapsed at 5 ps, repeated at 2 ps")
        return run_loop(runner, name, with_tran(text, "2p", text_stop(text)), files, netlist_edit)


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


def bench_model(corner):
    runner = Runner(corner, jobs=2)
    vtunes, table = vco_table(runner)
    fmin, fmax, overlap, span_min, span_max = range_figures(vtunes, table)
    np.savetxt(corner.folder / "vco_table.csv", np.column_stack([vtunes, table.T]), delimiter=",",
               header="vtune_v," + ",".join(f"band{b}_ghz" for b in BANDS))
    figure("osc_fmin_ghz", fmin)
    figure("osc_fmax_ghz", fmax)
    figure("osc_overlap_pct", overlap)
    figure("osc_span_min", span_min)
    figure("osc_span_max", span_max)

    # PHASE-DOMAIN MODEL ON THIS CORNER'S BLOCK TABLES
    # Pump tables are run only at the trim codes the model's calibrations choose, and the mismatch seeds
    # only at the spur channel's code, since the pump runs are most of the bench's CPU after the oscillator.
    from model import bench as model_bench
    started = time.monotonic()
    try:
        model_bench.run(runner, corner, vtunes, table)
    finally:
        figure("model_cpu_s", runner.cpu_s)
        figure("model_part_wall_s", time.monotonic() - started)


def bench_loop(corner):
    runner = Runner(corner, jobs=2)
    n_int, frac = LOOP_CHANNEL
    target = FREF * (n_int + frac / 65536)
    band, vtune, presets, preset_ic = preset_codes(runner, target)
    trim, ctrim = 8, ctrim_code(corner)
    print(f"preset: band {band}, vtune {vtune:.3f} V, trim {trim}, ctrim {ctrim}")
    files = {**mash_files(n_int, frac, "fractional"), "preset.spice": preset_ic}

    # TEN CYCLES ON TRANSISTORS, STARTED IN LOCK
    check_ns = CHECK_CYCLES * 4 + 8
    check, start = run_loop(runner, "check", loop_deck(band, trim, ctrim, vtune, check_ns), files)
    waves = waveforms(check, start)
    counts = division_counts(waves, corner.vdd)
    wrong = [(when, count, word) for when, count, word in counts if count != word]
    for when, count, word in wrong:
        print(f"division at {when * 1e9:.2f} ns counted {count}, word {word}")
    agree, error = correction_sign(waves, corner.vdd)
    per_ns = check.cpu_s / check_ns
    print(f"transistor run: {len(counts)} divisions checked, {len(wrong)} wrong; "
          f"{100 * agree:.0f}% of cycles corrected in the right direction")
    figure("count_errors", len(wrong))
    figure("correction_agree_pct", 100 * agree)
    figure("cpu_s_per_ns", per_ns)
    estimate = per_ns * LOOP_RUN_NS
    figure("full_run_estimate_s", estimate)

    # SETTLING: WHOLE TRANSISTOR LOOP IF IT FITS 30 MINUTES, ELSE BEHAVIOURAL OSCILLATOR AND DIVIDER
    if estimate <= FULL_RUN_LIMIT_S:
        print("settling run: the whole transistor loop")
        text, cells = loop_deck(band, trim, ctrim, vtune, LOOP_RUN_NS), {}
    else:
        vtunes, table = np.array(VTUNE_STEPS), presets[band][None, :]
        print(f"settling run: oscillator and divider behavioural, fitted to band {band} at {corner.name}")
        cells = settling_files(runner.inputs["cells.spice"], vtunes, table[0], n_int, frac)
        text = loop_deck(band, trim, ctrim, vtune, LOOP_RUN_NS, step="5p")
    settle, start = run_settling(runner, "settle", text, {**files, **cells})
    settled = waveforms(settle, start)
    verdict = judge_lock(settled["t"], settled["ref"], settled["div"], settled["vtune"], corner.vdd)
    print(f"settling run: {verdict.reason}")
    figure("settle_locked", 1 if verdict.locked else 0)
    figure("phase_error_ps", verdict.phase_s * 1e12)
    figure("vtune_v", verdict.vtune_v)
    figure("settle_cpu_s", settle.cpu_s)
    locked = verdict.locked and not wrong and agree >= 0.75
    figure("locked", 1 if locked else 0)
    figure("loop_cpu_s", runner.cpu_s)


def bench_integer(corner):
    runner = Runner(corner, jobs=2)
    n_int, seed = 16, 1
    band, vtune, presets, preset_ic = preset_codes(runner, FREF * n_int)
    trim, ctrim = 8, ctrim_code(corner)
    print(f"preset: band {band}, vtune {vtune:.3f} V at 4.0 GHz, mismatch seed {seed}")
    files = {**mash_files(n_int, 0, "integer"), "preset.spice": preset_ic}

    # POWER: TRANSISTOR LOOP AT 4.0 GHZ, STARTED IN LOCK
    # The power row holds at tt alone, so the other corners spend their CPU on the settling run
    if corner.name == "tt":
        check_ns = CHECK_CYCLES * 4 + 8
        check, start = run_loop(runner, "power_4g0", loop_deck(band, trim, ctrim, vtune, check_ns), files,
                                mismatch.editor(seed))
        waves = waveforms(check, start)
        counts = division_counts(waves, corner.vdd)
        wrong = [count for _, count, word in counts if count != word]
        print(f"transistor run: {len(counts)} divisions checked, {len(wrong)} wrong")
        figure("power_mw", -check.value("idd") * corner.vdd * 1e3)
        figure("count_errors", len(wrong))
    else:
        print(f"transistor power run not made at {corner.name}: the power row holds at tt alone")

    # STATIC PHASE ERROR: SETTLING RUN WITH THE OSCILLATOR AND DIVIDER FITTED TO THIS CORNER
    cells = settling_files(runner.inputs["cells.spice"], VTUNE_STEPS, presets[band], n_int, 0, mode="integer")
    settle, start = run_settling(runner, "settle_4g0",
                                 loop_deck(band, trim, ctrim, vtune, INTEGER_RUN_NS, step="5p"),
                                 {**files, **cells}, mismatch.editor(seed))
    settled = waveforms(settle, start)
    verdict = judge_lock(settled["t"], settled["ref"], settled["div"], settled["vtune"], corner.vdd)
    print(f"settling run: {verdict.reason}")
    if verdict.locked:
        figure("spe_ps", abs(verdict.phase_s) * 1e12)
    figure("integer_cpu_s", runner.cpu_s)


def bench_supply(corner):
    runner = Runner(corner, jobs=2)
    template = deck("supply.sp")
    jobs = [(f"supply_b{band}", with_params(template, band=band, vtune=vtune))
            for band, vtune in ((7, 0.30), (0, 0.30))]
    worst = 0.0
    for result in runner.run_many(jobs):
        data = result.table("supply.txt")
        t, clock = data[:, 0], data[:, 1]
        # whole ripple periods from the ripple's start
        keep = (t >= 60e-9) & (t <= 100e-9)
        rising = edges(t[keep], clock[keep], corner.vdd / 2)
        periods = np.diff(rising)
        frequency = 1 / periods
        deviation = np.max(np.abs(frequency - frequency.mean())) / frequency.mean()
        print(f"{result.name}: {frequency.mean() / 1e9:.3f} GHz, peak deviation {100 * deviation:.3f} %")
        worst = max(worst, 100 * deviation)
    figure("fdev_pct", worst)
    figure("supply_cpu_s", runner.cpu_s)


BENCHES = {"model": bench_model, "loop": bench_loop, "integer": bench_integer, "supply": bench_supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pumice.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    corner = Corner()
    started = time.process_time()
    try:
        BENCHES[argv[1]](corner)
    except (SimulationError, ValueError) as error:
        print(f"bench {argv[1]} failed at {corner.name}: {error}", file=sys.stderr)
        return 1
    print(f"bench {argv[1]} at {corner.name}: script CPU {time.process_time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
