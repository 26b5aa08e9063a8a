import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop_filter import VTUNE, LoopFilter, Slice  # noqa: E402
from model.statespace import LinearSystem, expm  # noqa: E402
from tests.model_cases import loop_filter as case_filter  # noqa: E402

R, C = 10e3, 2e-12                # 20 ns


def rc():
    return LinearSystem([[-1 / (R * C)]], [1 / C])


def test_expm_of_a_rotation():
    angle = 0.7
    result = expm([[0.0, -angle], [angle, 0.0]])
    assert result == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)],
                                             [math.sin(angle), math.cos(angle)]]), abs=1e-12)


def test_rc_charges_to_i_r():
    state = rc().advance(np.zeros(1), 30e-9, 5e-6)
    assert state[0] == pytest.approx(5e-6 * R * (1 - math.exp(-1.5)), rel=1e-9)


def test_rc_split_steps_agree_with_one():
    system = rc()
    one = system.advance(np.array([0.1]), 7e-9, 3e-6, 1e3)
    first = system.advance(np.array([0.1]), 3e-9, 3e-6, 1e3)
    two = system.advance(first, 4e-9, 3e-6 + 1e3 * 3e-9, 1e3)
    assert two[0] == pytest.approx(one[0], rel=1e-10)


def test_rc_ramp_input():
    # v' = -v/tau + k t / C has v = k R (t - tau (1 - exp(-t/tau)))
    tau, slope, t = R * C, 2e3, 50e-9
    state = rc().advance(np.zeros(1), t, 0.0, slope)
    assert state[0] == pytest.approx(slope * R * (t - tau * (1 - math.exp(-t / tau))), rel=1e-9)


def test_negative_interval_fails():
    with pytest.raises(ValueError):
        rc().advance(np.zeros(1), -1e-9, 0.0)


def test_filter_keeps_the_charge_of_a_pulse():
    loop_filter = case_filter()
    system = LinearSystem(*loop_filter.matrices())
    state = system.advance(np.zeros(system.size), 100e-12, 20e-6)
    state = system.advance(state, 20e-3, 0.0)
    # every capacitor ends at the same voltage, the open slices' too once their switches' leakage has settled
    total = loop_filter.c1 + loop_filter.c2 + loop_filter.c3 + sum(part.c for part in loop_filter.slices)
    assert state == pytest.approx(np.full(system.size, 20e-6 * 100e-12 / total), rel=1e-6)


def test_filter_impedance_matches_its_state_equations():
    ss = {"vdd": 0.665, "rspread": 1.2, "cspread": 1.2, "wireload": 1.0}
    for code in (0, 5):
        loop_filter = case_filter(code, ss)
        system = LinearSystem(*loop_filter.matrices())
        output = np.zeros(system.size)
        output[VTUNE] = 1
        for f in (1e4, 1e5, 1.1e6, 5e6, 46e6, 300e6):
            assert system.response(output, f) == pytest.approx(loop_filter.impedance(f), rel=1e-9)


def test_filter_zero_and_impedance_in_band():
    loop_filter = case_filter()
    # between the zero and the poles vtune follows the current through R2 alone
    assert abs(loop_filter.impedance(5e6)) == pytest.approx(7e3, rel=0.12)


def test_closed_slices_add_to_their_node_and_open_ones_drop_out():
    ideal = LoopFilter(0.51e-12, 7e3, 20.4e-12, 10e3, 0.204e-12)
    sliced = case_filter(2)
    for f in (2e5, 1e7, 5e7):
        # the closed switches' 1 kohm moves the transimpedance by well under 2%, the open ones' 100 Mohm less
        assert abs(sliced.impedance(f) / ideal.impedance(f) - 1) < 0.02


def test_a_slice_needs_a_positive_resistance_and_a_filter_node():
    with pytest.raises(ValueError):
        LoopFilter(0.36e-12, 7e3, 14.4e-12, 10e3, 0.144e-12, (Slice(0, 0.15e-12, 0.0),))
    with pytest.raises(ValueError):
        LoopFilter(0.36e-12, 7e3, 14.4e-12, 10e3, 0.144e-12, (Slice(3, 0.15e-12, 1e3),))
