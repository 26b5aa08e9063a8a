from dataclasses import replace

import numpy as np

from model.blocks import Blocks, ctrims_in_use, switching_from
from model.loop_filter import LoopFilter, Slice
from model.oscillator import Oscillator
from model.pump import PumpCurves
from pumice import filter_bench, mismatch
from pumice.decks import deck, with_finish, with_params
from pumice.filter_bench import match_pct
from pumice.pump_tables import cp_table, pump_currents


def loop_filters(runs):
    """The model's filter at every code, from the netlist's plain element values, and each run code's worst
    difference from its AC run at 0.2, 10 and 50 MHz."""
    filters = {}
    for code, elements in runs.elements.items():
        values = elements.model_values()
        filters[code] = LoopFilter(values["c1"], values["r2"], values["c2"], values["r3"], values["c3"],
                                   tuple(Slice(*part) for part in values["slices"]))
    match = {code: match_pct(measured, filters[code].impedance)[0] for code, measured in runs.measured.items()}
    return filters, match


# CALIBRATION INPUTS
# Start-up calibration reads the oscillator table, the bias taps and the RC timer's count

def timer_job():
    return ("rc_timer", with_finish(deck("bias_rctimer.sp")))


def taps_job():
    return ("bias_taps", with_finish(deck("bias_taps.sp")))


def tap_volts(result):
    """vc_lo, vc_mid and vc_hi of a bias_taps run, in volts, as lo, mid and hi."""
    return {name: 1e-3 * result.value(f"vc_{name}_mv") for name in ("lo", "mid", "hi")}


def calibration_blocks(corner, vtunes, table_ghz, rc_cycles, taps):
    """Blocks that hold only what start-up calibration reads, with no pump, timing or filter."""
    return Blocks(corner=corner.name, rspread=corner.rspread, cspread=corner.cspread,
                  oscillator=Oscillator(vtunes, 1e9 * np.asarray(table_ghz)), pumps={}, switching=None,
                  rc_cycles=rc_cycles, taps=taps, filters={}, vtoi_pole_hz=None)


def measure(runner, corner, vtunes, table_ghz, vtoi_steps=filter_bench.VTOI_STEPS):
    """PFD and pump timing, RC timer, taps and the V-to-I pole at this corner, beside the oscillator table, then
    the loop filter from the netlist with its AC runs at the ctrim codes in use; no pump tables yet.

    The V-to-I runs once for each of vtoi_steps, and the model takes the slowest pole."""
    pfd, pulse, timer, taps, *vtoi = runner.run_many([
        ("pfd", deck("pfd_delay.sp")),
        ("cp_pulse", deck("cp_pulse.sp")),
        timer_job(),
        taps_job(),
        *(filter_bench.vtoi_run(levels) for levels in vtoi_steps),
    ])
    poles = [filter_bench.vtoi_pole(result, levels) for result, levels in zip(vtoi, vtoi_steps)]
    pole = min(poles, key=lambda found: found.pole_hz)
    rc_cycles = timer.value("rc_cycles")
    ctrims = ctrims_in_use(rc_cycles)
    runs = filter_bench.run_filter(runner, ctrims)
    filters, match = loop_filters(runs)
    return replace(
        calibration_blocks(corner, vtunes, table_ghz, rc_cycles, tap_volts(taps)),
        switching=switching_from(pfd.values, pulse.values),
        filters=filters, vtoi_pole_hz=pole.pole_hz, filter_match_pct=match, ctrims=ctrims,
        values={"pfd": pfd.values, "cp": pulse.values, "vtoi": poles, "filter": runs})


def measure_pumps(runner, blocks, trims):
    """Nominal pump tables at these trim codes, added to blocks."""
    runs = cp_table(runner, trims=trims)
    blocks.pumps.update({trim: PumpCurves(*pump_currents(result)) for trim, result in zip(trims, runs)})
    return runs


def drawn_offsets(seed, sigma=None):
    """A netlist edit that gives every FinFET a threshold offset drawn from the named seed."""
    return mismatch.editor(seed, mismatch.SIGMA_V if sigma is None else sigma)


def measure_seeds(runner, blocks, trim, seeds):
    """Pump tables of the named mismatch seeds at one trim code, added to blocks."""
    template = with_params(deck("cp_table.sp"), trim=trim)
    runs = runner.run_many([(f"cp_t{trim}_s{seed}", template, None, drawn_offsets(seed)) for seed in seeds])
    blocks.seeded = {seed: PumpCurves(*pump_currents(result)) for seed, result in zip(seeds, runs)}
    blocks.seed_trim = trim
    return runs
