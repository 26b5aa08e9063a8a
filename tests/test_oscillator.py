import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.decks import deck  # noqa: E402
from pumice.oscillator import (VTUNE_STEPS, band_row, common_mode_start, gain_spread_pct,  # noqa: E402
                               reference_move_mv, settle_time)
from pumice.spice import SimulationError  # noqa: E402
from test_tables import table_values  # noqa: E402

VTUNES = np.array(VTUNE_STEPS)


# SETTLE TIME

def decaying(t, start, tau, step_at=0.0):
    return np.where(t < step_at, 0.0, start * np.exp(-(t - step_at) / tau))


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-9, 20001)
    column = 0.3 + decaying(t, 0.05, 5e-9)
    settled = settle_time(t, [column])
    means = []
    for end in (settled - 0.5e-9, settled):
        a = column[(t >= end - 20e-9) & (t < end - 10e-9)].mean()
        b = column[(t >= end - 10e-9) & (t < end)].mean()
        means.append(abs(b - a))
    assert means[1] < 1e-3 <= means[0]
    assert 30e-9 < settled < 40e-9


def test_slower_column_sets_the_time_in_either_order():
    t = np.linspace(0, 120e-9, 24001)
    fast = 0.3 + decaying(t, 0.05, 2e-9)
    slow = 0.3 + decaying(t, 0.05, 8e-9)
    alone = settle_time(t, [slow])
    assert settle_time(t, [fast, slow]) == alone
    assert settle_time(t, [slow, fast]) == alone
    assert settle_time(t, [fast]) < alone / 1.5


def test_ripple_of_whole_periods_does_not_delay_settling():
    t = np.linspace(0, 80e-9, 40001)
    column = 0.3 + 0.02 * np.sin(2 * np.pi * 500e6 * t)
    assert settle_time(t, [column]) == pytest.approx(20e-9)


def test_a_record_that_keeps_moving_never_settles():
    t = np.linspace(0, 80e-9, 8001)
    assert settle_time(t, [0.3 + 0.2e6 * t]) is None              # 2 mV between windows


def test_settle_time_refuses_garbled_records():
    t = np.linspace(0, 80e-9, 801)
    with pytest.raises(ValueError):
        settle_time(t[::-1], [np.zeros(801)])
    with pytest.raises(ValueError):
        settle_time(t, [np.full(801, np.nan)])
    with pytest.raises(ValueError):
        settle_time(t[:100], [np.zeros(100)])                      # shorter than two windows
    with pytest.raises(ValueError):
        settle_time(t, [np.zeros(800)])


# GAIN SPREAD

def test_gain_spread_of_a_straight_band_is_zero():
    assert gain_spread_pct(VTUNES, 2.0 + 4.0 * VTUNES) == pytest.approx(0.0, abs=1e-9)


def test_gain_spread_of_a_known_bend():
    # slope 2 below 0.30 V and 4 above: the average over 0.15 to 0.45 V is 3, so the spread is 33.3%
    row = np.where(VTUNES < 0.30, 2 * VTUNES, 0.6 + 4 * (VTUNES - 0.30))
    assert gain_spread_pct(VTUNES, row) == pytest.approx(100 / 3)
    assert gain_spread_pct(VTUNES, -row) == pytest.approx(100 / 3)


def test_gain_spread_ignores_points_outside_the_control_range():
    row = 2.0 + 4.0 * VTUNES
    row[0] -= 1.0
    row[-1] += 1.0
    assert gain_spread_pct(VTUNES, row) == pytest.approx(0.0, abs=1e-9)


def test_gain_spread_refuses_garbled_rows():
    with pytest.raises(ValueError):
        gain_spread_pct(VTUNES, np.ones(9))
    with pytest.raises(ValueError):
        gain_spread_pct(VTUNES, np.full(9, np.nan))
    with pytest.raises(ValueError):
        gain_spread_pct(VTUNES, np.ones(4))


# TABLE RUN CHECKS

def test_band_row_reads_frequency_and_current():
    row = np.linspace(2.0, 3.0, 9)
    frequencies, currents = band_row("run", table_values(row))
    assert np.allclose(frequencies, row)
    assert np.allclose(currents, 100e-6 * np.arange(1, 10))


def test_reference_move_takes_the_largest_node():
    values = table_values(np.linspace(2, 3, 9))
    values["ref_f2_b"] = values["ref_f2_a"] - 0.7e-3
    assert reference_move_mv(values) == pytest.approx(0.7)


def test_unsettled_reference_refuses_the_table():
    with pytest.raises(SimulationError, match="not settled"):
        band_row("run", table_values(np.linspace(2, 3, 9), move_mv=1.2))


def test_latched_ring_is_reported_and_refused(capsys):
    with pytest.raises(SimulationError, match="latched"):
        band_row("run", table_values(np.linspace(2, 3, 9), swing=0.05))
    assert "latched" in capsys.readouterr().out


def test_missing_or_short_level_refuses_the_table():
    values = table_values(np.linspace(2, 3, 9))
    del values["tb4"]
    with pytest.raises(SimulationError, match="level 4"):
        band_row("run", values)
    values = table_values(np.linspace(2, 3, 9))
    values["tb3"] = 45e-9 + 30e-9 + 1e-12                            # ninth crossing after the level ends
    with pytest.raises(SimulationError, match="level 3"):
        band_row("run", values)
    values = table_values(np.linspace(2, 3, 9))
    del values["ref_xs_b"]
    with pytest.raises(SimulationError, match="xs"):
        band_row("run", values)


def test_common_mode_start_forces_both_sides_and_the_bias():
    text = common_mode_start(deck("vco_start.sp"))
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    for node, value in (("ph0", 0.464), ("phb0", 0.464), ("ph1", 0.201), ("phb3", 0.201)):
        assert f"v({node})={value}" in ic[0]
    assert "pwl(0" not in text
    with pytest.raises(SimulationError):
        common_mode_start("no deck here")
