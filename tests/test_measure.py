import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.measure import (edges, fm_deviation, frequency, ripple_tone, settle_time, settled,  # noqa: E402
                            spur_dbc, static_phase_error, worst)

FREF = 250e6
TREF = 1 / FREF
KVCO = 2.9e9


def uneven_time(stop, step, seed=7):
    """Time points with steps between 0.2 and 1.0 of `step`, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * step, step, int(2 * stop / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def triangle(t, period, low=0.0, high=0.7, delay=0.0):
    """Triangle wave at its low at t = delay, so linear interpolation between samples is exact."""
    phase = ((t - delay) / period) % 1.0
    return low + (high - low) * (1.0 - np.abs(2.0 * phase - 1.0))


# EDGES

def test_edges_rising_and_falling_times():
    period = 1e-9
    t = uneven_time(10.3e-9, 20e-12)
    v = triangle(t, period, delay=0.1e-9)

    rising = edges(t, v, 0.35)
    falling = edges(t, v, 0.35, rising=False)

    # Mid-swing is reached a quarter period after the low, three quarters on the way down.
    assert np.allclose(rising, 0.1e-9 + 0.25e-9 + period * np.arange(len(rising)), atol=1e-16)
    assert np.allclose(falling, 0.1e-9 + 0.75e-9 + period * np.arange(len(falling)), atol=1e-16)
    assert len(rising) == 10 and len(falling) == 10


def test_edges_follow_threshold():
    t = uneven_time(4e-9, 20e-12)
    v = triangle(t, 2e-9)
    assert edges(t, v, 0.175)[0] == pytest.approx(0.25e-9, abs=1e-16)
    assert edges(t, v, 0.525)[0] == pytest.approx(0.75e-9, abs=1e-16)


def test_edges_record_starting_high_has_no_false_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.7, 0.7, 0.0, 0.0, 0.7])
    assert np.allclose(edges(t, v, 0.35), [3.5])
    assert np.allclose(edges(t, v, 0.35, rising=False), [1.5])


@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2, 3], [0.0, 0.1, 0.2, 0.3], "no rising crossing"),
    ([0, 1, 2], [0.0, 0.7], "differ in length"),
    ([0, 1, 2, 3], [0.0, np.nan, 0.7, 0.0], "NaN"),
    ([0, 2, 1, 3], [0.0, 0.7, 0.0, 0.7], "not strictly increasing"),
    ([0, 1, 1, 3], [0.0, 0.7, 0.0, 0.7], "not strictly increasing"),
    ([0.0], [0.7], "at least 2"),
    ([], [], "at least 2"),
    (["0", "x", "2"], [0, 1, 0], "not numeric"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "one-dimensional"),
])
def test_edges_reject_garbled_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        edges(t, v, 0.35)


# FREQUENCY

def test_frequency_mean_and_per_period():
    period = 1 / 3.3e9
    t = uneven_time(20e-9, 2e-12)
    v = triangle(t, period)

    mean, each = frequency(t, v, 0.35)

    assert mean == pytest.approx(3.3e9, rel=1e-9)
    assert np.allclose(each, 3.3e9, rtol=1e-9)
    assert len(each) == len(edges(t, v, 0.35)) - 1


def test_frequency_alternating_periods():
    # Rising edges at 0, 240, 500, 740 and 1000 ps: periods of 240 and 260 ps.
    rise = np.array([0, 240, 500, 740, 1000]) * 1e-12
    t = (rise[:, None] + np.array([-5, 5, 100, 110]) * 1e-12).ravel()
    v = np.tile([0.0, 0.7, 0.7, 0.0], len(rise))

    mean, each = frequency(t, v, 0.35)

    assert mean == pytest.approx(4 / 1000e-12)
    assert np.allclose(1 / each, [240e-12, 260e-12, 240e-12, 260e-12], rtol=1e-9)


def test_frequency_needs_a_whole_period():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    with pytest.raises(ValueError, match="whole period"):
        frequency(t, v, 0.35)


# STATIC PHASE ERROR

@pytest.mark.parametrize("offset", [12e-12, -7e-12, 0.0])
def test_static_phase_error_sign_and_size(offset):
    ref = 1e-9 + TREF * np.arange(50)
    jitter = 1e-12 * np.sin(np.arange(50))
    div = ref + offset + jitter - jitter.mean()

    assert static_phase_error(ref, div) == pytest.approx(offset, abs=1e-16)


def test_static_phase_error_swapped_arguments_flip_sign():
    ref = TREF * np.arange(20)
    div = ref + 20e-12
    assert static_phase_error(div, ref) == pytest.approx(-static_phase_error(ref, div))


def test_static_phase_error_accepts_a_shorter_divider_record():
    ref = TREF * np.arange(40)
    div = ref[5:30] - 3e-12
    assert static_phase_error(ref, div) == pytest.approx(-3e-12, abs=1e-16)


def test_static_phase_error_rejects_a_slip():
    ref = TREF * np.arange(40)
    div = np.delete(ref + 10e-12, 17)
    with pytest.raises(ValueError, match="one to one"):
        static_phase_error(ref, div)


def test_static_phase_error_rejects_half_rate_divider():
    ref = TREF * np.arange(40)
    with pytest.raises(ValueError, match="one to one"):
        static_phase_error(ref, ref[::2] + 5e-12)


def test_static_phase_error_rejects_two_edges_on_one_reference():
    ref = TREF * np.arange(10)
    div = np.sort(np.concatenate([ref, [ref[4] + 0.2 * TREF]]))
    with pytest.raises(ValueError, match="same reference edge"):
        static_phase_error(ref, div)


@pytest.mark.parametrize("ref, div, message", [
    ([0.0], [0.0], "at least 2"),
    ([0.0, 4e-9], [], "at least 1"),
    ([0.0, 8e-9, 4e-9], [4e-9], "not strictly increasing"),
    ([0.0, 4e-9, 8e-9], [4e-9, 4e-9], "not strictly increasing"),
    ([0.0, 4e-9, np.nan], [4e-9], "NaN"),
    ([0.0, 4e-9, 8e-9], [20e-9], "past the reference record"),
])
def test_static_phase_error_rejects_garbled_input(ref, div, message):
    with pytest.raises(ValueError, match=message):
        static_phase_error(ref, div)


# REFERENCE SPUR

def ripple(t, fundamental, second=0.0, phase=0.7):
    return (0.3 + fundamental * np.cos(2 * np.pi * FREF * t + phase)
            + second * np.cos(2 * np.pi * 2 * FREF * t + 0.3))


def test_spur_from_known_ripple():
    t = uneven_time(40.5e-9, 10e-12) + 1.3e-9
    amplitude = 20e-6
    expected = 20 * math.log10(KVCO * amplitude / (2 * FREF))     # -38.7 dBc

    assert spur_dbc(t, ripple(t, amplitude, second=3 * amplitude), FREF, KVCO) == pytest.approx(expected, abs=0.02)
    assert spur_dbc(t, ripple(t, 2 * amplitude), FREF, KVCO) == pytest.approx(expected + 6.02, abs=0.02)
    assert spur_dbc(t, ripple(t, amplitude), FREF, 2 * KVCO) == pytest.approx(expected + 6.02, abs=0.02)


def test_spur_ignores_other_harmonics_and_drift():
    t = uneven_time(40e-9, 10e-12)
    v = ripple(t, 0.0, second=1e-3)
    assert spur_dbc(t, v, FREF, KVCO) < -120


def test_spur_of_a_pulse_train():
    # 1 mV pulses of 10% duty: the fundamental is (2/pi) sin(pi/10) mV.
    t = np.sort(np.concatenate([TREF * np.arange(12)[:, None] + np.array([0, 1e-15, 0.4e-9, 0.4e-9 + 1e-15])]).ravel())
    t = np.unique(np.concatenate([t, uneven_time(t[-1], 20e-12)]))
    v = np.where((t % TREF) < 0.4e-9 + 0.5e-15, 1e-3, 0.0)
    v1 = 2 / math.pi * math.sin(math.pi / 10) * 1e-3
    expected = 20 * math.log10(KVCO * v1 / (2 * FREF))
    assert spur_dbc(t, v, FREF, KVCO, points_per_period=4000) == pytest.approx(expected, abs=0.05)


def test_spur_of_flat_vtune():
    t = uneven_time(10e-9, 20e-12)
    assert spur_dbc(t, np.full_like(t, 0.3), FREF, KVCO) < -200
    assert spur_dbc(t, np.zeros_like(t), FREF, KVCO) == -math.inf


@pytest.mark.parametrize("stop, fref, kvco, message", [
    (3.9e-9, FREF, KVCO, "shorter than one reference period"),
    (10e-9, 0.0, KVCO, "fref must be positive"),
    (10e-9, FREF, -KVCO, "kvco_hz_per_v must be positive"),
    (10e-9, FREF, math.nan, "kvco_hz_per_v must be positive"),
])
def test_spur_rejects_bad_input(stop, fref, kvco, message):
    t = uneven_time(stop, 20e-12)
    with pytest.raises(ValueError, match=message):
        spur_dbc(t, ripple(t, 1e-5), fref, kvco)


def test_spur_rejects_garbled_waveform():
    t = uneven_time(10e-9, 20e-12)
    v = ripple(t, 1e-5)
    with pytest.raises(ValueError, match="differ in length"):
        spur_dbc(t, v[:-3], FREF, KVCO)
    with pytest.raises(ValueError, match="not strictly increasing"):
        spur_dbc(t[::-1], v, FREF, KVCO)
    v[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spur_dbc(t, v, FREF, KVCO)


# SETTLING

def divider_edges(period_error_ppm):
    """Divider edges whose k-th period is TREF * (1 + error[k] * 1e-6)."""
    periods = TREF * (1 + np.asarray(period_error_ppm) * 1e-6)
    return 2e-9 + np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_after_a_step(sign):
    # 200 cycles 5000 ppm off, then 100 cycles 30 ppm off, then on target.
    # A 64-cycle window that starts at cycle s holds 300 - s cycles at 30 ppm,
    # which averages within 20 ppm from s = 258 on (42 * 30 / 64 = 19.7 ppm).
    error = np.concatenate([np.full(200, 5000.0), np.full(100, 30.0), np.zeros(400)]) * sign
    div = divider_edges(error)

    assert settle_time(div, 3.3e9, FREF) == div[258 + 64]
    assert settle_time(div, 2.0e9, FREF) == div[258 + 64]


def test_settle_time_follows_ppm_and_window():
    error = np.concatenate([np.full(200, 5000.0), np.full(100, 30.0), np.zeros(400)])
    div = divider_edges(error)

    # Within 40 ppm the 30 ppm stretch already passes, and with 32-cycle
    # windows the stretch must shrink to 21 cycles (19.7 ppm).
    assert settle_time(div, 3.3e9, FREF, ppm=40) == div[200 + 64]
    assert settle_time(div, 3.3e9, FREF, window=32) == div[279 + 32]


def test_settle_time_of_a_settled_record_is_its_first_window():
    div = divider_edges(np.full(300, 5.0))
    assert settle_time(div, 3.3e9, FREF) == div[64]


def test_settle_time_never_settles():
    div = divider_edges(np.full(300, 25.0))
    with pytest.raises(ValueError, match="not settled"):
        settle_time(div, 3.3e9, FREF)


def test_settle_time_settling_at_the_end_is_too_short_to_judge():
    div = divider_edges(np.concatenate([np.full(200, 5000.0), np.zeros(100)]))
    with pytest.raises(ValueError, match="too short to judge"):
        settle_time(div, 3.3e9, FREF)


@pytest.mark.parametrize("div, message", [
    (divider_edges(np.zeros(100)), "too few"),
    (divider_edges(np.zeros(300))[::-1], "not strictly increasing"),
    (np.where(np.arange(301) == 150, np.nan, divider_edges(np.zeros(300))), "NaN"),
])
def test_settle_time_rejects_garbled_input(div, message):
    with pytest.raises(ValueError, match=message):
        settle_time(div, 3.3e9, FREF)


def test_settle_time_rejects_bad_target():
    div = divider_edges(np.zeros(300))
    with pytest.raises(ValueError, match="f_target"):
        settle_time(div, 0.0, FREF)
    with pytest.raises(ValueError, match="window"):
        settle_time(div, 3.3e9, FREF, window=0)


# WORST CASE

def test_worst_is_independent_of_order():
    spurs = [-48.0, -41.5, -52.0, -44.0]
    for order in itertools.permutations(spurs):
        assert worst(order) == -41.5

    phase_errors = [3e-12, -19e-12, 11e-12, 18e-12]
    for order in itertools.permutations(phase_errors):
        assert worst(order, key=abs) == -19e-12

    margins = [57.0, 61.0, 52.5]
    for order in itertools.permutations(margins):
        assert worst(order, key=lambda value: -value) == 52.5


def test_worst_of_named_seeds():
    seeds = {"seed1": 4e-12, "seed2": -21e-12, "seed3": 9e-12}
    for order in itertools.permutations(seeds.items()):
        assert worst(dict(order), key=abs) == ("seed2", -21e-12)


def test_worst_breaks_ties_the_same_way_in_both_orders():
    assert worst([5e-12, -5e-12], key=abs) == 5e-12
    assert worst([-5e-12, 5e-12], key=abs) == 5e-12
    assert worst({"a": -1.0, "b": 1.0}, key=abs) == ("b", 1.0)
    assert worst({"b": 1.0, "a": -1.0}, key=abs) == ("b", 1.0)


@pytest.mark.parametrize("values, message", [
    ([], "no values"),
    ({}, "no values"),
    ([1.0, math.nan], "NaN"),
    ([1.0, "high"], "not a number"),
    (None, "sequence or a mapping"),
])
def test_worst_rejects_bad_input(values, message):
    with pytest.raises(ValueError, match=message):
        worst(values)


# SUPPLY RIPPLE: FM AND VOLTAGE TONES

F_CLOCK = 4.0e9
F_RIPPLE = 50e6
RIPPLE_START = 20e-9


def fm_clock(deviation, second=0.0, drift_per_s=0.0, jitter=0.0, stop=125e-9, step=1.5e-12, seed=3):
    """Clock of mean F_CLOCK whose frequency is F_CLOCK * (1 + deviation sin + second sin(2 ...) + drift t).

    The sines are in phase with sin(w (t - RIPPLE_START)); jitter is the rms of Gaussian edge-time noise,
    drawn once a cycle and applied at the waveform's low point, so it never makes an extra crossing.
    """
    t = uneven_time(stop, step, seed)
    w = 2 * np.pi * F_RIPPLE
    x = t - RIPPLE_START
    phase = F_CLOCK * (t + drift_per_s * t ** 2 / 2
                       + deviation * (1 - np.cos(w * x)) / w
                       + second * (1 - np.cos(2 * w * x)) / (2 * w))
    noise = np.random.default_rng(seed).standard_normal(int(phase[-1]) + 2)
    phase += F_CLOCK * jitter * noise[np.floor(phase).astype(int)]
    return t, 0.35 - 0.35 * np.cos(2 * np.pi * phase)


def test_fm_deviation_known_tone_with_noise_and_drift():
    t, v = fm_clock(0.003, drift_per_s=0.01 / 100e-9, jitter=0.3e-12)
    fit = fm_deviation(t, v, 0.35, F_RIPPLE, RIPPLE_START + 20e-9, periods=4)
    assert fit.peak == pytest.approx(0.003, rel=0.03)
    assert fit.amplitude == pytest.approx(0.003, rel=0.03)
    assert fit.in_phase > 0
    # The drift moves the frequency by 0.8% over the window and is fitted, not read as deviation
    assert fit.mean == pytest.approx(F_CLOCK * (1 + 0.01 * 0.8), rel=2e-4)


def test_fm_deviation_doubles_with_the_ripple():
    small = fm_deviation(*fm_clock(0.002, jitter=0.3e-12), 0.35, F_RIPPLE, 40e-9).peak
    large = fm_deviation(*fm_clock(0.004, jitter=0.3e-12), 0.35, F_RIPPLE, 40e-9).peak
    assert large / small == pytest.approx(2.0, rel=0.03)


def test_fm_deviation_swapped_sign_keeps_the_peak():
    rising = fm_deviation(*fm_clock(0.003), 0.35, F_RIPPLE, 40e-9)
    falling = fm_deviation(*fm_clock(-0.003), 0.35, F_RIPPLE, 40e-9)
    assert rising.in_phase == pytest.approx(0.003, rel=0.02)
    assert falling.in_phase == pytest.approx(-0.003, rel=0.02)
    assert falling.peak == pytest.approx(rising.peak, rel=0.02)


def test_fm_deviation_adds_the_second_harmonic():
    fit = fm_deviation(*fm_clock(0.002, second=0.001), 0.35, F_RIPPLE, 40e-9)
    x = np.linspace(0, 1, 2001)
    expected = np.max(np.abs(0.002 * np.sin(2 * np.pi * x) + 0.001 * np.sin(4 * np.pi * x)))
    assert fit.peak == pytest.approx(expected, rel=0.02)
    assert fit.amplitude == pytest.approx(0.002, rel=0.02)


def test_fm_deviation_of_a_clean_clock_is_below_the_control_limit():
    t, v = fm_clock(0.0, drift_per_s=0.02 / 100e-9, jitter=0.3e-12)
    assert fm_deviation(t, v, 0.35, F_RIPPLE, 30e-9).peak < 0.0005 / 5


def test_fm_deviation_rejects_a_truncated_record():
    t, v = fm_clock(0.003, stop=90e-9)
    with pytest.raises(ValueError, match="whole ripple"):
        fm_deviation(t, v, 0.35, F_RIPPLE, 40e-9, periods=4)


def test_fm_deviation_rejects_a_missing_edge():
    t, v = fm_clock(0.003)
    gap = (t > 61.0e-9) & (t < 61.5e-9)
    v = np.where(gap, 0.0, v)
    with pytest.raises(ValueError, match="missing or extra edge"):
        fm_deviation(t, v, 0.35, F_RIPPLE, 40e-9)


def test_fm_deviation_rejects_a_clock_that_stops():
    t, v = fm_clock(0.003)
    v = np.where(t > 90e-9, 0.0, v)
    with pytest.raises(ValueError, match="do not cover"):
        fm_deviation(t, v, 0.35, F_RIPPLE, 40e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda t, v: (t, np.where(np.arange(len(v)) == 5000, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "not strictly increasing"),
    (lambda t, v: (t, v[:-3]), "differ in length"),
    (lambda t, v: (t, np.full_like(v, 0.1)), "no rising crossing"),
])
def test_fm_deviation_rejects_garbled_input(edit, message):
    t, v = edit(*fm_clock(0.003))
    with pytest.raises(ValueError, match=message):
        fm_deviation(t, v, 0.35, F_RIPPLE, 40e-9)


def test_fm_deviation_rejects_too_few_edges_for_the_harmonics():
    t = uneven_time(125e-9, 20e-12)
    v = triangle(t, 2e-9)
    with pytest.raises(ValueError, match="too few"):
        fm_deviation(t, v, 0.35, F_RIPPLE, 40e-9)


def voltage_ripple(amplitude, drift=0.0, noise=0.0, stop=125e-9, seed=5):
    t = uneven_time(stop, 20e-12, seed)
    w = 2 * np.pi * F_RIPPLE
    v = 0.3 + drift * t / stop + amplitude * np.sin(w * (t - RIPPLE_START)) * (t > RIPPLE_START)
    return t, v + noise * np.random.default_rng(seed).standard_normal(len(t))


def test_ripple_tone_known_amplitude_sign_and_factor_of_two():
    one = ripple_tone(*voltage_ripple(150e-6, drift=1e-3, noise=50e-6), F_RIPPLE, 40e-9)
    two = ripple_tone(*voltage_ripple(300e-6, drift=1e-3, noise=50e-6), F_RIPPLE, 40e-9)
    negative = ripple_tone(*voltage_ripple(-150e-6, drift=1e-3, noise=50e-6), F_RIPPLE, 40e-9)
    assert one.amplitude == pytest.approx(150e-6, rel=0.05)
    assert two.amplitude / one.amplitude == pytest.approx(2.0, rel=0.05)
    assert one.in_phase > 0 > negative.in_phase
    assert one.mean == pytest.approx(0.3 + 1e-3 * 80 / 125, abs=20e-6)


def test_ripple_tone_rejects_truncated_and_garbled_records():
    t, v = voltage_ripple(150e-6)
    with pytest.raises(ValueError, match="whole ripple"):
        ripple_tone(t, v, F_RIPPLE, 60e-9, periods=4)
    with pytest.raises(ValueError, match="NaN"):
        ripple_tone(t, np.where(t > 50e-9, np.nan, v), F_RIPPLE, 40e-9)
    with pytest.raises(ValueError, match="positive integer"):
        ripple_tone(t, v, F_RIPPLE, 40e-9, periods=0)


def test_settled_sees_a_node_still_moving():
    t = uneven_time(160e-9, 50e-12)
    v = 0.4 - 0.1 * np.exp(-t / 20e-9)
    moving, change = settled(t, v, 40e-9)
    still, small = settled(t, v, 150e-9)
    assert not moving and change > 1e-3
    assert still and abs(small) < 1e-3


def test_settled_sign_follows_the_direction_of_travel():
    t = uneven_time(100e-9, 50e-12)
    _, rising = settled(t, 0.3 + 1e-4 * t / 1e-9, 60e-9)
    _, falling = settled(t, 0.3 - 1e-4 * t / 1e-9, 60e-9)
    assert rising == pytest.approx(1e-3, rel=0.01) and falling == pytest.approx(-1e-3, rel=0.01)


def test_settled_rejects_a_record_without_two_windows():
    t = uneven_time(15e-9, 50e-12)
    with pytest.raises(ValueError, match="two"):
        settled(t, np.full_like(t, 0.3), 15e-9)
