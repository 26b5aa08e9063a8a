import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures  # noqa: E402
from model.linear import LoopGain  # noqa: E402
from model.loop import TREF, ExactDivider, Loop, MashDivider  # noqa: E402
from model.phase_step import phase_step  # noqa: E402
from model.mash import LATENCY, Mash111, mash111  # noqa: E402
from tests.model_cases import SWITCHING, blocks, loop_filter, oscillator, pumps  # noqa: E402


def nominal_gain(icp=20e-6, kvco=2.9e9, ratio=12.0, pole_hz=100e6):
    return LoopGain(icp, loop_filter(), kvco, ratio, pole_hz)


# LINEAR MODEL

def test_bandwidth_near_icp_r2_kvco_over_2_pi_n():
    gain = nominal_gain()
    assert gain.bandwidth_hz() == pytest.approx(20e-6 * 7e3 * 2.9e9 / (2 * math.pi * 12), rel=0.08)
    assert abs(gain(gain.bandwidth_hz())) == pytest.approx(1.0, rel=1e-6)


def test_twice_the_pump_current_nearly_doubles_the_bandwidth():
    ratio = nominal_gain(icp=40e-6).bandwidth_hz() / nominal_gain().bandwidth_hz()
    assert 1.8 < ratio < 2.05


def test_phase_margin_of_the_plan():
    # zero 1.1 MHz, poles near 46 and 80 MHz, V-to-I 100 MHz and 2 ns of sampling delay at about 5 MHz
    margin = nominal_gain().phase_margin_deg()
    assert 55 < margin < 62
    assert nominal_gain(icp=5e-6).phase_margin_deg() != pytest.approx(margin, abs=1)


def test_a_slower_v_to_i_pole_lowers_the_margin():
    fast, slow = nominal_gain(pole_hz=360e6), nominal_gain(pole_hz=30e6)
    # at about 5 MHz a pole costs atan(f / pole): 0.8 degrees at 360 MHz, 9.5 at 30 MHz
    assert slow.phase_margin_deg() < fast.phase_margin_deg() - 7
    assert fast.phase_margin_deg() - slow.phase_margin_deg() == pytest.approx(
        np.degrees(np.arctan(fast.bandwidth_hz() / 30e6) - np.arctan(fast.bandwidth_hz() / 360e6)), abs=1.5)


def test_loop_gain_takes_the_pole_that_the_filter_carries():
    carried = LoopGain(20e-6, loop_filter(pole_hz=30e6), 2.9e9, 12.0)
    assert carried.vtoi_pole_hz == 30e6
    assert carried.phase_margin_deg() == pytest.approx(nominal_gain(pole_hz=30e6).phase_margin_deg())
    with pytest.raises(ValueError):
        LoopGain(20e-6, loop_filter(pole_hz=None), 2.9e9, 12.0)


def test_blocks_carry_the_pole_into_the_loop_gain():
    found = blocks()
    found.vtoi_pole_hz = 30e6
    slow = LoopGain(20e-6, found.loop_filter(2), 2.9e9, 12.0)
    found.vtoi_pole_hz = 360e6
    fast = LoopGain(20e-6, found.loop_filter(2), 2.9e9, 12.0)
    assert slow.phase_margin_deg() < fast.phase_margin_deg() - 7


def test_sampling_delay_costs_phase():
    gain = nominal_gain()
    slow = LoopGain(gain.icp, gain.loop_filter, gain.kvco, gain.ratio, gain.vtoi_pole_hz, fref=125e6)
    assert slow.phase_margin_deg() < gain.phase_margin_deg() - 2


def test_loop_gain_refuses_a_missing_gain():
    with pytest.raises(ValueError):
        LoopGain(20e-6, loop_filter(), float("nan"), 12.0)
    with pytest.raises(ValueError):
        LoopGain(0.0, loop_filter(), 2.9e9, 12.0)


# TIME-DOMAIN LOOP

def locked(ratio=12.0, mismatch=0.0, trim=8):
    band = oscillator().band(4)
    vtune = band.vtune_for(ratio / TREF)
    return Loop(band, pumps(mismatch)[trim], SWITCHING, loop_filter(), ExactDivider(ratio), vtune)


def test_locked_loop_holds_its_phase():
    loop = locked().run(200)
    _, error = loop.phase_errors()
    assert np.max(np.abs(error[-50:])) < 1e-12
    assert np.ptp(np.array(loop.record.vtune[-50:])) < 1e-4


