import math
from collections.abc import Mapping
from typing import NamedTuple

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


# PERIODIC RIPPLE AND FREQUENCY MODULATION

def _periodic_fit(times, values, f_ripple, harmonics, origin):
    """Least squares of offset, slope and the first `harmonics` harmonics of f_ripple.

    Returns the offset, the slope and one complex amplitude a harmonic (the tone is Re(c * exp(j h w t))).
    """
    w = 2 * np.pi * f_ripple * (times - origin)
    columns = [np.ones_like(times), times - times.mean()]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * w), np.sin(h * w)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the record cannot separate the ripple's harmonics from offset and slope")
    tones = coefficients[2::2] - 1j * coefficients[3::2]
    return coefficients[0], coefficients[1], tones


def _periodic_peak(tones, points=720):
    """Largest magnitude over one ripple period of the sum of harmonic tones."""
    phase = 2 * np.pi * np.arange(points) / points
    wave = sum((tone * np.exp(1j * h * phase)).real for h, tone in enumerate(tones, start=1))
    return float(np.max(np.abs(wave)))


def _ripple_window(t, f_ripple, start, periods):
    f_ripple = _positive("f_ripple", f_ripple)
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    try:
        start = float(start)
    except (TypeError, ValueError):
        raise ValueError(f"start must be a number, got {start!r}") from None
    stop = start + periods / f_ripple
    slack = 1e-6 / f_ripple  # rounding of the window's ends
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"the record ({t[0]:.4g} to {t[-1]:.4g} s) does not hold {periods} whole ripple "
                         f"periods from {start:.4g} s")
    return f_ripple, start, stop


def _harmonics(harmonics):
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")
    return int(harmonics)


class Tone(NamedTuple):
    peak: float           # largest excursion of the fitted periodic part, harmonics included
    fundamental: complex  # Re(fundamental * exp(j w (t - start))) is the fitted fundamental
    mean: float

    @property
    def amplitude(self):
        return abs(self.fundamental)

    @property
    def in_phase(self):
        """Part of the fundamental in phase with sin(w (t - start)), signed."""
        return -self.fundamental.imag


def ripple_tone(t, v, f_ripple, start, periods=4, harmonics=3, points_per_period=200):
    """Fitted ripple of v at f_ripple and its harmonics over whole periods from `start`, in v's unit.

    The record is resampled on a uniform grid first, so the simulator's uneven steps do not weight the fit.
    """
    t, v = _waveform(t, v)
    harmonics = _harmonics(harmonics)
    f_ripple, start, stop = _ripple_window(t, f_ripple, start, periods)
    count = periods * points_per_period
    grid = start + np.arange(count) * (stop - start) / count
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4 * harmonics + 4:
        raise ValueError(f"only {np.count_nonzero(inside)} samples in the ripple window")
    offset, _, tones = _periodic_fit(grid, np.interp(grid, t, v), f_ripple, harmonics, start)
    return Tone(_periodic_peak(tones), complex(tones[0]), float(offset))


def _median_of_even(values, describe):
    """The median of values that must all lie within 25% of it; describe(index, median) names the first that
    does not."""
    median = np.median(values)
    odd = np.flatnonzero(np.abs(values / median - 1) > 0.25)
    if len(odd):
        raise ValueError(f"{describe(int(odd[0]), median)}: a missing or extra edge")
    return median


def _period_record(crossings, start, stop):
    """Midpoint and frequency of every period between successive crossings, which must cover start to stop."""
    durations = np.diff(crossings)

    # A lost or extra edge gives a period far from its neighbours, and would be fitted as a tone
    median = _median_of_even(durations, lambda bad, median: f"clock period {bad} ({durations[bad]:.4g} s) is "
                             f"more than 25% from the median {median:.4g} s")

    # Edges must reach both ends of the window, or a gap at either end goes unfitted
    if crossings[0] - start > 2 * median or stop - crossings[-1] > 2 * median:
        raise ValueError("the clock's edges do not cover the ripple window")

    return 0.5 * (crossings[1:] + crossings[:-1]), 1 / durations


def fm_deviation(t, v, threshold, f_ripple, start, periods=4, harmonics=3, rising=True):
    """Peak periodic frequency deviation of a clock at f_ripple and its harmonics, as a fraction.

    Each period between crossings of `threshold` inside the window gives one frequency sample at its
    midpoint. Offset, slope and the harmonics are fitted by least squares over `periods` whole ripple
    periods from `start`, so a drift of the mean frequency is not read as deviation.

    Returns a Tone whose peak and fundamental are relative to the mean frequency, and whose mean is in Hz.
    """
    t, v = _waveform(t, v)
    harmonics = _harmonics(harmonics)
    f_ripple, start, stop = _ripple_window(t, f_ripple, start, periods)
    crossings = edges(t, v, threshold, rising=rising)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    per_ripple = (len(crossings) - 1) / periods
    if per_ripple < 4 * harmonics:
        raise ValueError(f"{len(crossings)} clock edges in {periods} ripple periods are too few to fit "
                         f"{harmonics} harmonics")
    midpoints, frequencies = _period_record(crossings, start, stop)
    offset, _, tones = _periodic_fit(midpoints, frequencies, f_ripple, harmonics, start)
    if offset <= 0:
        raise ValueError("fitted mean frequency is not positive")
    return Tone(_periodic_peak(tones) / offset, complex(tones[0]) / offset, float(offset))


