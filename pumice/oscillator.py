import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial

import numpy as np

from model.measure import level_dbc
from pumice.decks import FREF, deck, figure, named_waves, with_params
from pumice.parallel import side_by_side
from pumice.measure import fm_sidebands, settled
from pumice.operating_point import ShuntedRunner, op_failed, with_shunt
from pumice.spice import ROOT, Corner, Runner, SimulationError, crossing_corner

# The switched-capacitor reference node and its RC filter, preset from the corner's oscillator run. The
# amplifier's output g between them is left to the operating point: forcing both the input and the output
# of a high-gain loop over-constrains it, and the operating point then failed to converge.
REFERENCE_NODES = ["xs", "f1", "f2", "f3"]
VTUNE_STEPS = [round(0.10 + 0.05 * k, 2) for k in range(9)]
CONTROL_RANGE = (0.15, 0.45)
BANDS = range(8)


# OSCILLATOR TABLE

TABLE_CHECK_S = 45e-9             # end of the second reference window, then one vtune level every 10 ns
TABLE_LEVEL_S = 10e-9
TABLE_CYCLES = 8
REFERENCE_LIMIT_MV = 1.0
START_SWING_V = 0.3
START_RUNS = [(0, 0.10, "ramp"), (7, 0.10, "ramp"), (0, 0.10, "common"), (7, 0.10, "common")]
# The common-mode state the ring latched in at ss before it had a start-up hold
COMMON_MODE_IC = {"0": 0.464, "1": 0.201, "2": 0.464, "3": 0.201}
OSC_JOBS = 8


def reference_move_mv(values):
    """Largest move of a reference node between the deck's two 10 ns windows, in mV."""
    moves = []
    for node in REFERENCE_NODES:
        first, second = values.get(f"ref_{node}_a"), values.get(f"ref_{node}_b")
        if first is None or second is None:
            raise SimulationError(f"no reference window measure for {node}")
        moves.append(abs(second - first))
    return 1e3 * max(moves)


def settle_time(t, columns, window=10e-9, tolerance=1e-3, step=0.5e-9):
    """Earliest end time from which every column's mean over the last window stays within tolerance of
    its mean over the window before, to the end of the record; None if the record never settles."""
    t = np.asarray(t, dtype=float)
    columns = np.atleast_2d(np.asarray(columns, dtype=float))
    if t.ndim != 1 or columns.shape[1] != t.size:
        raise ValueError("settle_time needs one column of samples for each time point")
    if t.size < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(columns)):
        raise ValueError("settle_time needs an increasing time axis and finite samples")
    if t[-1] - t[0] < 2 * window:
        raise ValueError("record shorter than two windows")
    settled = None
    for end in np.arange(t[0] + 2 * window, t[-1] + step / 2, step):
        means = []
        for low, high in ((end - 2 * window, end - window), (end - window, end)):
            grid = np.linspace(low, high, 401)
            means.append([np.mean(np.interp(grid, t, column)) for column in columns])
        quiet = np.max(np.abs(np.subtract(*means))) < tolerance
        if quiet and settled is None:
            settled = end
        elif not quiet:
            settled = None
    return settled


def gain_spread_pct(vtunes, row, span=CONTROL_RANGE):
    """Largest departure of a local slope (between grid points inside span) from the band's average slope
    over span, in percent."""
    vtunes = np.asarray(vtunes, dtype=float)
    row = np.asarray(row, dtype=float)
    if vtunes.shape != row.shape:
        raise ValueError("gain spread needs one value for each vtune")
    inside = (vtunes >= span[0] - 1e-9) & (vtunes <= span[1] + 1e-9)
    v, y = vtunes[inside], row[inside]
    if v.size < 3 or not np.all(np.isfinite(y)):
        raise ValueError("gain spread needs at least three finite points in the control range")
    average = (y[-1] - y[0]) / (v[-1] - v[0])
    if average == 0:
        raise ValueError("gain spread of a flat band")
    local = np.diff(y) / np.diff(v)
    return float(100 * np.max(np.abs(local / average - 1)))


