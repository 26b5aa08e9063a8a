import re
from functools import partial

import numpy as np

from pumice import mismatch
from pumice.closed_loop import EDGE_S, reference_pwl, with_reference
from pumice.decks import FREF, TREF, figure
from pumice.filter_code import with_filter_code
from pumice.lead_in import REFERENCE_DELAY, corrected_vtune, locked_run, ring_period
from pumice.lock import judge_lock
from pumice.loop_runs import (TRANSISTOR_STEP, filter_plates, loop_deck, mash_files, reference_preset,
                              ring_step, run_settling, settling_files, waveforms, with_charge_tolerance)
from pumice.measure import edges
from pumice.oscillator import CONTROL_RANGE, VTUNE_STEPS, vco_table
from pumice.parallel import run_side_by_side
from pumice.pulses import division_counts, pfd_pulses
from pumice.operating_point import ShuntedRunner
from pumice.spice import Runner, SimulationError

INTEGER_RUN_NS = 284              # 70 paired cycles from a first divider edge near 4 ns; judge_lock needs 68
INTEGER_TARGETS = ((0.16, 1), (0.30, 2), (0.44, 3))   # vtune and mismatch seed of each integer run
INTEGER_RATIOS = range(8, 17)
INTEGER_BANDS = (0, 1, 2, 5)   # low bands spread the integer channels over the control range; 5 holds 4.0 GHz
INTEGER_TRIM = 8                  # pump trim of every integer run, the logic's reset code
POWER_CYCLES = 8
POWER_PHASE_MAX_S = 200e-12       # largest PFD pulse in the power window that still counts as lock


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


def power_window_check(run, corner):
    """Division counts and PFD pulses over the power window of a power run.

    Returns the wrong division counts, the PFD pulses that start inside the window, and whether the loop
    held lock over it.
    """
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
    locked = not wrong and len(inside) > 0 and np.max(np.abs(inside)) <= POWER_PHASE_MAX_S
    return wrong, inside, locked


def judge_power(run, corner):
    """Division counts and PFD pulses over the power window, then the power figure if the loop held lock."""
    result, _, _, lead_cpu, _ = run
    wrong, inside, locked = power_window_check(run, corner)
    figure("count_errors", len(wrong))
    figure("power_cpu_s", result.cpu_s + lead_cpu)
    # a run that is not locked over its window gives no power figure, so the row fails as unmeasured
    if not locked:
        print("power run: the loop was not locked over the averaging window, so no power figure is taken")
        return None
    figure("power_phase_max_ps", 1e12 * np.max(np.abs(inside)))
    figure("power_mw", -result.value("idd") * corner.vdd * 1e3)
    return -result.value("idd") * corner.vdd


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


def power_job(runner, corner, vtunes, table, settled, trim, ctrim):
    """The power run at 4.0 GHz, ready to start, in the band of INTEGER_BANDS that holds 4.0 GHz inside the
    control range at the vtune nearest 0.30 V."""
    inside = [(abs(float(np.interp(4.0, row, vtunes)) - 0.30), band, float(np.interp(4.0, row, vtunes)))
              for band, row in zip(INTEGER_BANDS, table)
              if np.interp(CONTROL_RANGE[0], vtunes, row) <= 4.0 <= np.interp(CONTROL_RANGE[1], vtunes, row)]
    if not inside:
        raise SimulationError("no band holds 4.0 GHz inside the control range")
    _, band, vtune = min(inside)
    print(f"power run: band {band}, vtune {vtune:.3f} V at 4.0 GHz")
    files = {**mash_files(16, 0, "integer"), "preset.spice": reference_preset(settled)}
    return partial(power_in_lock, runner, corner, band, vtune, vtunes, table[INTEGER_BANDS.index(band)], trim,
                   ctrim, files)


# INTEGER BENCH

def bench_integer(corner):
    runner = Runner(corner, jobs=3)
    settled = {}
    # the loop runs keep their own start from the behavioural form, so only the table takes the shunt
    table_runner = ShuntedRunner(corner, jobs=runner.jobs)
    table_run = partial(vco_table, table_runner, INTEGER_BANDS, settled)
    (vtunes, table), found_code = with_filter_code(corner, "oscillator table", table_run)
    plan = integer_plan(vtunes, table)
    trim, ctrim = INTEGER_TRIM, found_code.code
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
        power = power_job(runner, corner, vtunes, table, settled, trim, ctrim)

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
