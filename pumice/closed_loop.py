import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.phase import phase_errors
from pumice.decks import text_stop
from pumice.loop_runs import run_settling, waveforms
from pumice.measure import edges
from pumice.spice import SimulationError

TREF = 4e-9
EDGE_S = 20e-12
REFERENCE_LINE = re.compile(r"^vref\s+refsrc\s+0\s+.*$", re.MULTILINE | re.IGNORECASE)


# REFERENCE SOURCE

def reference_pwl(delay, stop, step_at=None, advance=0.0, vdd="{vdd}"):
    """A 250 MHz reference as one PWL source whose edges arrive `advance` earlier from the first cycle at
    or after `step_at`.

    The baseline and the stepped run of a phase-step response use this same source, so the two runs are
    the same deck up to the step.
    """
    if delay < EDGE_S or stop <= delay:
        raise ValueError(f"reference delay {delay!r} and stop {stop!r} leave no cycle")
    points = [(0.0, 0)]
    start = delay
    while start < stop:
        shift = advance if step_at is not None and start >= step_at else 0.0
        rise = start - shift
        fall = rise + TREF / 2 - EDGE_S
        points += [(rise, 0), (rise + EDGE_S, 1), (fall, 1), (fall + EDGE_S, 0)]
        start += TREF
    body = " ".join(f"{time * 1e9:.6f}n {vdd if high else 0}" for time, high in points)
    return f"vref refsrc 0 pwl({body})"


def with_reference(text, line):
    if len(REFERENCE_LINE.findall(text)) != 1:
        raise SimulationError("deck needs exactly one reference source vref refsrc 0")
    return REFERENCE_LINE.sub(lambda _: line, text)


# PHASE-STEP RESPONSE

def cycle_errors(waves, vdd):
    """Per reference cycle: its index, its edge time and the divider edge minus that reference edge."""
    ref = edges(waves["t"], waves["ref"], vdd / 2)
    div = edges(waves["t"], waves["div"], vdd / 2)
    when, error, index = phase_errors(ref, div, TREF)
    return index, when, error


def step_response(baseline, stepped, vdd, step_at, span):
    """Phase error of the stepped run less the baseline's, per reference cycle from the step over `span`.

    Pairing the runs cycle by cycle removes the start-up transient and the modulator's quantisation,
    which the two runs share. The phase error is the divider edge minus the reference edge, so a
    reference advanced by a step starts the response at plus the step, with the divider late.
    """
    base_index, base_when, base_error = cycle_errors(baseline, vdd)
    step_index, _, step_error = cycle_errors(stepped, vdd)
    shared, base_at, step_at_index = np.intersect1d(base_index, step_index, return_indices=True)
    times = base_when[base_at] - step_at
    keep = (times >= -TREF / 2) & (times <= span + TREF / 2)
    if np.count_nonzero(times[keep] >= 0) < 2 or times[keep][-1] < span - TREF:
        raise SimulationError(f"the runs cover {times[keep][-1] * 1e9 if keep.any() else 0:.0f} ns of the "
                              f"{span * 1e9:.0f} ns after the step")
    slips = np.diff(shared[keep]) != 1
    if np.any(slips):
        raise SimulationError("a cycle is missing from one run after the step: the loop slipped")
    response = step_error[step_at_index] - base_error[base_at]
    return times[keep], response[keep]


def phase_step_response(runner, corner, deck, files, step_ps=100, at_ns=400, span_ns=200, delay_ns=0.6,
                        netlist_edit=None, baseline=None):
    """Per-cycle phase-error response of a loop deck to a reference advanced by `step_ps` at `at_ns`.

    `deck` is a loop deck (benches/loop.sp as the loop bench writes it, whole transistor or settling form)
    that runs at least to at_ns + span_ns. A baseline run of the same deck without the step is made beside
    it unless `baseline`, the waveforms of such a run, is given. Returns times from the step (s) and the
    phase error difference (s).
    """
    stop = float(text_stop(deck).rstrip("n")) * 1e-9
    at, span = at_ns * 1e-9, span_ns * 1e-9
    if stop < at + span + TREF:
        raise SimulationError(f"the deck stops at {stop * 1e9:.0f} ns, before the step's {span_ns} ns are over")
    stepped_deck = with_reference(deck, reference_pwl(delay_ns * 1e-9, stop, at, advance=step_ps * 1e-12))
    jobs = [("step_response", stepped_deck)]
    if baseline is None:
        jobs.append(("step_baseline", with_reference(deck, reference_pwl(delay_ns * 1e-9, stop))))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_settling, runner, name, text, files, netlist_edit) for name, text in jobs]
        runs = [future.result() for future in futures]
    stepped = waveforms(*runs[0])
    baseline = baseline if baseline is not None else waveforms(*runs[1])
    return step_response(baseline, stepped, corner.vdd, at, span)
