import time
from functools import partial

import numpy as np

from pumice import blocks as block_benches
from model import figures
from model.loop import TREF
from model.measure import average_frequency, worst
from model.calibration import trimmed_rc
from model.startup import COUNT_PHASES, retune, start_up, timer_count
from pumice import noise_bench, oscillator, ring_sidebands
from pumice.decks import figure
from pumice.filter_bench import report
from pumice.operating_point import ShuntedRunner
from pumice.pump_tables import mismatch_figures
from pumice.parallel import side_by_side
from pumice.spice import Runner, SimulationError, crossing_corner

MISMATCH_SEEDS = range(1, 9)
JITTER_CORNERS = ("ss",)
SLOW_COLD_JOBS = 8
TOP_SLOPES_FROM_V = 0.40


def codes_in_use(blocks):
    """Every trim code that start-up or a retune picks for the model's channels, and code 8."""
    codes = {8}
    ratios = set(figures.RATIOS) | {hz / figures.FREF for pair in figures.SETTLING_STEPS for hz in pair}
    ratios |= {0.5 * (start + target) / figures.FREF for start, target in figures.SETTLING_STEPS}
    for ratio in sorted(ratios):
        for phases in COUNT_PHASES.values():
            calibration = start_up(blocks, ratio, phases)
            codes.add(calibration.trim)
            for end in figures.band_ends(blocks, calibration):
                codes.add(retune(calibration, end).trim)
            for other in ratios:
                moved = retune(calibration, other)
                if moved is not None and abs(other / ratio - 1) < 0.15:
                    codes.add(moved.trim)
    return sorted(codes)


def commit():
    import subprocess

    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def write_settling(path, loop, step_time, target_hz, label):
    record = loop.record
    when, frequency = average_frequency(record.cycle_start, record.ring_phase)
    ppm = np.full(len(record.cycle_start), np.nan)
    ppm[len(record.cycle_start) - len(frequency):] = 1e6 * (frequency / target_hz - 1)
    vtune = np.mean(np.array(record.vtune), axis=1)
    times = np.array(record.cycle_start) - step_time
    rows = np.column_stack([1e9 * times, vtune, ppm])
    with open(path, "w") as handle:
        handle.write(f"# model settling run (pumice/model_bench.py), {label}, commit {commit()}\n")
        handle.write("time_ns,vtune_v,average_error_ppm\n")
        np.savetxt(handle, rows, delimiter=",", fmt="%.6g")


def run(runner, corner, vtunes, table_ghz):
    """The phase-domain model on this corner's block tables; prints the model bench's figures."""
    # BLOCK TABLES THE MODEL TAKES
    blocks = block_benches.measure(runner, corner, vtunes, table_ghz)
    for bench_name, prefix in (("pfd", "pfd"), ("cp", "cp")):
        for key, value in blocks.values[bench_name].items():
            figure(f"{prefix}_{key}", value)
    figure("rc_timer_cycles", blocks.rc_cycles)
    count, code = timer_count(blocks.rc_cycles), blocks.ctrims[0]
    after = trimmed_rc(blocks.rspread, blocks.cspread, code)
    print(f"RC timer {blocks.rc_cycles:.2f} reference cycles, counted {count}, ctrim {code}, "
          f"filter R C after trim {after:.3f} of nominal")
    figure("rc_timer_count", count)
    figure("ctrim", code)
    figure("rc_after_trim", after)
    for name, volts in blocks.taps.items():
        figure(f"tap_{name}_mv", 1e3 * volts)
    # the filter from the netlist and the V-to-I pole; a filter that misses its AC run ends the model here
    report(blocks)
    blocks.check_filter()
    codes = codes_in_use(blocks)
    print("pump tables at trim codes " + " ".join(str(code) for code in codes))
    block_benches.measure_pumps(runner, blocks, codes)
    figure("icp_code8_ua", 1e6 * blocks.pump(8).currents(0.30)[0])

    sections = [("bandwidth and phase margin", dynamics, (blocks,), (ValueError,)),
                ("settling", settling, (blocks, corner), (ValueError,)),
                ("reference spur", spur, (runner, blocks), (ValueError,))]
    # The noise runs are made at ss alone, where the jitter row is judged. A failed noise deck prints its
    # ngspice error, which voids the whole run under signoff, and at tt and ff they failed in the CI run
    # of 1326eae (doc/failures, Noise estimate at tt and ff voided the model bench).
    if corner.name in JITTER_CORNERS:
        noise_runner = Runner(corner, jobs=runner.jobs)
        sections.append(("random jitter", jitter, (noise_runner, corner, blocks), (ValueError, SimulationError)))

    # The sections share no runs, so they go side by side. The noise runs keep a runner of their own, whose
    # CPU time is the noise section's alone.
    def attempt(name, section, arguments, expected):
        try:
            section(*arguments)
        except expected as error:
            print(f"{name}: no figure, {error}")

    side_by_side([partial(attempt, *entry) for entry in sections])
    return blocks


