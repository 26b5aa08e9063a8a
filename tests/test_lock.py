import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.phase import phase_errors  # noqa: E402
from pumice.lock import judge_lock  # noqa: E402
from pumice.pulses import correction_sign, division_counts, pfd_pulses  # noqa: E402

VDD = 0.7
TREF = 4e-9
STEP = 5e-12


def clock(t, edge_times, width):
    """Rail-to-rail pulses of `width` starting at each edge time, with 10 ps linear edges."""
    v = np.zeros_like(t)
    for start in edge_times:
        rise = np.clip((t - start) / 10e-12 + 0.5, 0, 1)
        fall = np.clip((t - start - width) / 10e-12 + 0.5, 0, 1)
        v += VDD * (rise - fall)
    return v


def record(cycles=80, lag=lambda k: 30e-12, vtune=lambda t: 0.3 + 0 * t, period=TREF):
    t = np.arange(0, cycles * TREF, STEP)
    ref = clock(t, TREF * np.arange(1, cycles), TREF / 2)
    div_times = np.array([1e-9 + period * k + lag(k) for k in range(cycles - 1)])
    div_times = div_times[div_times < t[-1] - 1e-9]
    div = clock(t, div_times - 1e-9 + TREF, TREF / 4)
    return t, ref, div, vtune(t)


# LOCK JUDGEMENT

def test_locked_with_known_lag():
    verdict = judge_lock(*record(lag=lambda k: 30e-12), VDD)
    assert verdict.locked, verdict.reason
    assert verdict.phase_s == pytest.approx(30e-12, abs=0.5e-12)
    assert verdict.vtune_v == pytest.approx(0.3, abs=1e-6)


def test_lead_gives_negative_phase():
    verdict = judge_lock(*record(lag=lambda k: -60e-12), VDD)
    assert verdict.locked
    assert verdict.phase_s == pytest.approx(-60e-12, abs=0.5e-12)


def test_large_static_error_is_not_lock():
    verdict = judge_lock(*record(lag=lambda k: 200e-12), VDD)
    assert not verdict.locked
    assert "mean phase error 200" in verdict.reason


def test_drifting_phase_is_not_lock():
    verdict = judge_lock(*record(lag=lambda k: 1e-12 * k), VDD)
    assert not verdict.locked
    assert "phase still moving 32" in verdict.reason


def test_frequency_error_slips():
    verdict = judge_lock(*record(period=TREF * 1.01), VDD)
    assert not verdict.locked
    assert "cycle slips" in verdict.reason


def test_vtune_outside_range_and_moving():
    outside = judge_lock(*record(vtune=lambda t: 0.5 + 0 * t), VDD)
    assert not outside.locked and "outside the control range" in outside.reason
    moving = judge_lock(*record(vtune=lambda t: 0.3 + 1e5 * t), VDD)
    assert not moving.locked and "vtune still moving" in moving.reason


def test_phase_errors_pairs_by_cycle():
    ref = TREF * np.arange(10)
    div = ref + 25e-12
    when, error, index = phase_errors(ref, div, TREF)
    assert np.allclose(error, 25e-12)
    assert list(index) == list(range(10))
    slipped = np.delete(div, 4)
    _, _, index = phase_errors(ref, slipped, TREF)
    assert np.count_nonzero(np.diff(index) != 1) == 1


def test_truncated_and_garbled_records_fail():
    t, ref, div, vtune = record(cycles=40)
    with pytest.raises(ValueError, match="too few"):
        judge_lock(t, ref, div, vtune, VDD)
    t, ref, div, vtune = record()
    with pytest.raises(ValueError, match="unequal length"):
        judge_lock(t, ref, div[:-5], vtune, VDD)
    garbled = ref.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        judge_lock(t, garbled, div, vtune, VDD)


# DIVISION COUNTS AND CORRECTION

def divider_waves(words, period=300e-12):
    """A divider clock and its outputs: modout one clock before div_clk, each word loaded a division early."""
    clock_edges, div_edges, load_edges = [], [], []
    time = 1e-9
    for word in words:
        load_edges.append(time - period)
        div_edges.append(time)
        for k in range(word):
            clock_edges.append(time + k * period)
        time += word * period
    t = np.arange(0, time + 1e-9, 5e-12)
    waves = {"t": t, "clk": clock(t, np.array(clock_edges) - 5e-12, period / 2),
             "div": clock(t, div_edges, period), "modout": clock(t, load_edges, period)}
    # the word on the p bits at load edge n sets the division that starts at load edge n + 1
    shown = list(words[1:]) + [words[-1]]
    for bit in range(5):
        level = np.zeros_like(t)
        for start, word in zip(load_edges, shown):
            level[t >= start - 50e-12] = VDD * ((word >> bit) & 1)
        waves[f"p{bit}"] = level
    return waves


