import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pumice import loop_runs  # noqa: E402
from pumice.decks import FREF  # noqa: E402
from pumice.loop_bench import LOOP_CHANNEL  # noqa: E402
from pumice.oscillator import CONTROL_RANGE  # noqa: E402


def committed_table(corner):
    data = np.loadtxt(ROOT / "model" / "tables" / f"oscillator_{corner}.csv", delimiter=",", skiprows=2)
    return data[:, 0], data[:, 1:].T


def nearest_band(vtunes, table, target):
    """The band that holds the target inside the control range at the vtune nearest 0.30 V, over all bands."""
    inside = {band: float(np.interp(target, row, vtunes)) for band, row in enumerate(table)
              if np.interp(CONTROL_RANGE[0], vtunes, row) <= target <= np.interp(CONTROL_RANGE[1], vtunes, row)}
    return min(inside, key=lambda band: abs(inside[band] - 0.30))


@pytest.fixture
def band_runs(monkeypatch):
    """preset_codes on a committed table, with the band runs it asks for recorded in place of simulated."""
    runs = []

    def run(corner):
        vtunes, table = committed_table(corner)

        def vco_table(runner, bands, settled):
            runs.append(list(bands))
            settled["xs"] = 0.3
            return vtunes, table[list(bands)]

        monkeypatch.setattr(loop_runs, "vco_table", vco_table)
        return vtunes, table

    return run, runs


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("target_ghz", [2.0, 2.5, 3.0, 3.3, 3.6, 4.0])
def test_preset_band_is_the_nearest_to_mid_range(band_runs, corner, target_ghz):
    run, _ = band_runs
    vtunes, table = run(corner)
    band, vtune, measured, _ = loop_runs.preset_codes(None, target_ghz * 1e9)
    assert band == nearest_band(vtunes, table, target_ghz)
    assert vtune == pytest.approx(np.interp(target_ghz, table[band], vtunes))
    assert band in measured


@pytest.mark.parametrize("corner, expected", [("tt", [[3, 4]]), ("ss", [[3, 4], [5]]), ("ff", [[3, 4]])])
def test_loop_channel_runs_two_bands_where_the_plan_holds(band_runs, corner, expected):
    run, runs = band_runs
    run(corner)
    n_int, frac = LOOP_CHANNEL
    loop_runs.preset_codes(None, FREF * (n_int + frac / 65536))
    assert runs == expected
