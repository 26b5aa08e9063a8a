import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.supply_bench import aimed_vtune, run_label  # noqa: E402

VTUNES = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
# a band whose control range, 0.15 to 0.45 V, spans 4.151 to 5.594 GHz, as band 7 at tt
ROW = [3.900, 4.151, 4.400, 4.650, 4.900, 5.150, 5.400, 5.594, 5.700]


def test_run_label_says_band_vtune_and_measured_frequency():
    assert run_label("ripple_b7", 7, 0.15, 4.15104) == "ripple_b7: band 7, vtune 0.150 V, measured 4.1510 GHz"
    assert run_label("tt path_vco", 7, 0.2304, 4.0) == "tt path_vco: band 7, vtune 0.230 V, measured 4.0000 GHz"


def test_aimed_vtune_below_the_band_sits_at_the_range_end_and_says_so():
    vtune, note = aimed_vtune(VTUNES, ROW, 7, 4.0)
    assert vtune == 0.15
    assert note == ("band 7 spans 4.151 to 5.594 GHz over the control range, so its runs take vtune 0.15 V, "
                    "the end nearest 4.0 GHz, and run at 4.151 GHz on the table, not at 4.0 GHz")


def test_aimed_vtune_above_the_band_sits_at_the_top_end():
    vtune, note = aimed_vtune(VTUNES, ROW, 7, 6.0)
    assert vtune == 0.45
    assert "run at 5.594 GHz on the table, not at 6.0 GHz" in note


def test_aimed_vtune_inside_the_band_interpolates_with_no_note():
    vtune, note = aimed_vtune(VTUNES, ROW, 7, 4.525)
    assert vtune == pytest.approx(0.225)
    assert note is None
