import argparse
import math
import sys
import time

import numpy as np

from model.measure import level_dbc
from pumice.bench import FREF, REFERENCE_NODES, deck, figure, with_params
from pumice.measure import fm_sidebands, settled
from pumice.spice import ROOT, Corner, Runner, SimulationError

FIT_START_NS = 45                 # the reference settles by 38 ns at tt and ff and by 42 ns at ss in band 5
FIT_PERIODS = 8                   # whole reference periods, never fewer
MIN_FIT_PERIODS = 8
HARMONICS = 2
DUTIES = (0.50, 0.45)             # ref_clk high time as a share of the period
SETTLE_WINDOW_S = 10e-9
SETTLE_LIMIT_V = 1e-3
MIN_SWING_V = 0.3
SIDEBAND_COLUMNS = ["dif"] + REFERENCE_NODES
BLOCKS = ("bias", "ldo", "vco", "outbuf")
HARMONIC_NAMES = {1: "fref", 2: "2fref"}


def duty_label(duty):
    return f"d{round(100 * duty)}"


def sideband_deck(band, vtune, duty, periods=FIT_PERIODS, start_ns=FIT_START_NS):
    if not isinstance(periods, int) or periods < MIN_FIT_PERIODS:
        raise SimulationError(f"the fit needs at least {MIN_FIT_PERIODS} whole reference periods, got {periods!r}")
    if not 0.2 <= duty <= 0.8:
        raise SimulationError(f"ref_clk duty {duty!r} is outside 0.2 to 0.8")
    stop = start_ns + 1e9 * periods / FREF
    save = start_ns - 1e9 * (2 * SETTLE_WINDOW_S + 1 / FREF) - 1
    return with_params(deck("vco_sidebands.sp"), band=band, vtune=f"{vtune:.4f}", duty=f"{duty:.4f}",
                       tstop=f"{stop:g}n", tsave=f"{save:g}n")


def reference_settled(t, v, end, period=1 / FREF):
    """settled() on the node's mean over the last reference period.

    At 45% duty f1 carries a reference-rate ripple whose share in a 10 ns window, two and a half periods,
    moves the window's mean by 1.2 mV at tt although the node has settled. The node is therefore averaged
    over one whole period before the two windows are compared.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    first = end - 2 * SETTLE_WINDOW_S - period
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or t[0] > first + 1e-15 or t[-1] < end:
        raise ValueError(f"the reference record does not hold one period and two {SETTLE_WINDOW_S:.3g} s "
                         f"windows before {end:.4g} s")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("the reference record's time must rise and its values be finite")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (v[1:] + v[:-1]))])
    grid = np.linspace(first + period, end, 50 * int(round(2 * SETTLE_WINDOW_S / period)) + 1)
    running = (np.interp(grid, t, integral) - np.interp(grid - period, t, integral)) / period
    return settled(grid, running, end, SETTLE_WINDOW_S, SETTLE_LIMIT_V)


def fit_sidebands(result, periods=FIT_PERIODS, start_ns=FIT_START_NS):
    """Reference settling and swing checks, then the ring's FM index at fref and 2 fref."""
    data = result.table("sidebands.txt")
    if data.shape[1] != 2 * len(SIDEBAND_COLUMNS):
        raise SimulationError(f"{result.name}: sidebands.txt has {data.shape[1]} columns, "
                              f"expected {2 * len(SIDEBAND_COLUMNS)}")
    t = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(SIDEBAND_COLUMNS)}
    start = start_ns * 1e-9

    # REFERENCE SETTLED BEFORE THE FIT
    worst = 0.0
    for node in REFERENCE_NODES:
        try:
            still, change = reference_settled(t, waves[node], start)
        except ValueError as error:
            raise SimulationError(f"{result.name}: {error}") from None
        worst = max(worst, abs(change))
        if not still:
            raise SimulationError(f"{result.name}: reference node {node} moved {1e3 * change:.2f} mV between "
                                  "the two 10 ns windows before the fit, so it has not settled")

    # RING SWING AND FIT
    window = t >= start
    swing = np.ptp(waves["dif"][window]) if np.any(window) else 0.0
    if swing < MIN_SWING_V:
        raise SimulationError(f"{result.name}: ph0 - phb0 swings {1e3 * swing:.0f} mV peak to peak, so the ring "
                              "is latched or not oscillating")
    try:
        found = fm_sidebands(t, waves["dif"], 0.0, FREF, start, periods, HARMONICS)
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None
    return found, 1e3 * worst


def sideband_runs(runner, band, vtune, duties=DUTIES, periods=FIT_PERIODS, prefix="ring"):
    """Both duties side by side; prints each duty's figures and returns duty to Sidebands."""
    jobs = [(f"sidebands_b{band}_{duty_label(duty)}", sideband_deck(band, vtune, duty, periods)) for duty in duties]
    results = runner.run_many(jobs)
    found = {}
    for duty, result in zip(duties, results):
        sidebands, move_mv = fit_sidebands(result, periods)
        label = duty_label(duty)
        print(f"{result.name}: band {band}, vtune {vtune:.3f} V, ref_clk duty {100 * duty:.0f}%, "
              f"{sidebands.mean / 1e9:.4f} GHz, reference moved {move_mv:.3f} mV, CPU {result.cpu_s:.0f} s")
        for harmonic, name in HARMONIC_NAMES.items():
            figure(f"{prefix}_{name}_index_{label}", sidebands.index[harmonic - 1])
            figure(f"{prefix}_{name}_dbc_{label}", sidebands.level_dbc(harmonic))
        figure(f"{prefix}_cpu_s_{label}", result.cpu_s)
        found[duty] = sidebands
    return found


def worse_duty(found):
    """Modulation index at each harmonic, the larger of the duties'."""
    if not found:
        raise ValueError("no sideband runs to take the worse duty of")
    counts = {len(sidebands.index) for sidebands in found.values()}
    if len(counts) != 1:
        raise ValueError("the duties' fits hold different numbers of harmonics")
    index = {}
    for harmonic in range(1, counts.pop() + 1):
        values = [sidebands.index[harmonic - 1] for sidebands in found.values()]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"a modulation index at harmonic {harmonic} is not a finite positive number")
        index[harmonic] = max(values)
    return index


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.oscillator")
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--vtune", type=float, default=0.25)
    parser.add_argument("--periods", type=int, default=FIT_PERIODS)
    arguments = parser.parse_args(argv[1:])

    folder = ROOT / "build" / "sidebands" / arguments.corner
    corner = Corner.from_limits(arguments.corner, folder)
    missing = [block for block in BLOCKS if not (ROOT / "build" / "netlist" / f"{block}.spice").exists()]
    if missing:
        print(f"netlists missing ({', '.join(missing)}): run make netlists", file=sys.stderr)
        return 1
    corner.netlist.write_text("".join((ROOT / "build" / "netlist" / f"{block}.spice").read_text()
                                      for block in BLOCKS))
    runner = Runner(corner, jobs=2)
    started = time.monotonic()
    status = 1
    try:
        found = sideband_runs(runner, arguments.band, arguments.vtune, periods=arguments.periods)
        for harmonic, index in worse_duty(found).items():
            figure(f"ring_{HARMONIC_NAMES[harmonic]}_dbc_worse_duty", level_dbc(index))
        status = 0
    except (SimulationError, ValueError) as error:
        print(f"sideband runs failed at {arguments.corner}: {error}", file=sys.stderr)
    finally:
        figure("sidebands_cpu_s", runner.cpu_s)
        figure("sidebands_wall_s", time.monotonic() - started)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
