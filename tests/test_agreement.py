import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.measure import response_difference_pct  # noqa: E402

TREF = 4e-9
SPAN = 200e-9


def response(scale=1.0, tau=40e-9, ring=60e-9, start=0.0, stop=SPAN):
    """A second-order phase-step response sampled once a reference cycle: -100 ps at the step, back to 0."""
    times = np.arange(start, stop + TREF / 2, TREF)
    values = -100e-12 * scale * np.exp(-times / tau) * np.cos(2 * np.pi * times / ring)
    return times, values


def test_equal_responses_agree():
    times, values = response()
    assert response_difference_pct(times, values, times, values) == pytest.approx(0.0, abs=1e-9)


def test_scaled_response_gives_its_share():
    times, values = response()
    other_times, other_values = response(scale=1.1)
    assert response_difference_pct(times, values, other_times, other_values) == pytest.approx(10.0, rel=1e-6)


def test_factor_of_two_and_swapped_sign():
    times, values = response()
    assert response_difference_pct(times, values, times, 2 * values) == pytest.approx(100.0, rel=1e-6)
    assert response_difference_pct(times, values, times, -values) == pytest.approx(200.0, rel=1e-6)


def test_scaled_by_the_first_response_peak():
    times, values = response()
    # the same difference, read against a response twice as large
    assert response_difference_pct(times, 2 * values, times, 2.2 * values) == pytest.approx(10.0, rel=1e-6)
    assert response_difference_pct(times, 1.1 * values, times, values) == pytest.approx(100 / 11, rel=1e-6)


@pytest.mark.parametrize("cycle", [0, 25, 50])
def test_worst_cycle_found_wherever_it_sits(cycle):
    times, values = response()
    other = values.copy()
    other[cycle] += 30e-12
    other[(cycle + 17) % len(other)] -= 10e-12
    assert response_difference_pct(times, values, times, other) == pytest.approx(30.0, rel=1e-6)
    assert response_difference_pct(times, other, times, values) == pytest.approx(
        30e-12 / np.max(np.abs(other)) * 100, rel=1e-6)


def test_other_sampled_at_other_times_is_interpolated():
    times, values = response(stop=SPAN + 8e-9)
    fine = np.arange(0, SPAN + 8e-9, 0.1e-9)
    fine_values = -100e-12 * np.exp(-fine / 40e-9) * np.cos(2 * np.pi * fine / 60e-9)
    assert response_difference_pct(times, values, fine, fine_values) < 0.01


def test_delayed_response_is_a_difference():
    times, values = response()
    late = np.concatenate([[values[0]], values[:-1]])
    assert response_difference_pct(times, values, times, late) > 5.0


def test_truncated_response_fails():
    times, values = response()
    short_times, short_values = response(stop=100e-9)
    with pytest.raises(ValueError, match="not the 200 ns"):
        response_difference_pct(times, values, short_times, short_values)
    with pytest.raises(ValueError, match="not the 200 ns"):
        response_difference_pct(short_times, short_values, times, values)
    late_times, late_values = response(start=20e-9)
    with pytest.raises(ValueError, match="not the 200 ns"):
        response_difference_pct(times, values, late_times, late_values)


def test_garbled_response_fails():
    times, values = response()
    garbled = values.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response_difference_pct(times, values, times, garbled)
    with pytest.raises(ValueError, match="differ in length"):
        response_difference_pct(times, values, times, values[:-3])
    with pytest.raises(ValueError):
        response_difference_pct(times[::-1], values, times, values)
    with pytest.raises(ValueError):
        response_difference_pct([], [], times, values)
    with pytest.raises(ValueError, match="no peak"):
        response_difference_pct(times, 0 * values, times, values)