def dynamics(blocks):
    points, failures = figures.dynamics(blocks)
    for point in points:
        if point.case == "typical":
            print(f"ratio {point.ratio:6.3f}: band {point.band}, trim {point.trim}, ctrim {point.ctrim}, "
                  f"vtune {point.vtune:.3f} V, bandwidth {point.bandwidth_hz / 1e6:.2f} MHz, "
                  f"phase margin {point.phase_margin_deg:.1f} deg")
    for ratio, case, reason in failures:
        print(f"ratio {ratio:g} ({case}): no lock, {reason}")
    outside = [p for p in points if not figures.CONTROL_RANGE[0] - 1e-6 <= p.vtune <= figures.CONTROL_RANGE[1] + 1e-6]
    for point in outside:
        print(f"ratio {point.ratio:.3f} ({point.case}) locks at vtune {point.vtune:.3f} V, outside the control range")
    bandwidths = [p.bandwidth_hz for p in points]
    low = min(points, key=lambda p: p.bandwidth_hz)
    high = max(points, key=lambda p: p.bandwidth_hz)
    margin = min(points, key=lambda p: p.phase_margin_deg)
    print(f"least bandwidth at ratio {low.ratio:.3f} ({low.case}), greatest at {high.ratio:.3f} ({high.case}), "
          f"least margin at {margin.ratio:.3f} ({margin.case})")
    figure("bw_min_mhz", 0.0 if failures else min(bandwidths) / 1e6)
    figure("bw_max_mhz", max(bandwidths) / 1e6)
    figure("pm_min_deg", 0.0 if failures else margin.phase_margin_deg)
    figure("cal_failures", len(failures))
    return points


def settling(blocks, corner):
    times, loops = {}, {}
    for start_hz, target_hz in figures.SETTLING_STEPS:
        try:
            times[start_hz, target_hz], loops[start_hz, target_hz] = figures.settling_step(blocks, start_hz, target_hz)
            print(f"step {start_hz / 1e9:g} to {target_hz / 1e9:g} GHz: "
                  f"settled in {times[start_hz, target_hz] * 1e6:.3f} us")
        except ValueError as error:
            times[start_hz, target_hz] = None
            print(f"step {start_hz / 1e9:g} to {target_hz / 1e9:g} GHz: {error}")
    start_hz, target_hz = worst(times)
    if times[start_hz, target_hz] is None:
        print("settle_us: a step did not settle, so no settling time is given")
    else:
        target = figures.exact_ratio(target_hz / figures.FREF) * figures.FREF
        write_settling(corner.folder / "model_settling.csv", loops[start_hz, target_hz], figures.PRE_STEP_CYCLES * TREF,
                       target, f"corner {corner.name}, step {start_hz / 1e9:g} to {target_hz / 1e9:g} GHz, "
                       f"exact division, within 20 ppm after {times[start_hz, target_hz] * 1e6:.3f} us")
        figure("settle_us", times[start_hz, target_hz] * 1e6)

    settled, entered = [], []
    for start_hz, target_hz in figures.SETTLING_STEPS:
        label = f"step {start_hz / 1e9:g} to {target_hz / 1e9:g} GHz with the MASH"
        loop = None
        try:
            seconds, loop = figures.settling_step(blocks, start_hz, target_hz, with_mash=True)
            settled.append(seconds)
            print(f"{label}: {seconds * 1e6:.3f} us")
        except figures.NotSettled as error:
            loop = error.loop
            print(f"{label}: {error}")
        except ValueError as error:
            print(f"{label}: {error}")
        if loop is not None and loop.first_within is not None:
            entered.append(loop.first_within)
            print(f"{label}: first within 20 ppm after {loop.first_within * 1e6:.3f} us")
    figure("settle_mash_steps_settled", len(settled))
    if len(settled) == len(figures.SETTLING_STEPS):
        figure("settle_mash_us", max(settled) * 1e6)
    if len(entered) == len(figures.SETTLING_STEPS):
        figure("settle_mash_first_us", max(entered) * 1e6)
    peak, rms = figures.mash_wander(blocks)
    print(f"MASH wander of the 64-cycle average at N = {figures.WANDER_CHANNEL}: peak {peak:.1f} ppm, rms {rms:.1f} ppm")
    figure("mash_wander_ppm", peak)
    figure("mash_wander_rms_ppm", rms)


