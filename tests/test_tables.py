import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.oscillator import VTUNE_STEPS, range_figures, vco_table  # noqa: E402
from pumice.spice import SimulationError  # noqa: E402

VTUNES = np.array(VTUNE_STEPS)


def band(low, high):
    """A band linear in vtune with the given frequencies at 0.15 and 0.45 V."""
    return low + (high - low) * (VTUNES - 0.15) / 0.30


def test_range_and_overlap_of_known_bands():
    table = np.array([band(1.0 + 0.5 * k, 2.0 + 0.5 * k) for k in range(8)])
    fmin, fmax, overlap, span_min, span_max = range_figures(VTUNES, table)
    assert fmin == pytest.approx(1.0)
    assert fmax == pytest.approx(5.5)
    assert overlap == pytest.approx(50.0)
    assert span_max == pytest.approx(2.0)
    assert span_min == pytest.approx(5.5 / 4.5)


def test_least_overlap_found_in_either_order():
    rows = [band(1.0, 2.0), band(1.8, 2.8), band(2.1, 3.1)]     # 20% then 70%
    for order in (rows, rows[::-1], [rows[1], rows[2], rows[0]]):
        assert range_figures(VTUNES, np.array(order))[2] == pytest.approx(20.0)


def test_narrower_band_sets_the_share():
    rows = [band(1.0, 3.0), band(2.5, 3.0)]                      # 0.5 shared, narrower band 0.5 wide
    assert range_figures(VTUNES, np.array(rows))[2] == pytest.approx(100.0)


def test_falling_band_fails():
    with pytest.raises(SimulationError, match="does not rise"):
        range_figures(VTUNES, np.array([band(2.0, 1.0)]))


def table_values(row, swing=0.8, move_mv=0.2):
    """Measures of one vco_table.sp run whose levels give the frequencies in row (GHz)."""
    values = {"swing_min": -swing / 2, "swing_max": swing / 2}
    for node in ("xs", "f1", "f2", "f3"):
        values[f"ref_{node}_a"] = 0.3
        values[f"ref_{node}_b"] = 0.3 + move_mv * 1e-3
    for k, f in enumerate(row):
        end = 45e-9 + 10e-9 * k
        values[f"ta{k}"] = end - 9.9e-9
        values[f"tb{k}"] = end - 9.9e-9 + 8 / (f * 1e9)
        values[f"i_ring_{k}"] = -100e-6 * (1 + k)
    return values


class Result:
    def __init__(self, row):
        self.name = "vco_band"
        self.values = table_values(row)

    def value(self, key):
        return self.values[key]


class Runner:
    def __init__(self, rows):
        self.rows = rows

    def run_many(self, jobs):
        return [Result(row) for row in self.rows]


def test_table_of_a_ring_that_does_not_oscillate_is_refused():
    good = band(1.0, 2.0)
    noisy = good.copy()
    noisy[4], noisy[5] = noisy[5], noisy[4]
    vtunes, table = vco_table(Runner([good]), bands=[0])
    assert np.allclose(table[0], good)
    with pytest.raises(SimulationError, match="band 1 does not rise"):
        vco_table(Runner([good, noisy]), bands=[0, 1])


def test_wrdata_repeated_time_kept_once_and_backward_time_refused(tmp_path):
    from pumice.spice import Result

    (tmp_path / "a.txt").write_text("0 0.0\n1 0.1\n1 0.2\n2 0.3\n")
    data = Result("run", tmp_path, "", 0).table("a.txt")
    assert data[:, 0].tolist() == [0, 1, 2]
    assert data[:, 1].tolist() == [0.0, 0.2, 0.3]
    (tmp_path / "b.txt").write_text("0 0.0\n2 0.1\n1 0.2\n")
    with pytest.raises(SimulationError, match="time runs backwards"):
        Result("run", tmp_path, "", 0).table("b.txt")


# FAST AND HOT CROSSING

def test_fast_hot_bench_runs_the_crossing_and_prints_both_ends(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from pumice import oscillator

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends\n")
    asked = {}

    def vco_table(runner, bands):
        asked.update(corner=runner.corner, bands=bands)
        return VTUNES, np.array([band(1.93, 2.71), band(4.41, 6.72)])

    monkeypatch.setattr(oscillator, "vco_table", vco_table)
    oscillator.bench_vco_fast_hot(SimpleNamespace(folder=tmp_path, netlist=netlist))
    crossing = asked["corner"]
    assert (crossing.vdd, crossing.temp, crossing.rspread, crossing.cspread) == (0.735, 110.0, 0.8, 0.8)
    assert "7nm_FF.pm" in crossing.header.read_text()
    assert crossing.netlist.read_text() == netlist.read_text()
    assert asked["bands"] == (0, 7)
    printed = capsys.readouterr().out
    assert "osc_fmin_ghz = 1.93\n" in printed
    assert "osc_fmax_ghz = 6.72\n" in printed
