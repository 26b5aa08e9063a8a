import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.decks import deck  # noqa: E402
from pumice.model_bench import top_slopes  # noqa: E402
from pumice.oscillator import TOP_STEPS, VTUNE_STEPS, band_row, local_slopes, staircase  # noqa: E402
from pumice.spice import SimulationError  # noqa: E402
from test_tables import table_values  # noqa: E402

MEASURE = re.compile(r"^\.meas tran (?:ta|tb|i_ring_)\d+.*$", re.MULTILINE)


def pwl_points(text):
    inside = re.search(r"^Vtn tune_src 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(inside[::2], inside[1::2])]


def line(text, start):
    found = [row for row in text.splitlines() if row.startswith(start)]
    assert len(found) == 1
    return found[0]


# STAIRCASE

def test_staircase_of_the_deck_own_levels_gives_the_same_deck():
    text = deck("vco_table.sp")
    again = staircase(text, VTUNE_STEPS)
    assert pwl_points(again) == pwl_points(text)
    assert MEASURE.findall(again) == MEASURE.findall(text)
    for start in ("tran ", ".meas tran vrs_top_raw"):
        assert line(again, start) == line(text, start)
    assert [row for row in again.splitlines()[1:] if not row.startswith("Vtn")] == \
        [row for row in text.splitlines()[1:] if not row.startswith("Vtn")]


def test_staircase_of_the_top_steps():
    text = staircase(deck("vco_table.sp"), TOP_STEPS)
    points = pwl_points(text)
    assert points[0] == (0.0, 0.10)
    assert points[-1] == (135.05, 0.46)
    held = {level: [time for time, value in points if value == level] for level in TOP_STEPS}
    assert held[0.44] == [115.05, 125.0]
    assert line(text, "tran ") == "tran $&step 145n 0 $&step"
    assert line(text, ".meas tran vrs_top_raw").endswith("from=128n to=135n")
    assert line(text, ".meas tran ta10 ") == ".meas tran ta10 when v(ph0)=v(phb0) rise=1 td=138n"
    assert line(text, ".meas tran tb10 ") == ".meas tran tb10 when v(ph0)=v(phb0) rise=9 td=138n"
    assert line(text, ".meas tran i_ring_10_raw") == ".meas tran i_ring_10_raw avg i(Vreg) from=138n to=145n"
    assert line(text, ".meas tran ta0 ").endswith("td=37n")
    assert len(MEASURE.findall(text)) == 4 * len(TOP_STEPS)
    assert "0.46 V" in text.splitlines()[0]


@pytest.mark.parametrize("levels, message", [
    ([0.10, 0.45], "three or more"),
    ([0.10, 0.30, 0.20, 0.45], "rising"),
    ([0.10, 0.20, 0.30, 0.40], "0.45 V"),
])
def test_staircase_refuses_levels_it_cannot_measure(levels, message):
    with pytest.raises(SimulationError, match=message):
        staircase(deck("vco_table.sp"), levels)


def test_staircase_refuses_a_deck_without_its_measures():
    text = MEASURE.sub("", deck("vco_table.sp"))
    with pytest.raises(SimulationError, match="level measures"):
        staircase(text, TOP_STEPS)


def test_band_row_reads_every_level_of_the_top_steps():
    row = np.linspace(3.0, 3.9, len(TOP_STEPS))
    frequencies, _ = band_row("run", table_values(row), TOP_STEPS)
    assert np.allclose(frequencies, row, rtol=1e-9)
    with pytest.raises(SimulationError, match="level 9"):
        band_row("run", table_values(row[:9]), TOP_STEPS)


# LOCAL SLOPES

def test_local_slopes_of_a_straight_band_are_one():
    vtunes = np.array(TOP_STEPS)
    assert np.allclose(local_slopes(vtunes, 2.0 + 4.0 * vtunes), 1.0)


def test_local_slopes_of_a_knee():
    vtunes = np.array(TOP_STEPS)
    row = 3.0 + 2.0 * vtunes
    row[vtunes > 0.401] = 3.8 + 0.5 * (vtunes[vtunes > 0.401] - 0.40)
    slopes = local_slopes(vtunes, row)
    average = (row[9] - row[1]) / 0.30
    assert slopes[0] == pytest.approx(2.0 / average)
    assert slopes[8] == pytest.approx(0.5 / average)
    assert len(slopes) == len(TOP_STEPS) - 1


def test_local_slopes_need_the_range_ends_as_steps():
    with pytest.raises(ValueError, match="0.45"):
        local_slopes(VTUNE_STEPS[:7], np.linspace(2, 3, 7))
    with pytest.raises(ValueError, match="flat"):
        local_slopes(TOP_STEPS, np.full(len(TOP_STEPS), 3.0))


def test_top_slope_ratio_is_the_step_ending_at_the_top(capsys):
    vtunes = np.array(TOP_STEPS)
    straight = 3.0 + 2.0 * vtunes
    bent = straight.copy()
    bent[9:] = bent[8] + np.array([0.1, 0.2]) * 2.0 * 0.01
    assert top_slopes(vtunes, np.array([straight, bent])) == pytest.approx(local_slopes(vtunes, bent)[8])
    assert "band 1: local slope" in capsys.readouterr().out
