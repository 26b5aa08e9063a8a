import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import noise
from model.calibration import rc_trim
from pumice.crossings import take
from pumice.decks import deck, figure, named_waves, with_params
from pumice.forecast import ForecastError, print_forecast
from pumice.measure import ripple_tone, settled
from pumice.oscillator import gain_spread_pct
from pumice.spice import Runner, SimulationError, crossing_corner, set_param

RC_CYCLES = 69.97                 # replica timer's count at tt with nominal R and C, in reference cycles
JOBS = 4

# NOISE
NOISE_VTUNE = 0.30
NOISE_POINTS = {"300k": "300e3", "1m": "1e6", "3m": "3e6", "10m": "10e6"}
GROUPS = ("total", "fixed", "tuning")

# SUPPLY RIPPLE
RIPPLE_HZ = 50e6
RIPPLE_START_S = 20e-9
RIPPLE_SKIP_PERIODS = 1
RIPPLE_PERIODS = 4
RIPPLE_VTUNES = (0.30, 0.45)
CONTROL_VTUNE = 0.45
RIPPLE_FLOOR = 1e-4               # control run's tone and the settling checks, as a share of the DC current
RIPPLE_AGREEMENT = 0.1            # the two fit windows' tones, as a share of the larger
SWING_MARGIN = 1.25               # the current's swing in a fit window against the fitted tone's

# GATE RELEASE
RELEASE_S = 20e-9
RELEASE_TOLERANCE_S = 0.2e-9
GATE_DELAYS = {"40ns": 40e-9, "140ns": 140e-9}
GATE_WINDOW_S = 5e-9

# V-TO-I STEP
STEP_VTUNES = (0.15, 0.30, 0.44)
STEP_START_S = 20.005e-9          # middle of the deck's 10 ps ramp
STEP_RINGING = 0.01               # swing over the deck's last 20 ns, as a share of the step

# SWEEP AND SHARE
SWEEP_VTUNES = tuple(round(0.15 + 0.05 * k, 2) for k in range(7))
SHARE_VTUNE = 0.45
SPREADS = (0.8, 1.0, 1.2)
DC_COLUMNS = ["i_fixed", "i_tuning", "i_tail", "i_cell"]
DC_WRITE = "wrdata vco_current_dc.txt i_fixed i_tuning i_tail i_cell"

# SLOW AND COLD CROSSING
COLD = {"process": "ss", "vdd": 0.665, "temp": -40.0, "rspread": 1.2, "cspread": 1.2}


def rc_code(rspread, cspread):
    """The ctrim code that the logic takes from the replica timer's count at these spreads."""
    return rc_trim(RC_CYCLES * rspread * cspread)


def worse(values):
    """The largest of named figures, each finite."""
    if not values:
        raise ValueError("no figures to take the worse of")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    return max(values.values())


# TAIL NOISE

def noise_figures(values, run="noise"):
    """Each group's current noise density at each point in pA/rtHz, from the deck's values in A/rtHz."""
    found = {}
    for group in GROUPS:
        for label, hertz in NOISE_POINTS.items():
            density = take(values, f"noise_{group}_{hertz}", run)
            if density <= 0:
                raise SimulationError(f"{run}: the {group} current's density at {label} is {density!r}")
            found[group, label] = 1e12 * density
    return found


def tail_currents(values, run="noise"):
    """Total, fixed and tuning currents in uA; each must flow into the tail's drains."""
    found = {name: 1e6 * take(values, f"i_{name}", run) for name in GROUPS}
    wrong = [name for name, value in found.items() if value <= 0]
    if wrong:
        raise SimulationError(f"{run}: the {', '.join(wrong)} current does not flow into the tail")
    return found


def tail_spectrum(result):
    """The whole tail's noise over the jitter row's band as a model spectrum in A^2/Hz."""
    data = result.table("tail_noise.txt")
    if data.shape[1] != 2:
        raise SimulationError(f"{result.name}: tail_noise.txt has {data.shape[1]} columns, not 2")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise SimulationError(f"{result.name}: the tail's spectrum holds a density that is not positive")
    return noise.Spectrum(frequency, density ** 2)