def local_slopes(vtunes, row, span=CONTROL_RANGE):
    """Slope between each pair of adjacent vtune steps over the band's average slope across span, whose
    ends must be steps of the table."""
    vtunes = np.asarray(vtunes, dtype=float)
    row = np.asarray(row, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != row.shape or vtunes.size < 2:
        raise ValueError("local slopes need one value for each of two or more vtune steps")
    if not np.all(np.diff(vtunes) > 0) or not np.all(np.isfinite(row)):
        raise ValueError("local slopes need rising vtune steps and finite values")
    ends = []
    for volts in span:
        found = np.flatnonzero(np.abs(vtunes - volts) < 1e-9)
        if found.size != 1:
            raise ValueError(f"vtune {volts:g} V is not a step of the table")
        ends.append(found[0])
    average = (row[ends[1]] - row[ends[0]]) / (vtunes[ends[1]] - vtunes[ends[0]])
    if average == 0:
        raise ValueError("local slopes of a flat band")
    return np.diff(row) / np.diff(vtunes) / average


# STAIRCASE OF OTHER LEVELS
# The deck's own pwl holds VTUNE_STEPS. For other levels the pwl, the level measures, the tail drain's window
# at the top of the control range and the stop time are written again on the same 10 ns grid.

STAIRCASE_SOURCE = re.compile(r"^Vtn tune_src 0 pwl\(.*\)$", re.MULTILINE)
LEVEL_MEASURES = re.compile(r"(?:^\.meas tran (?:ta\d+|tb\d+|i_ring_\d+_raw|i_ring_\d+) .*\n)+", re.MULTILINE)
TAIL_DRAIN = re.compile(r"^(\.meas tran vrs_top_raw avg v\(xvco\.vrs\)) from=\S+ to=\S+$", re.MULTILINE)
STOP = re.compile(r"^(tran \$&step) \S+ (0 \$&step)$", re.MULTILINE)


def level_end_ns(k):
    return 1e9 * (TABLE_CHECK_S + k * TABLE_LEVEL_S)


def level_measures(k):
    start = level_end_ns(k) - 7
    trigger = start - 1 if k == 0 else start
    return (f".meas tran ta{k} when v(ph0)=v(phb0) rise=1 td={trigger:g}n\n"
            f".meas tran tb{k} when v(ph0)=v(phb0) rise={TABLE_CYCLES + 1} td={trigger:g}n\n"
            f".meas tran i_ring_{k}_raw avg i(Vreg) from={start:g}n to={level_end_ns(k):g}n\n"
            f".meas tran i_ring_{k} param='i_ring_{k}_raw'\n")


def staircase(text, levels):
    """The table deck with its vtune staircase at these levels, one every 10 ns after the reference check."""
    levels = [float(level) for level in levels]
    if len(levels) < 3 or not all(b > a for a, b in zip(levels, levels[1:])):
        raise SimulationError(f"a staircase needs three or more rising levels, got {levels}")
    top = [k for k, level in enumerate(levels) if abs(level - CONTROL_RANGE[1]) < 1e-9]
    if not top:
        raise SimulationError(f"the staircase has no level at {CONTROL_RANGE[1]:g} V for the tail drain")
    for pattern, what in ((STAIRCASE_SOURCE, "Vtn pwl"), (LEVEL_MEASURES, "block of level measures"),
                          (TAIL_DRAIN, "tail drain measure"), (STOP, "tran line")):
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"table deck needs exactly one {what}")

    points = [f"0 {levels[0]:g}"]
    for k in range(1, len(levels)):
        edge = level_end_ns(k - 1)
        points.append(f"{edge:g}n {levels[k - 1]:g} {edge + 0.05:g}n {levels[k]:g}")
    body = text.split("\n", 1)[1]
    text = ("pumice-tile oscillator table, one band, vtune " + " ".join(f"{level:g}" for level in levels)
            + " V\n" + body)
    text = STAIRCASE_SOURCE.sub(lambda _: "Vtn tune_src 0 pwl(" + " ".join(points) + ")", text)
    text = LEVEL_MEASURES.sub(lambda _: "".join(level_measures(k) for k in range(len(levels))), text)
    end = level_end_ns(top[0])
    text = TAIL_DRAIN.sub(lambda match: f"{match.group(1)} from={end - 7:g}n to={end:g}n", text)
    return STOP.sub(lambda match: f"{match.group(1)} {level_end_ns(len(levels) - 1):g}n {match.group(2)}", text)


def band_row(name, values, levels=VTUNE_STEPS):
    """Frequencies (GHz) and tail currents (A) of one table run, after its checks."""
    move = reference_move_mv(values)
    print(f"{name}: reference moved {move:.3f} mV between 25-35 ns and 35-45 ns")
    if move >= REFERENCE_LIMIT_MV:
        raise SimulationError(f"{name}: reference not settled before the first level ({move:.3f} mV)")
    swing = values.get("swing_max", 0.0) - values.get("swing_min", 0.0)
    if swing < START_SWING_V:
        print(f"{name}: latched, ph0 - phb0 {1e3 * swing:.0f} mV peak to peak")
        raise SimulationError(f"{name}: the ring is latched")
    frequencies, currents = [], []
    for k in range(len(levels)):
        if any(key not in values for key in (f"ta{k}", f"tb{k}", f"i_ring_{k}")):
            raise SimulationError(f"{name}: level {k} has no measure")
        first, last = values[f"ta{k}"], values[f"tb{k}"]
        if not first < last <= TABLE_CHECK_S + k * TABLE_LEVEL_S:
            raise SimulationError(f"{name}: level {k} has fewer than {TABLE_CYCLES} cycles in its window")
        frequencies.append(TABLE_CYCLES / (last - first) / 1e9)
        currents.append(abs(values[f"i_ring_{k}"]))
    return np.array(frequencies), np.array(currents)