def test_division_counts_match_words():
    words = [13, 13, 15, 11, 14, 13, 13, 15, 11, 14, 16]
    checked = division_counts(divider_waves(words), VDD)
    assert len(checked) >= 6
    assert all(count == word for _, count, word in checked)


def test_division_count_error_is_seen():
    words = [13, 13, 15, 11, 14, 13, 13, 15, 11, 14, 16]
    waves = divider_waves(words)
    waves["p0"] = np.zeros_like(waves["p0"])          # bit 0 stuck low: odd words read one less
    checked = division_counts(waves, VDD)
    assert any(count != word for _, count, word in checked)


def test_correction_sign_follows_phase():
    t, ref, div, vtune = record(lag=lambda k: 40e-12 * (-1) ** k)
    # each cycle's pump charge lands at its reference edge, up after a late divider edge
    signs = np.array([(-1) ** k for k in range(80)])
    pulses = np.searchsorted(TREF * np.arange(1, 81), t)
    climb = np.concatenate([[0], np.cumsum(signs)])
    waves = {"t": t, "ref": ref, "div": div, "vtune": vtune, "z": 0.3 + 1e-4 * climb[pulses]}
    agree, error = correction_sign(waves, VDD)
    assert agree == pytest.approx(1.0)
    assert error[0] == pytest.approx(40e-12, abs=0.5e-12)
    waves["z"] = 0.6 - waves["z"]
    agree, _ = correction_sign(waves, VDD)
    assert agree == pytest.approx(0.0)
    waves["z"] = 0.3 + 1e-4 * climb[np.clip(pulses - 1, 0, 80)]      # one cycle late: no longer follows
    agree, _ = correction_sign(waves, VDD)
    assert agree < 0.1


def test_correction_needs_phase_errors():
    t, ref, div, vtune = record(lag=lambda k: 0.0)
    with pytest.raises(Exception, match="fewer than three cycles"):
        correction_sign({"t": t, "ref": ref, "div": div, "vtune": vtune, "z": vtune}, VDD)


def test_pfd_pulses_absorb_a_second_edge():
    # the divider loses a cycle: the second reference edge comes while UP is already set
    ref = [4e-9, 8e-9, 12e-9, 16e-9]
    div = [4.05e-9, 14.5e-9, 18.2e-9]
    pulses = pfd_pulses(ref, div)
    assert pulses[:, 2] == pytest.approx([0.05e-9, 6.5e-9, 2.2e-9])
    early = pfd_pulses([4e-9, 8e-9], [3.9e-9, 7.7e-9])
    assert early[:, 2] == pytest.approx([-0.1e-9, -0.3e-9])
    assert early[:, 0] == pytest.approx([3.9e-9, 7.7e-9])


def test_correction_sign_through_a_lost_cycle():
    # After a lost cycle every divider edge is late: the PFD pumps up each cycle, which corrects, although
    # the nearest reference edge would call most of these edges early.
    cycles = 14
    t = np.arange(0, (cycles + 1) * TREF, STEP)
    ref_times = TREF * np.arange(1, cycles)
    late = [TREF * k + 2.6e-9 - 0.1e-9 * (k - 4) for k in range(4, cycles - 1)]
    div_times = np.array([TREF + 50e-12, 3.6 * TREF] + late)
    ref, div = clock(t, ref_times, TREF / 2), clock(t, div_times, TREF / 4)
    pulses = pfd_pulses(ref_times, div_times)
    assert np.all(pulses[:, 2] > 0)
    # the charge rises through each UP pulse
    rise = np.zeros_like(t)
    for begun, ended, _ in pulses:
        rise += np.clip((t - begun) / (ended - begun), 0, 1)
    waves = {"t": t, "ref": ref, "div": div, "vtune": 0.3 + 0 * t, "z": 0.3 + 1e-3 * rise}
    agree, widths = correction_sign(waves, VDD)
    assert agree == pytest.approx(1.0)
    assert widths[1] == pytest.approx(3.6 * TREF - 2 * TREF, abs=2e-12)
    _, nearest, _ = phase_errors(ref_times, div_times, TREF)
    assert np.count_nonzero(nearest < 0) >= 3
    waves["z"] = 0.6 - waves["z"]
    agree, _ = correction_sign(waves, VDD)
    assert agree == pytest.approx(0.0)
