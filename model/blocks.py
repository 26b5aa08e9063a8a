from dataclasses import dataclass, field

import numpy as np

from model.loop_filter import LoopFilter
from model.oscillator import Oscillator
from model.pump import PumpCurves, Switching

FINISH = "echo pumice run finished"


@dataclass
class Blocks:
    """Everything the model takes from the block benches at one corner."""

    corner: str
    rspread: float
    cspread: float
    oscillator: Oscillator
    pumps: dict                       # trim code to nominal PumpCurves
    switching: Switching
    rc_cycles: float                  # replica RC timer, reference cycles
    taps: dict                        # vc_lo, vc_mid, vc_hi in volts, as lo, mid, hi
    seeded: dict = field(default_factory=dict)      # mismatch seed to PumpCurves at seed_trim
    seed_trim: int = None
    values: dict = field(default_factory=dict)      # raw bench values by bench name
    ring_fm: dict = field(default_factory=dict)     # reference harmonic to the ring's own FM index

    def pump(self, trim, seed=None):
        if seed is None:
            if trim not in self.pumps:
                raise KeyError(f"no pump table at trim code {trim}")
            return self.pumps[trim]
        if trim != self.seed_trim or seed not in self.seeded:
            raise KeyError(f"no pump table for mismatch seed {seed} at trim code {trim}")
        return self.seeded[seed]

    def loop_filter(self, ctrim):
        return LoopFilter.at(self.rspread, self.cspread, ctrim)


def with_finish(text):
    """A bench deck whose control block ends with the line the runner waits for."""
    if FINISH in text:
        return text
    if text.count(".endc") != 1:
        raise ValueError("deck needs exactly one .endc")
    return text.replace(".endc", f"{FINISH}\n.endc")


def switching_from(pfd_values, pulse_values):
    """PFD and pump timing from the pfd_delay and cp_pulse benches' values (ps)."""
    def take(values, key):
        if key not in values:
            raise ValueError(f"bench value {key} is missing")
        return values[key] * 1e-12

    return Switching(reset=take(pfd_values, "reset_ps"), pfd_delay=take(pfd_values, "up_delay_ps"),
                     pfd_skew=take(pfd_values, "updn_mismatch_ps"),
                     up_delay=take(pulse_values, "up_delay_ps"), up_edge=take(pulse_values, "up_rise_ps"),
                     down_delay=take(pulse_values, "dn_delay_ps"), down_edge=take(pulse_values, "dn_rise_ps"))


def measure(runner, corner, vtunes, table_ghz):
    """PFD and pump timing, RC timer and taps at this corner, beside the oscillator table; no pump tables yet."""
    from pumice import bench

    pfd, pulse, timer, taps = runner.run_many([
        ("pfd", bench.deck("pfd_delay.sp")),
        ("cp_pulse", bench.deck("cp_pulse.sp")),
        ("rc_timer", with_finish(bench.deck("bias_rctimer.sp"))),
        ("bias_taps", with_finish(bench.deck("bias_taps.sp"))),
    ])
    return Blocks(
        corner=corner.name, rspread=corner.rspread, cspread=corner.cspread,
        oscillator=Oscillator(vtunes, 1e9 * np.asarray(table_ghz)),
        pumps={}, switching=switching_from(pfd.values, pulse.values),
        rc_cycles=timer.value("rc_cycles"),
        taps={name: 1e-3 * taps.value(f"vc_{name}_mv") for name in ("lo", "mid", "hi")},
        values={"pfd": pfd.values, "cp": pulse.values})


def measure_pumps(runner, blocks, trims):
    """Nominal pump tables at these trim codes, added to blocks."""
    from pumice import bench

    runs = bench.cp_table(runner, trims=trims)
    blocks.pumps.update({trim: PumpCurves(*bench.pump_currents(result)) for trim, result in zip(trims, runs)})
    return runs


def drawn_offsets(seed, sigma=None):
    """A netlist edit that gives every FinFET a threshold offset drawn from the named seed."""
    from pumice import mismatch

    return mismatch.editor(seed, mismatch.SIGMA_V if sigma is None else sigma)


def measure_seeds(runner, blocks, trim, seeds):
    """Pump tables of the named mismatch seeds at one trim code, added to blocks."""
    from pumice import bench

    template = bench.with_params(bench.deck("cp_table.sp"), trim=trim)
    runs = runner.run_many([(f"cp_t{trim}_s{seed}", template, None, drawn_offsets(seed)) for seed in seeds])
    blocks.seeded = {seed: PumpCurves(*bench.pump_currents(result)) for seed, result in zip(seeds, runs)}
    blocks.seed_trim = trim
    return runs