def vco_table(runner, bands=BANDS, settled=None, details=None, levels=VTUNE_STEPS):
    """Ring frequency against vtune (levels, by default the deck's own VTUNE_STEPS) in each band, one
    staircase run a band.

    settled, a dict, receives the oscillator reference's settled node voltages of the last band run.
    details, a dict, receives the tail currents, the tail drain at 0.45 V and the reference settle times.
    """
    template = deck("vco_table.sp")
    if list(levels) != VTUNE_STEPS:
        template = staircase(template, levels)
    results = runner.run_many([(f"vco_band{band}", with_params(template, band=band)) for band in bands])
    rows, currents = zip(*(band_row(result.name, result.values, levels) for result in results))
    table = np.array(rows)
    # A ring that does not oscillate cleanly gives crossings of noise, so every band must rise step by step
    for band, row in zip(bands, table):
        if not np.all(np.diff(row) > 0):
            listed = " ".join(f"{f:.3f}" for f in row)
            raise SimulationError(f"band {band} does not rise with vtune ({listed} GHz): the ring is not "
                                  "oscillating cleanly, so no table is taken")
    if settled is not None:
        settled.update({node: results[-1].value(f"preset_{node}") for node in REFERENCE_NODES})
    if details is not None:
        details["currents"] = np.array(currents)
        details["tail_drain_v"] = np.array([result.value("vrs_top") for result in results])
        details["settle_s"] = [settle_time(*reference_record(result)) for result in results]
        details["cpu_s"] = [result.cpu_s for result in results]
    return np.array(levels), table


def reference_record(result):
    data = result.table("reference.txt")
    if data.shape[1] != 2 * len(REFERENCE_NODES):
        raise SimulationError(f"{result.name}: reference.txt has {data.shape[1]} columns")
    return data[:, 0], data[:, 1::2].T


def common_mode_start(text):
    """The start-up deck with the ring forced into its common-mode state and the bias already up."""
    ramp = "Iib vdd ibias pwl(0 {0.1u/rspread} 0.2n {0.1u/rspread} 2.2n {10u/rspread})"
    if ramp not in text or "\n.control\n" not in text:
        raise SimulationError("start-up deck has no bias ramp or control block to edit")
    ic = " ".join(f"v({side}{stage})={value}" for stage, value in COMMON_MODE_IC.items()
                  for side in ("ph", "phb"))
    text = text.replace(ramp, "Iib vdd ibias {10u/rspread}")
    return text.replace("\n.control\n", f"\n.ic {ic}\n\n.control\n", 1)


def vco_start(runner):
    """Start-up runs from a ramped bias and from the forced common-mode state; worst swing by 20 ns."""
    template = deck("vco_start.sp")
    jobs = []
    for band, vtune, mode in START_RUNS:
        text = with_params(template, band=band, vtune=vtune)
        jobs.append((f"vco_start_{mode}_b{band}", common_mode_start(text) if mode == "common" else text))
    worst, latched = None, []
    for result in runner.run_many(jobs):
        values = result.values
        start = values.get("start_max", 0.0) - values.get("start_min", 0.0)
        late = values.get("swing_max", 0.0) - values.get("swing_min", 0.0)
        release = values.get("t_release")
        move = reference_move_mv(values)
        settle = settle_time(*reference_record(result))
        state = "oscillating" if min(start, late) >= START_SWING_V and release is not None else "latched"
        print(f"{result.name}: {state}, ph0 - phb0 {1e3 * start:.0f} mV peak to peak at 16-20 ns and "
              f"{1e3 * late:.0f} mV at 56-60 ns, hold released at "
              + ("none" if release is None else f"{1e9 * release:.2f} ns")
              + f", reference moved {move:.3f} mV by 60 ns, settled "
              + ("never" if settle is None else f"at {1e9 * settle:.1f} ns")
              + f", CPU {result.cpu_s:.0f} s")
        if state == "latched":
            latched.append(result.name)
        if move >= REFERENCE_LIMIT_MV:
            raise SimulationError(f"{result.name}: reference not settled by 60 ns ({move:.3f} mV)")
        worst = start if worst is None else min(worst, start)
    if latched:
        raise SimulationError("latched: " + ", ".join(latched))
    return worst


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


