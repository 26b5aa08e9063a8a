import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pumice.decks import deck, figure, named_waves, split_subcircuits, with_params, without_subcircuits
from pumice.measure import fm_deviation, ripple_tone, settled
from pumice.operating_point import ShuntedRunner, behavioural_start, op_failed, with_start
from pumice.oscillator import CONTROL_RANGE, REFERENCE_NODES, VTUNE_STEPS, vco_table
from pumice.spice import ROOT, Runner, SimulationError

RIPPLE_HZ = 50e6
RIPPLE_START_NS = 60         # after the oscillator reference's start-up, which the bench checks
RIPPLE_SETTLE_PERIODS = 1
RIPPLE_FIT_PERIODS = 4
# Band 7's runs aim at the specification's top, 4.0 GHz, but their vtune is held inside the control range,
# and at tt band 7 does not reach down to 4.0 GHz there: they run at 0.15 V, 4.151 GHz. Each run prints the
# band, vtune and frequency it ran (run_label).
SUPPLY_AIM_HZ = 4.0e9
SUPPLY_BOTTOM_VTUNE = 0.30
CONTROL_LIMIT = 0.05e-2
SETTLE_LIMIT_V = 1e-3
SETTLE_WINDOW_S = 10e-9
SUPPLY_PINS = ("bias", "ldo", "vco", "out")
SUPPLY_COLUMNS = ["ph0", "phb0", "vreg", "vref_ldo", "vc_mid_vco"] + REFERENCE_NODES
BIAS_COLUMNS = ["vref_ldo", "vc_mid_vco", "vc_mid", "vc_hi", "icp_ua", "ivco_ua", "vreg"]