@pytest.mark.parametrize("advance", [50e-12, -50e-12])
def test_phase_step_sign(advance):
    loop = locked()
    loop.run(20)
    start_vtune = loop.record.vtune[-1][-1]
    first = loop.ref_index
    loop.advance_reference(advance)
    loop.run(3)
    _, error = loop.phase_errors()
    # the divider is late after a reference advance, so the pump raises vtune
    assert abs(error[first - 1]) < 1e-12
    assert error[first] == pytest.approx(advance, abs=2e-12)
    assert np.sign(loop.record.vtune[-1][-1] - start_vtune) == np.sign(advance)


def test_phase_step_decays_and_overshoots():
    when, error = phase_step(blocks(0.0), 4, 8, 2, oscillator().band(4).vtune_for(12.0 / TREF), 12, 0,
                             100e-12, with_mash=False)
    assert error[0] == pytest.approx(100e-12, abs=2e-12)
    # the fast part goes within a loop time constant; C2's zero at 1.1 MHz leaves a slow overshoot
    assert error[15] < 0.1 * error[0]
    assert -0.3 * error[0] < np.min(error) < -0.1 * error[0]
    assert when[-1] <= 200e-9


def test_phase_step_larger_than_half_a_cycle_fails():
    with pytest.raises(ValueError):
        locked().advance_reference(2.5e-9)


def test_cycle_slip_shows_as_a_missing_pairing():
    # a large frequency step at a low pump current slips cycles; the PFD state carried across cycles
    # must still pull the frequency the right way
    loop = locked(trim=0)
    loop.run(10)
    loop.divider = ExactDivider(13.5)
    loop.run(60)
    times = np.array(loop.record.cycle_start)
    phase = np.array(loop.record.ring_phase)
    recent = (phase[-1] - phase[-11]) / (times[-1] - times[-11])
    assert recent > 12.0 / TREF


def test_mash_divider_matches_the_reference_sequence():
    divider = MashDivider(13, 13107)
    assert [divider.next_modulus() for _ in range(300)] == [13 + y for y in mash111(13107, 300)]


def test_mash_retune_keeps_the_modulator_state():
    modulator = Mash111()
    first = [modulator.step(13107, 13) for _ in range(5)]
    divider = MashDivider(13, 13107)
    assert [divider.next_modulus() for _ in range(5)] == first
    moved = divider.retuned(14, 0x8000)
    assert moved.modulator is divider.modulator
    # the new n_int reaches p with the new frac's first carries, LATENCY clocks on
    after = [moved.next_modulus() for _ in range(LATENCY + 5)]
    assert after == [modulator.step(0x8000, 14) for _ in range(LATENCY + 5)]
    assert after[0] == 13 + mash111(13107, 6)[5]


# FIGURES ON KNOWN TABLES

def test_settling_of_a_known_step_is_under_a_microsecond():
    seconds, _ = figures.settling_step(blocks(), 3.0e9, 3.2e9)
    assert 0.3e-6 < seconds < 1.0e-6


def test_dynamics_over_ratios():
    points, failures = figures.dynamics(blocks())
    assert not failures
    assert {round(p.ratio, 2) for p in points} >= set(figures.RATIOS)
    assert 3.5e6 < min(p.bandwidth_hz for p in points) < max(p.bandwidth_hz for p in points) < 6.5e6


def test_phase_step_on_a_band_of_its_own_with_the_reset_word_first():
    band = oscillator().band(5)
    vtune = band.vtune_for(13.2 / TREF)
    when, error = phase_step(blocks(), band, 8, 2, vtune, 13, 13107, 0.0, first_moduli=[16])
    # the reset word divides by 16 instead of about 13.2, so the divider's second edge is late by
    # 2.8 ring periods (about 0.85 ns) before the loop pulls it back
    assert error[1] == pytest.approx(2.8 / band.frequency(vtune), rel=0.05)
    assert len(when) == 51 and when[-1] == pytest.approx(200e-9)


def test_the_time_domain_loop_takes_the_pole():
    band = oscillator().band(4)
    vtune = band.vtune_for(12.0 / TREF)
    with pytest.raises(ValueError):
        Loop(band, pumps(0.0)[8], SWITCHING, loop_filter(pole_hz=None), ExactDivider(12.0), vtune)
    peaks = {}
    for pole_hz in (360e6, 30e6):
        loop = Loop(band, pumps(0.0)[8], SWITCHING, loop_filter(pole_hz=pole_hz), ExactDivider(12.0), vtune)
        loop.advance_reference(100e-12)
        loop.run(40)
        _, error = loop.phase_errors()
        peaks[pole_hz] = -np.min(error)
    # less phase margin, more overshoot of the phase step
    assert peaks[30e6] > 1.1 * peaks[360e6]
