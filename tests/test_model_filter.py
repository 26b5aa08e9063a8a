import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop_filter import LoopFilter, ctrim_factor  # noqa: E402
from model.statespace import LinearSystem, expm  # noqa: E402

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
    loop_filter = LoopFilter.at()
    system = LinearSystem(*loop_filter.matrices())
    state = system.advance(np.zeros(3), 100e-12, 20e-6)
    state = system.advance(state, 20e-6, 0.0)
    total = loop_filter.c1 + loop_filter.c2 + loop_filter.c3
    assert state == pytest.approx(np.full(3, 20e-6 * 100e-12 / total), rel=1e-6)


def test_filter_impedance_matches_its_state_equations():
    loop_filter = LoopFilter.at(1.2, 1.2, 0)
    system = LinearSystem(*loop_filter.matrices())
    for f in (1e5, 1.1e6, 5e6, 46e6, 300e6):
        assert system.response([0, 0, 1], f) == pytest.approx(loop_filter.impedance(f), rel=1e-9)


def test_filter_zero_and_impedance_in_band():
    loop_filter = LoopFilter.at()
    # between the zero and the poles vtune follows the current through R2 alone
    assert abs(loop_filter.impedance(5e6)) == pytest.approx(7e3, rel=0.12)
    assert loop_filter.c2 == pytest.approx(20e-12 * 1.02)


def test_ctrim_code_range():
    assert ctrim_factor(0) == pytest.approx(0.72)
    assert ctrim_factor(7) == pytest.approx(1.77)
    with pytest.raises(ValueError):
        ctrim_factor(8)