def forecast_report(corner, results, ripple):
    """The forecast of the jitter (at ss) and supply rows with this block in place of today's tail, from the
    worse ripple in %. The spectrum carries the bias block's devices, since the noise deck feeds ibias from it."""
    if ripple is None:
        raise SimulationError("no forecast: the ripple runs gave no figure")
    spectrum = tail_spectrum(results["noise"]) if corner.name == "ss" else None
    try:
        print_forecast(corner.name, ripple / 100, spectrum, bias_in_spectrum=True)
    except ForecastError as error:
        raise SimulationError(f"no forecast: {error}") from None


def noise_report(values):
    currents = tail_currents(values)
    for (group, label), density in noise_figures(values).items():
        figure(f"noise_{label}_pa" if group == "total" else f"noise_{group}_{label}_pa", density)
    figure("noise_tail_ua", currents["total"])
    figure("noise_fixed_ua", currents["fixed"])
    figure("noise_tuning_ua", currents["tuning"])


# SUPPLY RIPPLE

def ripple_deck(vtune, code, ripple=True):
    stop = RIPPLE_START_S + (RIPPLE_SKIP_PERIODS + RIPPLE_PERIODS + 1) / RIPPLE_HZ
    return with_params(deck("vco_current_ripple.sp"), vtune=f"{vtune:.3f}", code=code,
                       ripple="20m" if ripple else "0", fripple=f"{RIPPLE_HZ:g}",
                       tripple=f"{1e9 * RIPPLE_START_S:g}n", tstop=f"{1e9 * stop:g}n")


