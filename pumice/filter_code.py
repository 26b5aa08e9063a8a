from dataclasses import dataclass
from functools import partial

from model.calibration import rc_trim
from model.startup import timer_count
from pumice.decks import deck, figure, with_finish
from pumice.parallel import run_side_by_side
from pumice.spice import Runner, SimulationError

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
