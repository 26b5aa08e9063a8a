from dataclasses import dataclass, field, replace

from model import calibration as cal
from model.oscillator import Oscillator
from model.pump import Switching
from model.startup import timer_count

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
