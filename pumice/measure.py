import math
from collections.abc import Mapping

import numpy as np


# INPUT CHECKS

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if len(array) < minimum:
        raise ValueError(f"{name} has {len(array)} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a NaN or infinite value at index {bad}")
    return array


def _increasing(name, times):
    step = np.diff(times)
    if np.any(step <= 0):
        bad = int(np.flatnonzero(step <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing at index {bad + 1} "
                         f"({times[bad]!r} then {times[bad + 1]!r})")


def _waveform(t, v):
    t = _vector("t", t, minimum=2)
    v = _vector("v", v, minimum=2)
    if len(t) != len(v):
        raise ValueError(f"t and v differ in length ({len(t)} and {len(v)})")
    _increasing("t", t)
    return t, v


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


# EDGES AND FREQUENCY

def edges(t, v, threshold, rising=True):
    """Times at which v crosses threshold (rising or falling), linearly interpolated."""
    t, v = _waveform(t, v)
    try:
        threshold = float(threshold)
    except (TypeError, ValueError):
        raise ValueError(f"threshold must be a number, got {threshold!r}") from None
    if not math.isfinite(threshold):
        raise ValueError(f"threshold must be finite, got {threshold!r}")

    # A sample exactly at the threshold counts as above it, so a waveform that
    # touches the threshold and turns back gives no crossing.
    above = v >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if len(index) == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {threshold:g} between "
                         f"{v.min():g} and {v.max():g} in the record")

    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, threshold):
    """Mean frequency over the whole periods between the first and last rising crossings, and each period's frequency."""
    crossings = edges(t, v, threshold, rising=True)
    if len(crossings) < 2:
        raise ValueError(f"only {len(crossings)} rising crossing, a whole period needs two")
    periods = np.diff(crossings)
    mean = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    return mean, 1.0 / periods


# PHASE ERROR

def static_phase_error(ref_edges, div_edges):
    """Mean of div edge minus its nearest ref edge, in seconds, positive when div lags."""
    ref = _vector("ref_edges", ref_edges, minimum=2)
    div = _vector("div_edges", div_edges, minimum=1)
    _increasing("ref_edges", ref)
    _increasing("div_edges", div)

    after = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    before = after - 1
    nearest = np.where(div - ref[before] <= ref[after] - div, before, after)

    # Every div edge must have its own ref edge, and no ref edge may be skipped
    # between the first and the last pair, or a slip or a wrong ratio would be
    # averaged in as a phase error.
    if len(div) > 1:
        jumps = np.diff(nearest)
        if np.any(jumps != 1):
            bad = int(np.flatnonzero(jumps != 1)[0])
            if jumps[bad] == 0:
                what = "pair with the same reference edge"
            else:
                what = f"have {jumps[bad] - 1} unpaired reference edge(s) between them"
            raise ValueError(f"div edges {bad} and {bad + 1} (at {div[bad]:.6g} s and "
                             f"{div[bad + 1]:.6g} s) {what}, so the edges do not pair one to one")
    first, last = nearest[0], nearest[-1]
    if (first == 0 and div[0] < ref[0] - (ref[1] - ref[0]) / 2) or \
            (last == len(ref) - 1 and div[-1] > ref[-1] + (ref[-1] - ref[-2]) / 2):
        raise ValueError("div edges run past the reference record by more than half a period")

    return float(np.mean(div - ref[nearest]))


# REFERENCE SPUR

def spur_dbc(t, vtune, fref, kvco_hz_per_v, points_per_period=256):
    """Reference spur 20*log10(Kvco*|V1|/(2*fref)) from the fref component of vtune over the last whole reference periods."""
    t, vtune = _waveform(t, vtune)
    fref = _positive("fref", fref)
    kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
    if not isinstance(points_per_period, int) or points_per_period < 8:
        raise ValueError(f"points_per_period must be an integer of 8 or more, got {points_per_period!r}")

    period = 1.0 / fref
    span = t[-1] - t[0]
    periods = int(math.floor(span / period * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"record of {span:.4g} s is shorter than one reference period ({period:.4g} s)")

    # The simulator's time steps are not uniform, so the record is resampled on
    # a uniform grid before the single-bin DFT.
    count = periods * points_per_period
    grid = t[-1] - periods * period + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, t, vtune)
    samples -= samples.mean()
    phasor = np.exp(-2j * np.pi * np.arange(count) * periods / count)
    v1 = 2.0 * abs(np.sum(samples * phasor)) / count

    if v1 == 0:
        return -math.inf
    return 20.0 * math.log10(kvco * v1 / (2.0 * fref))