def oscillator_figures(corner):
    """Start-up runs and the table at this corner, with the range figures; returns the table."""
    oscillator = ShuntedRunner(corner, jobs=OSC_JOBS)
    details = {}
    try:
        # the table needs nothing from the start-up runs, so both go at once
        swing, (vtunes, table) = side_by_side([partial(vco_start, oscillator),
                                               partial(vco_table, oscillator, details=details)])
        figure("osc_start_swing_mv", 1e3 * swing)
    finally:
        figure("osc_cpu_s", oscillator.cpu_s)
    fmin, fmax, overlap, span_min, span_max = range_figures(vtunes, table)
    np.savetxt(corner.folder / "vco_table.csv", np.column_stack([vtunes, table.T]), delimiter=",",
               header="vtune_v," + ",".join(f"band{b}_ghz" for b in BANDS))
    for band, row, current in zip(BANDS, table, details["currents"]):
        print(f"band {band}: " + " ".join(f"{f:.3f}" for f in row) + " GHz, tail "
              + " ".join(f"{1e6 * i:.0f}" for i in current) + " uA")
    figure("osc_fmin_ghz", fmin)
    figure("osc_fmax_ghz", fmax)
    figure("osc_overlap_pct", overlap)
    figure("osc_span_min", span_min)
    figure("osc_span_max", span_max)
    figure("osc_gain_spread_pct", max(gain_spread_pct(vtunes, row) for row in table))
    figure("osc_current_gain_spread_pct", max(gain_spread_pct(vtunes, row) for row in details["currents"]))
    figure("osc_tail_drain_min_v", min(details["tail_drain_v"]))
    unsettled = [band for band, settle in zip(BANDS, details["settle_s"]) if settle is None]
    if unsettled:
        raise SimulationError(f"reference never settled in band runs {unsettled}")
    figure("osc_ref_settle_ns", 1e9 * max(details["settle_s"]))
    figure("osc_table_cpu_s", sum(details["cpu_s"]))
    return vtunes, table


# FAST AND HOT CROSSING AT HIGH SUPPLY

# Sign-off's fast corner is cold, where the ring is slowest, so the bottom of the range is also judged here,
# where the ring's current is highest
FAST_HOT = {"process": "ff", "vdd": 0.735, "temp": 110.0, "rspread": 0.8, "cspread": 0.8}
RANGE_BANDS = (0, 7)

# SLOW AND COLD CROSSING AT LOW SUPPLY
# Sign-off's slow corner is hot. The table's steps close in above 0.40 V to give the local slope at 0.45 V,
# and end at 0.46 V, just past the control range.
SLOW_COLD = {"process": "ss", "vdd": 0.665, "temp": -40.0, "rspread": 1.2, "cspread": 1.2}
TOP_STEPS = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.42, 0.44, 0.45, 0.46]


def bench_vco_fast_hot(corner):
    crossing = crossing_corner(corner, FAST_HOT, "ff_hot_high")
    print(f"{crossing.name}: ff models, {crossing.vdd:g} V, {crossing.temp:g} C, rspread {crossing.rspread:g}, "
          f"cspread {crossing.cspread:g}")
    runner = ShuntedRunner(crossing, jobs=len(RANGE_BANDS))
    try:
        vtunes, table = vco_table(runner, RANGE_BANDS)
    finally:
        print(f"{crossing.name}: CPU of the ngspice runs {runner.cpu_s:.0f} s")
    for band, row in zip(RANGE_BANDS, table):
        print(f"band {band}: " + " ".join(f"{f:.4f}" for f in row) + " GHz at vtune "
              + " ".join(f"{v:.2f}" for v in vtunes) + " V")
    fmin, fmax = range_figures(vtunes, table)[:2]
    figure("osc_fmin_ghz", fmin)
    figure("osc_fmax_ghz", fmax)


# RING'S OWN SIDEBANDS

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
    t, waves = named_waves(result, "sidebands.txt", SIDEBAND_COLUMNS)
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


def sideband_run(runner, name, text):
    """One sideband run, and the same deck with a shunt on every node where it has no operating point.

    At ff ngspice found no operating point on the oscillator's bias input in band 3 at 0.2825 and 0.285 V,
    though 0.280 and 0.290 V converged, so the solver misses a DC state there. The fallback is fixed, so a
    deck always takes the same path.
    """
    try:
        return runner.run(name, text)
    except SimulationError:
        if not op_failed(runner, name):
            raise
    print(f"{name}: no operating point, run again with 10 Gohm from every node to ground")
    return runner.run(f"{name}_shunt", with_shunt(text))


def sideband_runs(runner, band, vtune, duties=DUTIES, periods=FIT_PERIODS, prefix="ring", channel=None):
    """Both duties side by side; prints each duty's figures and returns duty to Sidebands.

    channel, an integer N, goes into the run names, so that two channels in one band keep their own folders.
    """
    run = f"sidebands_b{band}" if channel is None else f"sidebands_n{channel}_b{band}"
    jobs = [(f"{run}_{duty_label(duty)}", sideband_deck(band, vtune, duty, periods)) for duty in duties]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: sideband_run(runner, *job), jobs))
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