def spur_ratio(corner, netlist):
    """The integer channel whose ring sidebands are worst at this corner, from the committed table, and the
    table's row there.

    The table must have been measured on this run's netlist (the subcircuits the sideband deck uses) and deck:
    its input digest is recomputed from them, and a table that differs gives no channel.
    """
    try:
        table = ring_sidebands.read_table()
        own = ring_sidebands.check_inputs(table, netlist)
        chosen = ring_sidebands.worst_channel(table, corner)
    except ring_sidebands.TableError as error:
        raise ValueError(f"no spur channel, {error}") from None
    print(f"ring sideband table's input digest sha256:{own.digest[:16]} is this run's (subcircuits "
          f"{', '.join(own.cells)}, deck benches/{ring_sidebands.DECK})")
    print(f"spur channel N = {chosen.n} from the ring's sideband table: band {chosen.band}, vtune "
          f"{chosen.vtune_v:.4f} V, {chosen.worst_dbc():.2f} dBc at {ring_sidebands.tone_name(*chosen.worst_tone())}")
    return chosen.n, chosen


def spur(runner, blocks):
    _, levels = figures.worst_spur_ratio(blocks)
    for n, level in levels.items():
        print(f"vtune sideband, nominal pump, N = {n}: {level:.1f} dBc")
    # the run's own netlist, $SIGNOFF_NETLIST as the runner read it
    ratio, row = spur_ratio(blocks.corner, runner.inputs["cells.spice"])
    calibration, vtune = figures.spur_channel(blocks, float(ratio))
    print(f"spur channel N = {ratio} in this run's calibration: band {calibration.band}, vtune {vtune:.4f} V "
          f"(table: band {row.band}, vtune {row.vtune_v:.4f} V)")
    code = calibration.trim

    # RING'S OWN SIDEBANDS AT THE SPUR CHANNEL
    # The reference's duty is not held to 50%, so the ring's part is the worse of the two duties.
    try:
        found = oscillator.sideband_runs(runner, calibration.band, vtune)
    except SimulationError as error:
        raise ValueError(f"sideband runs: {error}") from None
    # The table chose the channel by its highest level there, which must be this run's within CHECK_DB
    compared, off = ring_sidebands.level_check(row, found)
    for line in compared:
        print(line)
    if off:
        raise ValueError(f"the ring's sidebands at N = {ratio} are off the ring's sideband table by more than "
                         f"{ring_sidebands.CHECK_DB:g} dB ({'; '.join(off)}), so the table's worst channel may not "
                         "be this circuit's; run make ring-sidebands")
    blocks.ring_fm = oscillator.worse_duty(found)

    # PUMP MISMATCH SEEDS
    print(f"mismatch seeds at N = {ratio}, trim code {code}")
    seeded = block_benches.measure_seeds(runner, blocks, code, MISMATCH_SEEDS)
    figure("cp_mismatch_worst_pct", mismatch_figures(seeded))
    spurs = {seed: figures.spur(blocks, float(ratio), seed) for seed in MISMATCH_SEEDS}
    for seed, sideband in spurs.items():
        print(f"spur, mismatch seed {seed}: {sideband.dbc:.1f} dBc at {sideband.harmonic} fref "
              f"(vtune {sideband.vtune_dbc:.1f}, ring {sideband.ring_dbc:.1f} dBc)")
    seed = worst({seed: sideband.dbc for seed, sideband in spurs.items()})
    print(f"worst spur from mismatch seed {seed}")
    figure("spur_dbc", spurs[seed].dbc)
    figure("spur_vtune_dbc", spurs[seed].vtune_dbc)
    figure("spur_ring_dbc", spurs[seed].ring_dbc)
    figure("spur_harmonic", spurs[seed].harmonic)
    figure("spur_ratio", ratio)
    figure("spur_band", calibration.band)
    figure("spur_vtune_v", vtune)