def ripple_pct(t, current, start=RIPPLE_START_S, f_ripple=RIPPLE_HZ, skip=RIPPLE_SKIP_PERIODS,
               periods=RIPPLE_PERIODS, floor=RIPPLE_FLOOR):
    """The current's fitted tone at f_ripple in % of its DC value, over `periods` whole periods from `skip`
    periods after the ripple starts.

    The current must hold still over the two windows before the ripple starts, a second fit one period later
    must read the same tone, and the current's swing must be the fitted ripple's, so a start-up transient or
    an oscillation of the cell gives no figure.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("the ripple record needs one current value a time point")
    before = t < start
    if not np.any(before):
        raise ValueError("the ripple record holds nothing before the ripple starts")
    dc = float(np.mean(current[before]))
    if not dc > 0:
        raise ValueError(f"the tail current before the ripple is {dc:.4g} A, not positive")
    still, change = settled(t, current, start, start / 2, floor * dc)
    if not still:
        raise ValueError(f"the tail current moved {100 * change / dc:.4f}% between the two windows before the "
                         "ripple, so it has not settled")

    tones = []
    for offset in (skip, skip + 1):
        begin = start + offset / f_ripple
        tone = ripple_tone(t, current, f_ripple, begin, periods)
        inside = (t >= begin) & (t <= begin + periods / f_ripple)
        swing = float(np.ptp(current[inside]))
        if swing > SWING_MARGIN * 2 * tone.peak + 2 * floor * dc:
            raise ValueError(f"the current swings {100 * swing / dc:.4f}% from {1e9 * begin:.0f} ns, more than "
                             f"its fitted ripple of {100 * tone.peak / dc:.4f}% peak explains")
        tones.append(tone.amplitude)
    if abs(tones[1] - tones[0]) > max(RIPPLE_AGREEMENT * max(tones), floor * dc):
        raise ValueError(f"the tone reads {100 * tones[0] / dc:.4f}% and then {100 * tones[1] / dc:.4f}% one "
                         "period later, so the ripple's response has not settled")
    return 100 * max(tones) / dc


def ripple_report(results):
    """results: run name to (vtune, ripple, Result). Prints each run, then the worse once the control run
    reads below the floor."""
    readings, control, problems = {}, {}, []
    for name, (vtune, ripple, result) in results.items():
        t, waves = named_waves(result, "vco_current_ripple.txt", ["i_tail"])
        try:
            reading = ripple_pct(t, waves["i_tail"])
        except ValueError as error:
            problems.append(f"{name}: {error}")
            continue
        print(f"{name}: vtune {vtune:.2f} V, {'20 mV' if ripple else 'no'} ripple, tail tone {reading:.4g}% "
              f"of DC, CPU {result.cpu_s:.0f} s")
        (readings if ripple else control)[f"ripple_{round(100 * vtune):03d}_pct"] = reading
    if problems:
        raise SimulationError("; ".join(problems))
    if not control or not readings:
        raise SimulationError("the ripple figure needs a run with ripple and a control run without")
    floor = worse(control)
    figure("ripple_control_pct", floor)
    if floor >= 100 * RIPPLE_FLOOR:
        raise SimulationError(f"the control run reads {floor:.5f}%, at or above {100 * RIPPLE_FLOOR:.2f}%, so the "
                              "fit cannot resolve the ripple's tone")
    for name, reading in readings.items():
        figure(name, reading)
    figure("ripple_pct", worse(readings))
    return worse(readings)


# GATE RELEASE

def gate_offset_mv(t, gate, copy, at, window=GATE_WINDOW_S):
    """The gate at `at` less the copy's mean over the window before it, in mV."""
    t = np.asarray(t, dtype=float)
    gate = np.asarray(gate, dtype=float)
    copy = np.asarray(copy, dtype=float)
    if t.ndim != 1 or t.shape != gate.shape or t.shape != copy.shape or t.size < 2:
        raise ValueError("the release record needs the gate and its copy at every time point")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(copy))) or np.any(np.diff(t) <= 0):
        raise ValueError("the release record's time must rise and its values be finite")
    if at - window < t[0] or at > t[-1]:
        raise ValueError(f"the release record ({1e9 * t[0]:.3g} to {1e9 * t[-1]:.3g} ns) does not hold the "
                         f"window ending at {1e9 * at:.4g} ns")
    grid = np.linspace(at - window, at, 501)
    return 1e3 * (float(np.interp(at, t, gate)) - float(np.mean(np.interp(grid, t, copy))))


def gate_offsets(result):
    """The gate against the copy's mean at each delay after hold fell through half of vdd, in mV."""
    released = take(result.values, "t_release", result.name)
    if abs(released - RELEASE_S) > RELEASE_TOLERANCE_S:
        raise SimulationError(f"{result.name}: hold fell through half of vdd at {1e9 * released:.3f} ns, "
                              f"not near {1e9 * RELEASE_S:g} ns")
    t, waves = named_waves(result, "vco_current_release.txt", ["gfix", "gfr", "hold"])
    found = {}
    for label, delay in GATE_DELAYS.items():
        try:
            found[label] = gate_offset_mv(t, waves["gfix"], waves["gfr"], released + delay)
        except ValueError as error:
            raise SimulationError(f"{result.name}: {error}") from None
    return found


def gate_report(result):
    for label, offset in gate_offsets(result).items():
        figure(f"gate_{label}_mv", offset)


# V-TO-I STEP

def step_pole_mhz(values, run, start=STEP_START_S, ringing=STEP_RINGING):
    """The pole of the tuning current's response to a rising vtune step, from its 63% time, in MHz, and its
    overshoot in % of the step. A response still swinging at the end of the run gives no figure."""
    i0, i1, t63, peak, swing = (take(values, f"step_{key}", run) for key in ("i0", "i1", "t63", "max", "pp"))
    step = i1 - i0
    if step <= 0:
        raise ValueError(f"{run}: the tuning current moved {1e6 * step:.3f} uA for a rising vtune")
    if swing > ringing * step:
        raise ValueError(f"{run}: the tuning current still swings {100 * swing / step:.1f}% of the step at the end "
                         "of the run, so the cell's loops ring")
    if not t63 > start:
        raise ValueError(f"{run}: the 63% point at {1e9 * t63:.3f} ns is not after the step")
    return 1e-6 / (2 * math.pi * (t63 - start)), 100 * max(peak - i1, 0.0) / step


