import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.power_blocks import (BlockPower, block_watts, difference_pct, power_table, split_top,  # noqa: E402
                                 with_block_measures)
from pumice.spice import ROOT, SimulationError  # noqa: E402

TOP = (ROOT / "spice" / "pumice_tile.sp").read_text()
DECK = """loop
xdut a b vdd 0 pumice_tile
.save i(vdd)

.control
tran 4p 60n
meas tran idd avg i(vdd) from=20.5n to=52.5n
print idd
.endc
"""


# SPLIT TOP LEVEL

def test_every_block_gets_its_own_supply_pin():
    text, cells, loads = split_top(TOP)
    assert cells == ["bias", "ldo", "vco", "outbuf", "mmd", "pfd", "cp", "loop_filter"]
    assert loads == ["vco", "outbuf"]
    for cell in cells:
        assert f"vsupply_{cell} vdd vdd_{cell} 0" in text
        instance = [line for line in text.splitlines() if line.endswith(f" {cell}") and line.startswith("x")]
        assert len(instance) == 1 and f" vdd_{cell} vss " in instance[0] and " vdd " not in instance[0]
    assert "vload_vco vreg vreg_vco 0" in text and "vload_outbuf vreg vreg_outbuf 0" in text
    assert "xldo vref_ldo ib_ldo en_ldo vreg vdd_ldo vss ldo" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cw_vreg vreg vss {1f*wireload}", "rw_vreg vreg vss 1meg"),
    lambda text: text.replace("cw_vctrl vctrl vss {1f*wireload}", "rw_vctrl vdd vctrl 1meg"),
    lambda text: text.replace("vreg vdd vss ldo", "vreg vss vss ldo"),
    lambda text: text.replace(".ends pumice_tile", ""),
])
def test_unrecorded_or_unsplit_supply_fails(edit):
    with pytest.raises(SimulationError):
        split_top(edit(TOP))


def test_block_measures_use_the_power_window():
    text = with_block_measures(DECK, ["bias", "vco"], ["vco"])
    assert "meas tran idd_bias avg i(v.xdut.vsupply_bias) from=20.5n to=52.5n\nprint idd_bias" in text
    assert "meas tran iload_vco avg i(v.xdut.vload_vco) from=20.5n to=52.5n" in text
    assert "meas tran vreg_avg avg v(xdut.vreg) from=20.5n to=52.5n" in text
    assert ".save i(v.xdut.vsupply_bias) i(v.xdut.vsupply_vco) i(v.xdut.vload_vco) v(xdut.vreg)\n\n.control" in text
    assert with_block_measures(DECK.replace("meas tran idd", "meas tran other"), ["bias"], []).count("idd_") == 0
    with pytest.raises(SimulationError):
        with_block_measures(DECK + "meas tran idd avg i(vdd) from=1n\n", ["bias"], [])


# TABLE

def power(currents, loads, total, locked=True):
    return BlockPower(currents, loads, total, 0.7, 0.5, (20.5e-9, 52.5e-9), np.array([-60e-12, 118e-12]), 0, locked,
                      900.0)


def test_table_gives_each_block_and_the_sum_against_the_single_source_run():
    # the regulator's 1000 uA from vdd holds 250 uA that it delivers to the oscillator's vreg pin
    run = power({"ldo": 1.0e-3, "vco": 0.25e-3}, {"vco": 0.25e-3}, 1.26e-3)
    watts = block_watts(run)
    assert watts["ldo"] == pytest.approx(1.0e-3 * 0.7 - 0.25e-3 * 0.5)
    assert watts["vco"] == pytest.approx(0.25e-3 * 0.7 + 0.25e-3 * 0.5)
    table = power_table(run, "abc1234", "2026-12-24", reference_mw=0.875)
    assert "| ldo | 1000.00 | -250.00 (delivered) | 575.00 | 65.2 |" in table
    assert "| vco | 250.00 | 250.00 | 300.00 | 34.0 |" in table
    assert "(the rail's total less the blocks) | 10.00 | | 7.00 | 0.8 |" in table
    assert "| **sum, split-pin run** | **1260.00** | | **882.00** | 100 |" in table
    assert "differs from the single-source run by +0.80%" in table
    assert "more than" not in table
    assert "PFD pulses within 118 ps" in table
    assert difference_pct(run, 0.882 * 1.02) == pytest.approx(-100 * 0.02 / 1.02)


def test_table_says_when_the_run_misses():
    table = power_table(power({"ldo": 1.0e-3}, {}, 1.4e-3, locked=False), "abc1234", "2026-12-24",
                        reference_mw=0.882)
    assert "did not hold lock over the window" in table
    assert "more than 1%" in table