def supply_deck(band, vtune, ripple=True, pins=SUPPLY_PINS):
    """The supply deck with 20 mV of ripple on the listed vdd pins (none for a control run)."""
    fit_start = RIPPLE_START_NS + 1e9 * RIPPLE_SETTLE_PERIODS / RIPPLE_HZ
    stop = fit_start + 1e9 * RIPPLE_FIT_PERIODS / RIPPLE_HZ
    save = RIPPLE_START_NS - 1e9 * (2 * SETTLE_WINDOW_S) - 5
    text = with_params(deck("supply.sp"), band=band, vtune=f"{vtune:.4f}", ripple="20m" if ripple else "0",
                       fripple=f"{RIPPLE_HZ:g}", tripple=f"{RIPPLE_START_NS}n",
                       **{f"ripple_{pin}": int(pin in pins) for pin in SUPPLY_PINS})
    pattern = re.compile(r"^tran\s+\S+\s+\S+\s+\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("supply deck needs exactly one line tran STEP STOP START")
    return pattern.sub(f"tran 3p {stop:g}n {save:g}n", text)


SUPPLY_SWAPPED = ("xvco.", "xout.")
SUPPLY_DRIVEN = {f"{side}{stage}" for side in ("ph", "phb") for stage in range(4)} | {"clk_out", "clk_mmd"}
# The operating point alone is taken from the behavioural oscillator, so its table needs only to rise
START_TABLE_GHZ = [2.0 + 0.25 * k for k in range(len(VTUNE_STEPS))]


def subcircuits(text, names):
    """The named subcircuits of a netlist, as text."""
    kept = split_subcircuits(text, names)[1]
    found = {line.split()[1].lower() for line in kept if line.lower().startswith(".subckt")}
    if found != set(names):
        raise SimulationError(f"netlist lacks subcircuits {', '.join(sorted(set(names) - found))}")
    return "\n".join(kept) + "\n"


def behavioural_oscillator(netlist):
    """The netlist with the oscillator and output buffer of the settling form in place of the transistor ones."""
    text = (ROOT / "benches" / "behavioural" / "settling.sp").read_text()
    text = text.replace("@CONTROL@", " ".join(f"{v:.3f}" for v in VTUNE_STEPS))
    text = text.replace("@FREQUENCY@", " ".join(f"{1e9 * f:.6e}" for f in START_TABLE_GHZ))
    return without_subcircuits(netlist, {"vco", "outbuf"}) + subcircuits(text, {"vco", "outbuf"})


def run_supply(runner, name, text):
    """A supply run from the operating point or, where that does not converge, from the operating point
    of the same deck with the oscillator and output buffer behavioural, the transistor ones at 0.

    A supply ramp is no start for this deck: the bias block's 200 kohm gate filters and vref_ldo's 1.6 us
    filter then hold the bias and the regulator down for well over the run.
    """
    try:
        return runner.run(name, text)
    except SimulationError:
        if not op_failed(runner, name):
            raise
    conditions, cpu = behavioural_start(runner, name, text, {}, None, behavioural_oscillator, SUPPLY_SWAPPED,
                                        SUPPLY_DRIVEN)
    print(f"{name}: the operating point did not converge, so the run starts from the operating point with the "
          f"oscillator and output buffer behavioural, the transistor ones at 0 ({len(conditions.splitlines())} "
          f"nodes, CPU {cpu:.0f} s)")
    result = runner.run(name, with_start(text), {"start.spice": conditions})
    result.cpu_s += cpu
    return result


def run_label(name, band, vtune, ghz):
    """The line that says what a supply run ran: its band, its vtune and the ring's measured frequency."""
    return f"{name}: band {band}, vtune {vtune:.3f} V, measured {ghz:.4f} GHz"


def aimed_vtune(vtunes, row, band, aim_ghz=SUPPLY_AIM_HZ / 1e9):
    """vtune for aim_ghz on one band's row of the oscillator table, held inside the control range, and a note
    when the band does not hold aim_ghz there and the runs sit at the range's end nearest it (else None)."""
    low, high = (float(np.interp(v, vtunes, row)) for v in CONTROL_RANGE)
    vtune = float(np.clip(np.interp(aim_ghz, row, vtunes), *CONTROL_RANGE))
    if low <= aim_ghz <= high:
        return vtune, None
    return vtune, (f"band {band} spans {low:.3f} to {high:.3f} GHz over the control range, so its runs take "
                   f"vtune {vtune:.2f} V, the end nearest {aim_ghz:.1f} GHz, and run at "
                   f"{float(np.interp(vtune, vtunes, row)):.3f} GHz on the table, not at {aim_ghz:.1f} GHz")


def band_vtune(runner, band=7):
    """vtune for SUPPLY_AIM_HZ in the band from this corner's oscillator run, held inside the control range."""
    vtunes, table = vco_table(runner, [band])
    vtune, note = aimed_vtune(vtunes, table[0], band)
    if note:
        print(note)
    return vtune


def supply_fit(result, vdd):
    """Settling check of the oscillator's reference, then the fitted FM tone of the ring and the vreg tone."""
    t, waves = named_waves(result, "supply.txt", SUPPLY_COLUMNS)
    ripple_start = RIPPLE_START_NS * 1e-9

    # The reference must have settled before the ripple starts
    for node in REFERENCE_NODES:
        still, change = settled(t, waves[node], ripple_start, SETTLE_WINDOW_S, SETTLE_LIMIT_V)
        if not still:
            raise SimulationError(f"{result.name}: reference node {node} moved {1e3 * change:.2f} mV between "
                                  f"the two 10 ns windows before the ripple, so it has not settled")

    start = ripple_start + RIPPLE_SETTLE_PERIODS / RIPPLE_HZ
    window = t >= start
    differential = waves["ph0"] - waves["phb0"]
    swing = np.ptp(differential[window])
    if swing < 0.3:
        raise SimulationError(f"{result.name}: ph0 - phb0 swings {1e3 * swing:.0f} mV peak to peak, so the ring "
                              "is latched or not oscillating")
    try:
        fm = fm_deviation(t, differential, 0.0, RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
        vreg = ripple_tone(t, waves["vreg"], RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None
    return fm, vreg


def bias_ripple(result):
    data = result.table("bias_ripple.txt")
    if data.shape[1] != 2 * len(BIAS_COLUMNS):
        raise SimulationError(f"{result.name}: bias_ripple.txt has {data.shape[1]} columns, "
                              f"expected {2 * len(BIAS_COLUMNS)}")
    start = 40e-9
    try:
        return {name: ripple_tone(data[:, 0], data[:, 2 * k + 1], RIPPLE_HZ, start, RIPPLE_FIT_PERIODS)
                for k, name in enumerate(BIAS_COLUMNS)}
    except ValueError as error:
        raise SimulationError(f"{result.name}: {error}") from None


def supply_runs(runner, cases, bias=False):
    """Runs each case (name, band, vtune, ripple, pins) side by side. A vtune of None takes the vtune for
    SUPPLY_AIM_HZ in the first such case's band, held inside the control range (band_vtune), so such a run
    need not run at 4.0 GHz: band 7 at tt runs at 0.15 V, 4.151 GHz.

    The band's oscillator run takes one of the runner's slots alongside the fixed cases, and its own
    runner has one slot, so no more than runner.jobs simulations run at once.
    """
    waiting = [case for case in cases if case[2] is None]
    table_runner = ShuntedRunner(runner.corner, jobs=1)
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        table = pool.submit(band_vtune, table_runner, waiting[0][1]) if waiting else None
        fixed = [(case, pool.submit(run_supply, runner, case[0], supply_deck(*case[1:])))
                 for case in cases if case[2] is not None]
        extra = pool.submit(runner.run, "bias_ripple", deck("bias_ripple.sp")) if bias else None
        tuned = []
        try:
            if table is not None:
                vtune = table.result()
                tuned = [((name, band, vtune, ripple, pins),
                          pool.submit(run_supply, runner, name, supply_deck(band, vtune, ripple, pins)))
                         for name, band, _, ripple, pins in waiting]
            results = [(case, future.result()) for case, future in fixed + tuned]
            return results, (extra.result() if extra else None)
        finally:
            runner.cpu_s += table_runner.cpu_s


def bench_supply(corner):
    runner = Runner(corner, jobs=3)
    # Band 7 at the vtune for 4.0 GHz held inside the control range (0.15 V, 4.151 GHz at tt) and band 0 at
    # 0.30 V; one control run serves both bands, since the fit's floor does not depend on the band
    cases = [("ripple_b7", 7, None, True, SUPPLY_PINS), ("control_b7", 7, None, False, SUPPLY_PINS),
             ("ripple_b0", 0, SUPPLY_BOTTOM_VTUNE, True, SUPPLY_PINS)]
    results, bias = supply_runs(runner, cases, bias=True)

    for name, tone in bias_ripple(bias).items():
        unit, scale = ("ua", 1) if name.endswith("_ua") else ("mv", 1e3)
        figure(f"bias_{name.removesuffix('_ua')}_ripple_{unit}", scale * tone.amplitude)

    worst, control = 0.0, 0.0
    for (name, band, vtune, ripple, _), result in results:
        fm, vreg = supply_fit(result, corner.vdd)
        print(run_label(name, band, vtune, fm.mean / 1e9))
        sense = "rising" if fm.in_phase > 0 else "falling"
        print(f"{name}: peak deviation {100 * fm.peak:.4f}%, at 50 MHz {100 * fm.amplitude:.4f}% ({sense} "
              f"with vdd), vreg tone {1e3 * vreg.amplitude:.3f} mV")
        if ripple:
            worst = max(worst, 100 * fm.peak)
        else:
            control = max(control, 100 * fm.peak)
    figure("control_pct", control)
    if control >= 100 * CONTROL_LIMIT:
        raise SimulationError(f"a control run without ripple reads {control:.4f}%, at or above "
                              f"{100 * CONTROL_LIMIT:.2f}%, so the fit cannot resolve the ripple's tone")
    figure("fdev_pct", worst)