def step_report(results):
    """results: run name to (vtune, Result). Prints each step's pole and the slowest as the figure."""
    poles = {}
    for name, (vtune, result) in results.items():
        pole, overshoot = step_pole_mhz(result.values, name)
        print(f"{name}: vtune {vtune:.2f} to {vtune + 0.01:.2f} V, V-to-I pole {pole:.1f} MHz, overshoot "
              f"{overshoot:.1f}%, CPU {result.cpu_s:.0f} s")
        poles[name] = pole
    figure("vtoi_pole_mhz", min(poles.values()))


# SWEEP

def sweep_record(result, columns=DC_COLUMNS):
    """vtune and each column of the sweep, checked against the sweep's points."""
    vtunes, waves = named_waves(result, "vco_current_dc.txt", columns)
    if len(vtunes) != len(SWEEP_VTUNES) or np.any(np.abs(vtunes - np.array(SWEEP_VTUNES)) > 1e-6):
        raise SimulationError(f"{result.name}: the sweep ran over {', '.join(f'{v:.3f}' for v in vtunes)} V, "
                              f"not {SWEEP_VTUNES[0]} to {SWEEP_VTUNES[-1]} V in 50 mV steps")
    return vtunes, waves


def tuning_share(fixed, tuning):
    """Tuning group's current as a share of the fixed group's; both must flow into the tail."""
    fixed, tuning = float(fixed), float(tuning)
    if not (math.isfinite(fixed) and math.isfinite(tuning)) or fixed <= 0 or tuning <= 0:
        raise ValueError(f"fixed {fixed!r} and tuning {tuning!r} currents must both be positive")
    return tuning / fixed


def supply_ma(current):
    """The cell's current from vdd in mA; it must flow into the cell."""
    current = float(current)
    if not math.isfinite(current) or current <= 0:
        raise ValueError(f"the cell's supply current is {current!r} A, not a current into the cell")
    return 1e3 * current


def at_vtune(vtunes, column, vtune):
    index = np.flatnonzero(np.abs(np.asarray(vtunes, dtype=float) - vtune) < 1e-6)
    if len(index) != 1:
        raise ValueError(f"the sweep has no single point at {vtune} V")
    return float(column[index[0]])


def sweep_report(result):
    vtunes, waves = sweep_record(result)
    try:
        spread = gain_spread_pct(vtunes, waves["i_tuning"])
        shares = {vtune: tuning_share(at_vtune(vtunes, waves["i_fixed"], vtune),
                                      at_vtune(vtunes, waves["i_tuning"], vtune)) for vtune in (0.15, 0.45)}
        supply = supply_ma(at_vtune(vtunes, waves["i_cell"], 0.45))
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None
    print(f"{result.name}: tuning group " + " ".join(f"{1e6 * i:.2f}" for i in waves["i_tuning"]) + " uA, fixed "
          + " ".join(f"{1e6 * i:.2f}" for i in waves["i_fixed"]) + " uA over "
          + " ".join(f"{v:.2f}" for v in vtunes) + " V")
    figure("gain_spread_pct", spread)
    figure("share_015_pct", 100 * shares[0.15])
    figure("share_045_pct", 100 * shares[0.45])
    figure("supply_ma", supply)


# SHARE OVER THE SPREADS

def with_spreads(header, rspread, cspread):
    """The corner's header with its one .param rspread and one .param cspread set to these values."""
    return set_param(set_param(header, "rspread", f"{rspread:g}"), "cspread", f"{cspread:g}")


def spread_label(rspread, cspread):
    return f"r{round(100 * rspread):03d}_c{round(100 * cspread):03d}"