class Sidebands(NamedTuple):
    index: tuple          # FM modulation index at each harmonic of the modulating frequency, from the first
    mean: float           # Hz

    def level_dbc(self, harmonic):
        """Narrow-band FM sideband 20 log10(beta / 2) at this harmonic, in dBc."""
        if not 1 <= harmonic <= len(self.index):
            raise ValueError(f"no harmonic {harmonic} in a fit of {len(self.index)}")
        beta = self.index[harmonic - 1]
        return 20 * math.log10(beta / 2) if beta > 0 else -math.inf

    def worst(self):
        """Harmonic with the highest sideband, and its level in dBc."""
        levels = {harmonic: self.level_dbc(harmonic) for harmonic in range(1, len(self.index) + 1)}
        harmonic = max(levels, key=lambda h: (levels[h], -h))
        return harmonic, levels[harmonic]


def sideband_fit(midpoints, frequencies, f_mod, start, periods, harmonics=2):
    """Modulation index at f_mod and its harmonics from a per-period frequency record.

    Each sample is one clock period's mean frequency at the period's midpoint. Offset, slope and the
    harmonics are fitted by least squares over `periods` whole periods of f_mod from `start`.
    """
    midpoints = _vector("midpoints", midpoints, minimum=2)
    frequencies = _vector("frequencies", frequencies, minimum=2)
    if len(midpoints) != len(frequencies):
        raise ValueError(f"midpoints and frequencies differ in length ({len(midpoints)} and {len(frequencies)})")
    _increasing("midpoints", midpoints)
    harmonics = _harmonics(harmonics)
    f_mod = _positive("f_mod", f_mod)
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    start = float(start)
    stop = start + periods / f_mod
    if np.any(frequencies <= 0):
        raise ValueError("a period's frequency is not positive")

    inside = (midpoints >= start) & (midpoints <= stop)
    times, values = midpoints[inside], frequencies[inside]
    if len(times) < 2:
        raise ValueError(f"{len(times)} periods in the fit window")

    # A lost or extra edge shows as one period far from the rest
    median = _median_of_even(values, lambda bad, median: f"period at {times[bad]:.4g} s reads {values[bad]:.4g} Hz, "
                             f"more than 25% from the median {median:.4g} Hz")

    # The record must reach both ends of the window and hold no gap, or part of it goes unfitted
    if times[0] - start > 2 / median or stop - times[-1] > 2 / median:
        raise ValueError(f"the record ({midpoints[0]:.4g} to {midpoints[-1]:.4g} s) does not cover {periods} "
                         f"whole modulation periods from {start:.4g} s")
    gaps = np.diff(times)
    if np.max(gaps) > 3 / median:
        raise ValueError(f"the record has a gap of {np.max(gaps):.4g} s in the fit window")
    if len(times) < (2 * harmonics + 1) * periods:
        raise ValueError(f"{len(times)} periods in {periods} modulation periods are too few to fit "
                         f"{harmonics} harmonics")

    offset, _, tones = _periodic_fit(times, values, f_mod, harmonics, start)
    if offset <= 0:
        raise ValueError("fitted mean frequency is not positive")

    # A period's frequency is the tone averaged over that period, which scales the tone by
    # sinc(h f_mod / f), so the fitted amplitude is divided by it (-1.4 dB at 500 MHz on 1.6 GHz).
    index = []
    for h, tone in enumerate(tones, start=1):
        deviation = abs(tone) / np.sinc(h * f_mod / offset)
        index.append(float(deviation / (h * f_mod)))
    return Sidebands(tuple(index), float(offset))


def fm_sidebands(t, v, threshold, f_mod, start, periods, harmonics=2, rising=True):
    """Modulation index of a clock at f_mod and its harmonics, fitted on its per-period frequency."""
    t, v = _waveform(t, v)
    f_mod, start, stop = _ripple_window(t, f_mod, start, periods)
    crossings = edges(t, v, threshold, rising=rising)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 2:
        raise ValueError(f"{len(crossings)} clock edges in the fit window")
    midpoints, frequencies = _period_record(crossings, start, stop)
    return sideband_fit(midpoints, frequencies, f_mod, start, periods, harmonics)


def settled(t, v, end, window=10e-9, limit=1e-3):
    """Whether v's means over the two windows before `end` differ by less than `limit`; returns (bool, change)."""
    t, v = _waveform(t, v)
    window = _positive("window", window)
    limit = _positive("limit", limit)
    end = float(end)
    if end - 2 * window < t[0] or end > t[-1]:
        raise ValueError(f"the record ({t[0]:.4g} to {t[-1]:.4g} s) does not hold two {window:.3g} s "
                         f"windows before {end:.4g} s")
    means = []
    for first in (end - 2 * window, end - window):
        grid = np.linspace(first, first + window, 201)
        means.append(float(np.mean(np.interp(grid, t, v))))
    change = means[1] - means[0]
    return abs(change) < limit, change
