from dataclasses import dataclass

import numpy as np

from model.phase import phase_errors
from pumice.measure import edges


@dataclass
class LockLimits:
    window: int = 32                 # reference cycles in each judged window
    max_phase_s: float = 100e-12     # mean phase error of the last window
    max_phase_drift_s: float = 20e-12
    max_vtune_drift_v: float = 2e-3
    vtune_range_v: tuple = (0.15, 0.45)


@dataclass
class LockVerdict:
    locked: bool
    reason: str
    phase_s: float
    phase_drift_s: float
    vtune_v: float
    vtune_drift_v: float
    cycles: int


def judge_lock(t, v_ref, v_div, vtune, vdd, period=4e-9, limits=LockLimits()):
    """Lock from the phase error and vtune over the last two windows of a transient record."""
    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if not (len(t) == len(v_ref) == len(v_div) == len(vtune)):
        raise ValueError("waveforms of unequal length")
    ref_edges = edges(t, v_ref, vdd / 2)
    div_edges = edges(t, v_div, vdd / 2)
    when, error, index = phase_errors(ref_edges, div_edges, period)
    cycles = len(error)
    if cycles < 2 * limits.window + 4:
        raise ValueError(f"{cycles} paired cycles, too few to judge two windows of {limits.window}")

    last = slice(cycles - limits.window, cycles)
    before = slice(cycles - 2 * limits.window, cycles - limits.window)
    slips = int(np.count_nonzero(np.diff(index[before.start:]) != 1))
    phase = float(np.mean(error[last]))
    drift = abs(phase - float(np.mean(error[before])))

    def mean_vtune(start, stop):
        inside = (t >= when[start]) & (t < when[stop - 1] + period)
        return float(np.mean(vtune[inside]))

    vtune_last = mean_vtune(last.start, last.stop)
    vtune_drift = abs(vtune_last - mean_vtune(before.start, before.stop))

    low, high = limits.vtune_range_v
    checks = [
        (slips == 0, f"{slips} cycle slips in the last two windows"),
        (abs(phase) <= limits.max_phase_s, f"mean phase error {phase * 1e12:.1f} ps"),
        (drift <= limits.max_phase_drift_s, f"phase still moving {drift * 1e12:.1f} ps a window"),
        (vtune_drift <= limits.max_vtune_drift_v, f"vtune still moving {vtune_drift * 1e3:.2f} mV a window"),
        (low <= vtune_last <= high, f"vtune {vtune_last:.3f} V outside the control range"),
    ]
    failed = [reason for ok, reason in checks if not ok]
    return LockVerdict(not failed, "; ".join(failed) or "locked", phase, drift,
                       vtune_last, vtune_drift, cycles)