def share_jobs(corner):
    """The share runs over SPREADS squared and the corner's own spreads, each on its own code, as run name to
    ((rspread, cspread, code), deck, files)."""
    header = corner.header.read_text()
    points = {(rspread, cspread) for rspread in SPREADS for cspread in SPREADS}
    points.add((corner.rspread, corner.cspread))
    jobs = {}
    for rspread, cspread in sorted(points):
        code = rc_code(rspread, cspread)
        text = with_params(deck("vco_current_share.sp"), vtune=f"{SHARE_VTUNE:.3f}", code=code)
        jobs[f"share_{spread_label(rspread, cspread)}"] = ((rspread, cspread, code), text,
                                                          {"corner.spice": with_spreads(header, rspread, cspread)})
    return jobs


def share_reading(values, rspread, cspread, code, run):
    """The run's tuning share at SHARE_VTUNE, once its printed spreads, code and vtune are the ones asked."""
    asked = {"rspread": rspread, "cspread": cspread, "code": code, "vtune": SHARE_VTUNE}
    for key, value in asked.items():
        taken = take(values, key, run)
        if abs(taken - value) > 1e-9 * max(1.0, abs(value)):
            raise SimulationError(f"{run}: ran at {key} {taken:g}, not the {value:g} asked")
    try:
        return tuning_share(take(values, "i_fixed", run), take(values, "i_tuning", run))
    except ValueError as error:
        raise SimulationError(f"{run}: {error}") from None


def share_spread_pct(shares, own):
    """Largest departure of a share from the share at the corner's own spreads, in %."""
    if own not in shares:
        raise ValueError(f"no share at the corner's own spreads {own}")
    reference = shares[own]
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise ValueError(f"the share at the corner's own spreads is {reference!r}")
    departures = {}
    for point, share in shares.items():
        if not isinstance(share, (int, float)) or not math.isfinite(share) or share <= 0:
            raise ValueError(f"the share at {point} is {share!r}")
        departures[point] = 100 * abs(share / reference - 1)
    return worse(departures)


def share_report(corner, results):
    """results: run name to ((rspread, cspread, code), Result)."""
    shares = {}
    for name, ((rspread, cspread, code), result) in results.items():
        shares[rspread, cspread] = share_reading(result.values, rspread, cspread, code, name)
        print(f"{name}: rspread {rspread:g}, cspread {cspread:g}, code {code}, tuning share at "
              f"{SHARE_VTUNE} V {100 * shares[rspread, cspread]:.2f}%")
    try:
        figure("share_spread_pct", share_spread_pct(shares, (corner.rspread, corner.cspread)))
    except ValueError as error:
        raise SimulationError(str(error)) from None


# BENCH