# SETTLING

def settle_time(div_edges, f_target, fref, ppm=20, window=64):
    """Time after which the frequency averaged over `window` reference cycles stays within `ppm` of f_target."""
    div = _vector("div_edges", div_edges, minimum=2)
    _increasing("div_edges", div)
    f_target = _positive("f_target", f_target)
    fref = _positive("fref", fref)
    ppm = _positive("ppm", ppm)
    if not isinstance(window, (int, np.integer)) or window < 1:
        raise ValueError(f"window must be a positive integer, got {window!r}")
    if len(div) < 2 * window + 1:
        raise ValueError(f"{len(div)} div edges are too few to judge settling over "
                         f"{window}-cycle windows, at least {2 * window + 1} needed")

    # The ratio is f_target/fref by construction, so the output frequency
    # averaged over a window is ratio * window / (duration of window div periods).
    ratio = f_target / fref
    averaged = ratio * window / (div[window:] - div[:-window])
    error_ppm = np.abs(averaged / f_target - 1.0) * 1e6

    outside = np.flatnonzero(error_ppm > ppm)
    if len(outside) and outside[-1] == len(error_ppm) - 1:
        raise ValueError(f"not settled: the last {window}-cycle average is "
                         f"{error_ppm[-1]:.3g} ppm from target, limit {ppm:g} ppm")
    first = outside[-1] + 1 if len(outside) else 0

    # The settled run must hold for one more whole window after the first good
    # window to show that it stays.
    if len(error_ppm) - first <= window:
        raise ValueError(f"record ends within {window} cycles of settling, too short to judge")

    # Time stamps are the end of each window.
    return float(div[first + window])


# MODEL AGREEMENT

def response_difference_pct(times, response, other_times, other_response, span=200e-9, period=4e-9):
    """Largest difference of two per-cycle phase-step responses over `span` from the step, in percent of the
    first response's peak.

    The second response is interpolated onto the first one's cycle times, and both must reach from the
    first cycle after the step to within a cycle of the span's end.
    """
    times, response = _waveform(times, response)
    other_times, other_response = _waveform(other_times, other_response)
    span = _positive("span", span)
    period = _positive("period", period)
    for name, stamps in (("first", times), ("second", other_times)):
        if stamps[0] > period or stamps[-1] < span - period:
            raise ValueError(f"the {name} response covers {stamps[0] * 1e9:.1f} to {stamps[-1] * 1e9:.1f} ns, "
                             f"not the {span * 1e9:.0f} ns after the step")

    # a cycle that lands on the span's end by rounding still counts
    end = span + period / 2
    inside = (times >= max(0.0, other_times[0])) & (times <= min(end, other_times[-1]))
    peak = float(np.max(np.abs(response[(times >= 0) & (times <= end)])))
    if peak == 0:
        raise ValueError("the first response is zero over the span, so it has no peak to scale by")
    difference = np.abs(response[inside] - np.interp(times[inside], other_times, other_response))
    return 100.0 * float(np.max(difference)) / peak


# WORST CASE

def worst(values, key=None):
    """Value with the largest key (the value itself by default); a mapping returns its (name, value) pair."""
    named = isinstance(values, Mapping)
    if named:
        items = list(values.items())
    else:
        try:
            items = list(enumerate(values))
        except TypeError:
            raise ValueError(f"values must be a sequence or a mapping, got {type(values).__name__}") from None
    if not items:
        raise ValueError("no values to pick the worst from")

    ranked = []
    for name, value in items:
        score = value if key is None else key(value)
        try:
            score = float(score)
        except (TypeError, ValueError):
            raise ValueError(f"key of {name!r} ({score!r}) is not a number") from None
        if math.isnan(score):
            raise ValueError(f"key of {name!r} is NaN")
        try:
            tie = float(value)
        except (TypeError, ValueError):
            tie = -math.inf
        ranked.append((score, tie, repr(value), str(name) if named else "", name, value))

    # Ties on the key go to the larger value, then by its text and name, so the
    # answer never depends on the order of the input.
    best = max(ranked, key=lambda item: item[:4])
    return (best[4], best[5]) if named else best[5]
