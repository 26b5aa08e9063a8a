import math
from typing import NamedTuple

import numpy as np

WINDOW = 64                       # reference cycles in the averaged frequency
TOLERANCE = 20e-6


def _series(name, values, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    return array


def average_frequency(times, ring_phase, window=WINDOW):
    """Ring frequency averaged over the last `window` reference cycles, at each cycle's time."""
    times = _series("times", times, window + 1)
    ring_phase = _series("ring phase", ring_phase, window + 1)
    if len(times) != len(ring_phase):
        raise ValueError("times and ring phase differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    return times[window:], (ring_phase[window:] - ring_phase[:-window]) / (times[window:] - times[:-window])


def settling_time(times, ring_phase, target_hz, step_time=0.0, window=WINDOW, tolerance=TOLERANCE,
                  hold=WINDOW):
    """Time after the step until the windowed frequency stays within tolerance of the target.

    The record must end with at least `hold` windowed values inside the tolerance, or the loop is not
    known to have settled and a ValueError is raised.
    """
    if not math.isfinite(target_hz) or target_hz <= 0:
        raise ValueError(f"target frequency {target_hz!r} must be positive")
    when, frequency = average_frequency(times, ring_phase, window)
    error = np.abs(frequency / target_hz - 1)
    outside = np.flatnonzero(error > tolerance)
    last_out = outside[-1] if len(outside) else -1
    if len(error) - 1 - last_out < hold:
        raise ValueError(f"frequency is not within {tolerance * 1e6:g} ppm for the last {hold} cycles "
                         f"(last error {error[-1] * 1e6:.1f} ppm)")
    if last_out < 0 or when[last_out] < step_time:
        return 0.0
    # the first value inside for good is the one after the last outside
    return when[last_out + 1] - step_time


def first_within(times, ring_phase, target_hz, step_time=0.0, window=WINDOW, tolerance=TOLERANCE):
    """Time after the step at which the windowed frequency first comes back within tolerance, or None."""
    when, frequency = average_frequency(times, ring_phase, window)
    inside = np.abs(frequency / target_hz - 1) <= tolerance
    after = when >= step_time
    left = np.flatnonzero(after & ~inside)
    if len(left) == 0:
        return 0.0
    back = np.flatnonzero(after & inside & (np.arange(len(when)) > left[0]))
    return None if len(back) == 0 else float(when[back[0]] - step_time)


def wander_ppm(times, ring_phase, target_hz, window=WINDOW):
    """Peak and rms deviation of the windowed frequency from the target, in ppm."""
    _, frequency = average_frequency(times, ring_phase, window)
    error = 1e6 * (frequency / target_hz - 1)
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


def ripple_harmonic(samples, harmonic=1):
    """Peak amplitude of vtune's tone at this harmonic of the reference, from equally spaced samples of whole
    cycles.

    samples has one row a reference cycle. A straight line through the record is removed first, so a
    residual drift of the locked loop does not leak into the tone.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 1 or samples.shape[1] < 4:
        raise ValueError(f"ripple needs rows of at least 4 samples a cycle, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("ripple samples hold a value that is not a number")
    per_cycle = samples.shape[1]
    if not isinstance(harmonic, (int, np.integer)) or not 1 <= harmonic < per_cycle / 2:
        raise ValueError(f"harmonic {harmonic!r} is not resolved by {per_cycle} samples a cycle")
    flat = samples.reshape(-1)
    index = np.arange(len(flat))
    flat = flat - np.polyval(np.polyfit(index, flat, 1), index)
    phase = np.exp(-2j * np.pi * harmonic * np.arange(len(flat)) / per_cycle)
    return float(2 * abs(np.sum(flat * phase)) / len(flat))


def ripple_fundamental(samples):
    """Peak amplitude of the reference-frequency tone in vtune."""
    return ripple_harmonic(samples, 1)


def spur_dbc(kvco_hz_per_v, ripple_v, fref):
    """Reference spur of narrow-band FM by a vtune tone of peak ripple_v at fref."""
    if kvco_hz_per_v <= 0 or fref <= 0 or ripple_v < 0:
        raise ValueError("spur needs a positive gain and reference and a non-negative ripple")
    if ripple_v == 0:
        return -math.inf
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * fref))


def fm_index(kvco_hz_per_v, ripple_v, f_mod):
    """Modulation index of the ring under a vtune tone of peak ripple_v at f_mod."""
    if not kvco_hz_per_v > 0 or not f_mod > 0 or not ripple_v >= 0:
        raise ValueError("an FM index needs a positive gain and frequency and a non-negative ripple")
    return kvco_hz_per_v * ripple_v / f_mod


def level_dbc(index):
    return 20 * math.log10(index / 2) if index > 0 else -math.inf


class Sideband(NamedTuple):
    harmonic: int         # of the reference
    dbc: float
    vtune_dbc: float      # vtune's tone alone
    ring_dbc: float       # the ring's own FM alone


def sideband_sum(vtune_index, ring_index):
    """Worst reference sideband when vtune's FM and the ring's own FM add in magnitude at each harmonic.

    Both arguments map a harmonic of the reference to a modulation index, and must name the same harmonics.
    """
    if not vtune_index or not ring_index:
        raise ValueError("a sideband sum needs both parts")
    if set(vtune_index) != set(ring_index):
        raise ValueError(f"vtune's harmonics {sorted(vtune_index)} and the ring's {sorted(ring_index)} differ")
    sidebands = []
    for harmonic in sorted(vtune_index):
        parts = (vtune_index[harmonic], ring_index[harmonic])
        for part in parts:
            if part is None or not isinstance(part, (int, float, np.floating)) or not math.isfinite(part) \
                    or part < 0:
                raise ValueError(f"modulation index {part!r} at harmonic {harmonic} is not a finite "
                                 "non-negative number")
        # The phases of the two parts are not known, so their magnitudes are added
        sidebands.append(Sideband(harmonic, level_dbc(sum(parts)), level_dbc(parts[0]), level_dbc(parts[1])))
    return max(sidebands, key=lambda sideband: (sideband.dbc, -sideband.harmonic))


def worst(results, lowest=False):
    """Key of the largest value (or the smallest), wherever it sits; a value that is not a number is worst."""
    if not results:
        raise ValueError("no results to pick the worst of")

    def badness(item):
        value = item[1]
        if value is None or not math.isfinite(value):
            return math.inf
        return -value if lowest else value

    return max(results.items(), key=badness)[0]