def run_all(runner, jobs):
    """jobs: name to (deck, extra files). Every run goes to its end; returns results and failures."""
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        futures = {name: pool.submit(runner.run, name, text, files) for name, (text, files) in jobs.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except SimulationError as error:
            failures.append(str(error).splitlines()[0])
    return results, failures


def bench_vco_current(corner):
    code = rc_code(corner.rspread, corner.cspread)
    print(f"{corner.name}: rspread {corner.rspread:g}, cspread {corner.cspread:g}, ctrim {code} from the replica's "
          f"count of {RC_CYCLES * corner.rspread * corner.cspread:.2f} reference cycles")
    ripples = {f"ripple_{round(100 * vtune):03d}": (vtune, True) for vtune in RIPPLE_VTUNES}
    # one control run serves both, since the fit's floor does not depend on vtune
    ripples[f"control_{round(100 * CONTROL_VTUNE):03d}"] = (CONTROL_VTUNE, False)
    shares = share_jobs(corner)

    # longest runs first
    jobs = {name: (ripple_deck(vtune, code, ripple), None) for name, (vtune, ripple) in ripples.items()}
    jobs["release"] = (with_params(deck("vco_current_release.sp"), code=code,
                                   trelease=f"{1e9 * RELEASE_S:g}n"), None)
    jobs["noise"] = (with_params(deck("vco_current_noise.sp"), vtune=f"{NOISE_VTUNE:.3f}", code=code), None)
    jobs["sweep"] = (with_params(deck("vco_current_dc.sp"), code=code), None)
    steps = {f"step_{round(100 * vtune):03d}": vtune for vtune in STEP_VTUNES}
    jobs.update({name: (with_params(deck("vco_current_step.sp"), vtune=f"{vtune:.2f}", code=code), None)
                 for name, vtune in steps.items()})
    jobs.update({name: (text, files) for name, (_, text, files) in shares.items()})
    runner = Runner(corner, jobs=JOBS)
    results, failures = run_all(runner, jobs)

    readings = {}
    reports = (
        (["noise"], lambda: noise_report(results["noise"].values)),
        (list(ripples), lambda: readings.update(ripple=ripple_report(
            {name: (*ripples[name], results[name]) for name in ripples}))),
        (["release"], lambda: gate_report(results["release"])),
        (["sweep"], lambda: sweep_report(results["sweep"])),
        (list(steps), lambda: step_report({name: (vtune, results[name]) for name, vtune in steps.items()})),
        (list(shares), lambda: share_report(corner, {name: (shares[name][0], results[name]) for name in shares})),
        (["noise", *ripples], lambda: forecast_report(corner, results, readings.get("ripple"))),
    )
    for names, report in reports:
        if all(name in results for name in names):
            try:
                report()
            except (SimulationError, ValueError) as error:
                failures.append(str(error).splitlines()[0])
    print(f"{corner.name}: CPU of the ngspice runs {runner.cpu_s:.0f} s")
    if failures:
        raise SimulationError("; ".join(failures))


# SLOW AND COLD CROSSING

# The V-to-I's nodes nearest vdd at the top of the range: the pass device's drain xa, which the amplifier
# forces to vtune, and the NMOS input pair's folding nodes a1 and a2, whose sources need room to stay current
# sources once the PMOS pair has run out of headroom cold
HEADROOM_NODES = ("xa", "a1", "a2")


def with_headroom(text):
    """The sweep deck with the least of vdd less each of HEADROOM_NODES written beside the currents."""
    if text.count(DC_WRITE) != 1:
        raise SimulationError(f"sweep deck needs exactly one line {DC_WRITE!r}")
    first, *rest = HEADROOM_NODES
    lines = [f"let headroom = v(vdd) - v(xdut.{first})"]
    lines += [f"let headroom = min(headroom, v(vdd) - v(xdut.{node}))" for node in rest]
    return text.replace(DC_WRITE, "\n".join(lines) + f"\n{DC_WRITE} headroom")


def headroom_mv(vtunes, headroom, vtune=SHARE_VTUNE):
    """The V-to-I's least room under vdd at `vtune`, in mV, from a column of that room in V."""
    value = at_vtune(vtunes, headroom, vtune)
    if not math.isfinite(value):
        raise ValueError(f"the headroom at {vtune} V is {value!r}")
    return 1e3 * value


def bench_vco_current_cold(corner):
    crossing = crossing_corner(corner, COLD, "ss_cold")
    code = rc_code(crossing.rspread, crossing.cspread)
    print(f"{crossing.name}: ss models, {crossing.vdd:g} V, {crossing.temp:g} C, rspread {crossing.rspread:g}, "
          f"cspread {crossing.cspread:g}, ctrim {code}")
    runner = Runner(crossing, jobs=1)
    try:
        result = runner.run("sweep_cold", with_headroom(with_params(deck("vco_current_dc.sp"), code=code)))
    finally:
        print(f"{crossing.name}: CPU of the ngspice run {runner.cpu_s:.0f} s")
    vtunes, waves = sweep_record(result, DC_COLUMNS + ["headroom"])
    try:
        figure("headroom_mv", headroom_mv(vtunes, waves["headroom"]))
        figure("gain_spread_pct", gain_spread_pct(vtunes, waves["i_tuning"]))
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None
