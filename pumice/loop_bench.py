from functools import partial

import numpy as np

from model.phase_step import phase_step
from pumice import blocks
from pumice.closed_loop import reference_pwl, step_response, with_reference
from pumice.decks import FREF, TREF, figure
from pumice.filter_bench import VTOI_STEPS
from pumice.filter_code import timer_code, with_filter_code
from pumice.lead_in import aligned_run, locked_start
from pumice.lock import judge_lock
from pumice.loop_runs import (TRANSISTOR_STEP, filter_plates, loop_deck, mash_files, preset_codes, ring_step,
                              run_settling, settling_files, waveforms, with_charge_tolerance)
from pumice.measure import response_difference_pct
from pumice.oscillator import VTUNE_STEPS
from pumice.parallel import run_side_by_side
from pumice.pulses import correction_by_sign, division_counts, filter_charge, sign_failures
from pumice.operating_point import ShuntedRunner
from pumice.spice import Runner, SimulationError

LOOP_CHANNEL = (13, 13107)        # N = 13.2 at 250 MHz, 3.3 GHz
LOOP_RUN_NS = 304
CHECK_CYCLES = 10
CHECK_NS = 52
CHECK_STEP_CYCLES = 6             # reference cycles of the check run before its reference is held back
CHECK_STEP_S = 2e-9               # how far it is held back, half a reference cycle
STEP_PS = 100                     # reference advance of the phase-step run
STEP_AT_NS = 100
STEP_SPAN_NS = 200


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
    # the loop runs keep their own start from the behavioural form, so only the oscillator runs take the shunt
    presets_run = partial(preset_codes, ShuntedRunner(corner, jobs=runner.jobs), target)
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

    # The agreement compares the pump, PFD and filter, so its model keeps the middle V-to-I step alone, one run
    # instead of three ahead of the settling runs
    def model_blocks():
        found = blocks.measure(block_runner, corner, VTUNE_STEPS, presets[band][None, :],
                               vtoi_steps=(VTOI_STEPS[1],))
        blocks.measure_pumps(block_runner, found, [trim])
        return found

    # The block runs go one at a time ahead of the settling runs' lead-in, so the bench holds no more
    # than three simulations at once
    block_runner = ShuntedRunner(corner, jobs=1)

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