def jitter(runner, corner, blocks):
    ratio = noise_bench.CHANNEL[0] + noise_bench.CHANNEL[1] / 65536
    calibration = figures.channel(blocks, ratio)
    gain, vtune = figures.loop_gain(blocks, ratio, calibration)
    pump = noise_bench.pump_setting(blocks, calibration)
    print(f"jitter channel N = {ratio:.4f}: band {calibration.band}, trim {calibration.trim}, "
          f"ctrim {calibration.ctrim}, vtune {vtune:.3f} V, bandwidth {gain.bandwidth_hz() / 1e6:.2f} MHz, "
          f"PFD reset pulse {pump.reset * 1e12:.1f} ps")
    noise_bench.jitter_figures(runner, corner, gain, calibration.band, vtune, pump)


def bench_model(corner):
    runner = ShuntedRunner(corner, jobs=8)
    vtunes, table = oscillator.oscillator_figures(corner)

    # PHASE-DOMAIN MODEL ON THIS CORNER'S BLOCK TABLES
    # Pump tables are run only at the trim codes the model's calibrations choose, and the mismatch seeds
    # only at the spur channel's code, since the pump runs are most of the bench's CPU after the oscillator.
    started = time.monotonic()
    try:
        run(runner, corner, vtunes, table)
    finally:
        figure("model_part_wall_s", time.monotonic() - started)


# SLOW AND COLD CROSSING AT LOW SUPPLY

def top_slopes(vtunes, table):
    """Prints each band's local slopes over its average above TOP_SLOPES_FROM_V; returns the least slope ratio
    of the step that ends at the top of the control range."""
    top = int(np.flatnonzero(np.abs(vtunes - figures.CONTROL_RANGE[1]) < 1e-9)[0]) - 1
    ratios = []
    for band, row in enumerate(table):
        slopes = oscillator.local_slopes(vtunes, row)
        shown = [k for k in range(len(slopes)) if vtunes[k] >= TOP_SLOPES_FROM_V - 1e-9]
        print(f"band {band}: local slope over the 0.15-0.45 V average "
              + ", ".join(f"{slopes[k]:.3f} at {vtunes[k]:.2f}-{vtunes[k + 1]:.2f} V" for k in shown))
        ratios.append(slopes[top])
    return min(ratios)


def bench_model_slow_cold(corner):
    crossing = crossing_corner(corner, oscillator.SLOW_COLD, "ss_cold_low")
    print(f"{crossing.name}: ss models, {crossing.vdd:g} V, {crossing.temp:g} C, rspread {crossing.rspread:g}, "
          f"cspread {crossing.cspread:g}, wireload {crossing.wireload:g}")
    # No deck of the oscillator finds an operating point here without the shunt (failure note "vco and outbuf:
    # no operating point at ss and -40 °C")
    runner = ShuntedRunner(crossing, jobs=SLOW_COLD_JOBS)
    try:
        # OSCILLATOR TABLE ON TRANSISTORS
        vtunes, table = oscillator.vco_table(runner, levels=oscillator.TOP_STEPS)
        for band, row in enumerate(table):
            print(f"band {band}: " + " ".join(f"{f:.4f}" for f in row) + " GHz at vtune "
                  + " ".join(f"{v:.2f}" for v in vtunes) + " V")
        np.savetxt(crossing.folder / "vco_table.csv", np.column_stack([vtunes, table.T]), delimiter=",",
                   header="vtune_v," + ",".join(f"band{b}_ghz" for b in range(len(table))))
        figure("top_slope_ratio_min", top_slopes(vtunes, table))

        # BLOCK TABLES
        blocks = block_benches.measure(runner, crossing, vtunes, table)
        print(f"RC timer {blocks.rc_cycles:.2f} reference cycles, ctrim {blocks.ctrims[0]}")
        report(blocks)
        blocks.check_filter()
        codes = codes_in_use(blocks)
        print("pump tables at trim codes " + " ".join(str(code) for code in codes))
        block_benches.measure_pumps(runner, blocks, codes)
    finally:
        print(f"{crossing.name}: CPU of the ngspice runs {runner.cpu_s:.0f} s")

    # LOOP DYNAMICS
    points = dynamics(blocks)
    for label, point in (("least bandwidth", min(points, key=lambda p: p.bandwidth_hz)),
                         ("greatest bandwidth", max(points, key=lambda p: p.bandwidth_hz)),
                         ("least phase margin", min(points, key=lambda p: p.phase_margin_deg))):
        print(f"{label}: ratio {point.ratio:.3f} ({point.case}), band {point.band}, trim {point.trim}, "
              f"ctrim {point.ctrim}, vtune {point.vtune:.3f} V, bandwidth {point.bandwidth_hz / 1e6:.3f} MHz, "
              f"phase margin {point.phase_margin_deg:.2f} deg")
