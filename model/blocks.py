from dataclasses import dataclass, field, replace

import numpy as np

from model import calibration as cal
from model.loop_filter import LoopFilter, Slice
from model.oscillator import Oscillator
from model.pump import PumpCurves, Switching
from model.startup import timer_count

FINISH = "echo pumice run finished"
FILTER_MATCH_LIMIT_PCT = 2.0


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
    filters: dict                     # ctrim code to LoopFilter, elements from the netlist and the AC runs' op
    vtoi_pole_hz: float               # the V-to-I pole that the ring's tail current sees, from its bench
    filter_match_pct: dict = field(default_factory=dict)    # code run to its worst difference from the AC run
    ctrims: list = field(default_factory=list)              # the codes in use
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
        """The filter at this ctrim code, carrying the V-to-I pole that vtune drives."""
        if ctrim not in self.filters:
            raise ValueError(f"no loop filter at ctrim code {ctrim}")
        worst = self.filter_match_pct.get(ctrim, 0.0)
        if worst > FILTER_MATCH_LIMIT_PCT:
            raise FilterMismatch(f"the model's filter at ctrim code {ctrim} differs from its AC run by {worst:.2f}%")
        return replace(self.filters[ctrim], vtoi_pole_hz=self.vtoi_pole_hz)

    def check_filter(self):
        """Raises unless every code in use matched its AC run within FILTER_MATCH_LIMIT_PCT."""
        missing = [code for code in self.ctrims if code not in self.filter_match_pct]
        if not self.ctrims or missing:
            raise FilterMismatch(f"no AC run of the filter at ctrim codes {missing or 'in use'}")
        failed = {code: self.filter_match_pct[code] for code in self.ctrims
                  if self.filter_match_pct[code] > FILTER_MATCH_LIMIT_PCT}
        if failed:
            listed = ", ".join(f"code {code} {pct:.2f}%" for code, pct in sorted(failed.items()))
            raise FilterMismatch(f"the model's filter differs from the AC run of the netlist by more than "
                                 f"{FILTER_MATCH_LIMIT_PCT:g}% ({listed}), so the model gives no loop figures")


class FilterMismatch(ValueError):
    pass


def ctrims_in_use(rc_cycles):
    """The capacitor trim codes that the model's calibrations pick: the RC trim of the timer's count."""
    return [cal.rc_trim(timer_count(rc_cycles))]


def loop_filters(runs):
    """The model's filter at every code, from the netlist's plain element values, and each run code's worst
    difference from its AC run at 0.2, 10 and 50 MHz."""
    from pumice.filter_bench import match_pct

    filters = {}
    for code, elements in runs.elements.items():
        values = elements.model_values()
        filters[code] = LoopFilter(values["c1"], values["r2"], values["c2"], values["r3"], values["c3"],
                                   tuple(Slice(*part) for part in values["slices"]))
    match = {code: match_pct(measured, filters[code].impedance)[0] for code, measured in runs.measured.items()}
    return filters, match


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
    """PFD and pump timing, RC timer, taps and the V-to-I pole at this corner, beside the oscillator table, then
    the loop filter from the netlist with its AC runs at the ctrim codes in use; no pump tables yet."""
    from pumice import bench, filter_bench

    pfd, pulse, timer, taps, vtoi = runner.run_many([
        ("pfd", bench.deck("pfd_delay.sp")),
        ("cp_pulse", bench.deck("cp_pulse.sp")),
        ("rc_timer", with_finish(bench.deck("bias_rctimer.sp"))),
        ("bias_taps", with_finish(bench.deck("bias_taps.sp"))),
        ("vco_vtoi", bench.deck(filter_bench.VTOI_DECK)),
    ])
    pole = filter_bench.vtoi_pole(vtoi)
    rc_cycles = timer.value("rc_cycles")
    ctrims = ctrims_in_use(rc_cycles)
    runs = filter_bench.run_filter(runner, ctrims)
    filters, match = loop_filters(runs)
    return Blocks(
        corner=corner.name, rspread=corner.rspread, cspread=corner.cspread,
        oscillator=Oscillator(vtunes, 1e9 * np.asarray(table_ghz)),
        pumps={}, switching=switching_from(pfd.values, pulse.values),
        rc_cycles=rc_cycles,
        taps={name: 1e-3 * taps.value(f"vc_{name}_mv") for name in ("lo", "mid", "hi")},
        filters=filters, vtoi_pole_hz=pole.pole_hz, filter_match_pct=match, ctrims=ctrims,
        values={"pfd": pfd.values, "cp": pulse.values, "vtoi": pole, "filter": runs})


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
