import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import (average_frequency, ripple_fundamental, settling_time, spur_dbc,  # noqa: E402
                           wander_ppm, worst)

TREF = 4e-9
F0 = 3.2e9


def exponential_record(amplitude, tau, cycles=800, step_cycle=100):
    """Ring phase at each reference time for f = F0 (1 + amplitude exp(-(t - t_step)/tau)) after the step."""
    times = TREF * np.arange(cycles)
    step = step_cycle * TREF
    after = np.clip(times - step, 0, None)
    phase = F0 * times + F0 * amplitude * tau * (1 - np.exp(-after / tau))
    return times, phase, step


def analytic_settle(amplitude, tau, window=64, tolerance=20e-6):
    # the window average of a exp(-t/tau) ending at t is a tau (exp(-(t - W)/tau) - exp(-t/tau)) / W
    width = window * TREF
    factor = abs(amplitude) * tau * (math.exp(width / tau) - 1) / width
    return tau * math.log(factor / tolerance)


@pytest.mark.parametrize("amplitude", [0.0625, -0.0625])
def test_settling_of_a_known_exponential(amplitude):
    tau = 100e-9
    times, phase, step = exponential_record(amplitude, tau)
    expected = analytic_settle(amplitude, tau)
    assert settling_time(times, phase, F0, step) == pytest.approx(expected, abs=TREF)


def test_slower_exponential_settles_later_by_its_time_constant():
    fast = settling_time(*exponential_record(0.0625, 100e-9)[:2], F0, 400e-9)
    slow = settling_time(*exponential_record(0.0625, 200e-9, cycles=1200)[:2], F0, 400e-9)
    assert slow > 1.7 * fast


@pytest.mark.parametrize("bump_cycle", [300, 600])
def test_a_late_excursion_sets_the_time(bump_cycle):
    times, phase, step = exponential_record(0.0625, 50e-9, cycles=1000)
    # 400 ppm for 8 cycles: a window holding 4 of them reads 25 ppm and one holding 3 reads 18.75 ppm,
    # so the last window outside ends at bump_cycle + 67
    bump = np.zeros(len(times))
    bump[bump_cycle:bump_cycle + 8] = 400e-6 * F0 * TREF
    phase = phase + np.cumsum(bump)
    seconds = settling_time(times, phase, F0, step)
    assert seconds == pytest.approx((bump_cycle + 68) * TREF - step, abs=0.1 * TREF)


def test_unsettled_record_fails():
    times, phase, step = exponential_record(0.0625, 1e-6, cycles=400)
    with pytest.raises(ValueError, match="not within"):
        settling_time(times, phase, F0, step)


def test_garbled_records_fail():
    times, phase, step = exponential_record(0.0625, 100e-9)
    with pytest.raises(ValueError):
        settling_time(times[:10], phase[:10], F0, step)
    broken = phase.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        settling_time(times, broken, F0, step)
    with pytest.raises(ValueError):
        settling_time(times, phase[:-1], F0, step)
    with pytest.raises(ValueError):
        settling_time(times[::-1], phase, F0, step)


def test_average_frequency_of_a_steady_ring():
    times = TREF * np.arange(200)
    _, frequency = average_frequency(times, F0 * times)
    assert frequency == pytest.approx(np.full(136, F0), rel=1e-12)


def test_wander_of_a_known_modulation():
    times = TREF * np.arange(2000)
    period = 1000 * TREF
    # frequency F0 (1 + 30 ppm cos) averaged over 64 cycles keeps sinc(64 T / period) of it
    phase = F0 * times + F0 * 30e-6 * period / (2 * np.pi) * np.sin(2 * np.pi * times / period)
    peak, rms = wander_ppm(times, phase, F0)
    kept = np.sinc(64 * TREF / period)
    assert peak == pytest.approx(30 * kept, rel=0.02)
    assert rms == pytest.approx(30 * kept / math.sqrt(2), rel=0.05)


# SPUR

def ripple(amplitude, cycles=64, per_cycle=32, drift=0.0, phase=0.4):
    n = np.arange(cycles * per_cycle)
    values = 0.3 + drift * n + amplitude * np.sin(2 * np.pi * n / per_cycle + phase)
    values += 0.3 * amplitude * np.sin(4 * np.pi * n / per_cycle)
    return values.reshape(cycles, per_cycle)


@pytest.mark.parametrize("amplitude", [1e-5, 2e-5])
def test_ripple_fundamental_of_a_known_tone(amplitude):
    assert ripple_fundamental(ripple(amplitude)) == pytest.approx(amplitude, rel=0.02)


def test_ripple_ignores_a_slow_drift():
    assert ripple_fundamental(ripple(1e-5, drift=1e-8)) == pytest.approx(1e-5, rel=0.03)


def test_spur_of_a_known_ripple():
    # 3 GHz/V and 10 uV at 250 MHz: beta = 1.2e-4, spur 20 log(beta / 2) = -84.4 dBc
    assert spur_dbc(3e9, 1e-5, 250e6) == pytest.approx(20 * math.log10(3e9 * 1e-5 / 5e8), abs=1e-9)
    assert spur_dbc(3e9, 1e-5, 250e6) == pytest.approx(-84.44, abs=0.01)
    assert spur_dbc(3e9, 2e-5, 250e6) - spur_dbc(3e9, 1e-5, 250e6) == pytest.approx(6.02, abs=0.01)


def test_garbled_ripple_fails():
    with pytest.raises(ValueError):
        ripple_fundamental(np.ones(32))
    broken = ripple(1e-5)
    broken[3, 4] = np.inf
    with pytest.raises(ValueError):
        ripple_fundamental(broken)
    with pytest.raises(ValueError):
        spur_dbc(-3e9, 1e-5, 250e6)


# WORST CASE

@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1], [2, 3, 1]])
def test_worst_is_found_in_any_order(order):
    values = {1: 0.81, 2: 0.97, 3: 0.64}
    shuffled = {key: values[key] for key in order}
    assert worst(shuffled) == 2
    assert worst(shuffled, lowest=True) == 3


def test_a_case_without_a_value_is_worst():
    assert worst({"a": 0.9, "b": None, "c": 0.95}) == "b"
    assert worst({"a": -60.0, "b": float("nan")}) == "b"
    with pytest.raises(ValueError):
        worst({})


def test_first_entry_comes_before_a_later_excursion():
    from model.measure import first_within

    times, phase, step = exponential_record(0.0625, 50e-9, cycles=1000)
    bump = np.zeros(len(times))
    bump[600:608] = 400e-6 * F0 * TREF
    phase = phase + np.cumsum(bump)
    entry = first_within(times, phase, F0, step)
    assert entry == pytest.approx(analytic_settle(0.0625, 50e-9), abs=TREF)
    assert entry < settling_time(times, phase, F0, step)
    assert first_within(*exponential_record(0.0625, 1e-6, cycles=300)[:2], F0, 400e-9) is None
