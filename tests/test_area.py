import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import area  # noqa: E402
from pumice.area import NetlistError, block_tallies  # noqa: E402

FIN_UM = 0.027
GATE_UM = 0.054

TOP = """* top level
.subckt pumice_tile a b vdd vss
xblk a b vdd vss block
cw_a a vss {1f*wireload}
.ends pumice_tile
"""

CELLS = """** sch_path: block.sch
.subckt block a b vdd vss
*.PININFO a:I b:O vdd:B vss:B
X1 a m vdd vss pair
X2 m b vdd vss pair
R1 a b {10k*rspread} m=1
.ends

.subckt pair a b vdd vss
NP1 a b vdd vdd pmos_lvt l=21n nfin=2
NN1 a b vss vss nmos_lvt l=42n
+ nfin=3
C1 a vss {1p*cspread} m=1
CW1 b vss {0.15f*wireload} m=1
.ends
"""


def tallies(tmp_path, cells=CELLS, top=TOP):
    netlist = tmp_path / "block.spice"
    netlist.write_text(cells)
    return block_tallies(top, [netlist])


# KNOWN ANSWER

def test_two_devices_a_capacitor_and_a_subcircuit_placed_twice(tmp_path):
    blocks, own = tallies(tmp_path)
    block = blocks["block"]
    # a pair: 2 fins over one gate and 3 fins over two gates in series, each with its break
    pair_fins = (2 * FIN_UM * (1 + area.BREAK_PITCHES) * GATE_UM
                 + 3 * FIN_UM * (2 + area.BREAK_PITCHES) * GATE_UM)
    assert (block.transistors, block.capacitors, block.resistors) == (4, 2, 1)
    assert block.fin_um2 == pytest.approx(2 * pair_fins)
    assert block.capacitor_um2 == pytest.approx(2 * 1000 / area.FINGER_FF_PER_UM2)
    assert block.resistor_um2 == pytest.approx(10e3 / area.RESISTOR_OHM_PER_UM2)
    assert block.estimate_um2 == pytest.approx(area.ROUTING_FACTOR * 2 * pair_fins + 2 * 1000 / area.FINGER_FF_PER_UM2
                                               + 10e3 / area.RESISTOR_OHM_PER_UM2)
    assert block.wire_loads == 2 and own.wire_loads == 1 and own.devices == 0


def test_factor_of_two_in_fins_capacitance_and_placements(tmp_path):
    blocks, _ = tallies(tmp_path)
    doubled, _ = tallies(tmp_path, CELLS.replace("nfin=2", "nfin=4").replace("nfin=3", "nfin=6")
                         .replace("{1p*cspread}", "{2p*cspread}"))
    once, _ = tallies(tmp_path, CELLS.replace("X2 m b vdd vss pair\n", ""))
    assert doubled["block"].fin_um2 == pytest.approx(2 * blocks["block"].fin_um2)
    assert doubled["block"].capacitor_um2 == pytest.approx(2 * blocks["block"].capacitor_um2)
    assert blocks["block"].fin_um2 == pytest.approx(2 * once["block"].fin_um2)
    assert blocks["block"].capacitor_um2 == pytest.approx(2 * once["block"].capacitor_um2)


def test_regulator_output_capacitor_is_a_mos_capacitor(tmp_path):
    cells = ".subckt block a b vdd vss\nX1 a b vdd vss ldo_core\n.ends\n" \
            ".subckt ldo_core a b vdd vss\nCOUT a b {800p*cspread} m=1\nCFF a b {800p*cspread} m=1\n.ends\n"
    blocks, _ = tallies(tmp_path, cells)
    mos = 800e-12 / area.MOS_CAP_F_PER_FIN * FIN_UM * GATE_UM * area.ROW_FACTOR
    assert blocks["block"].capacitor_um2 == pytest.approx(mos + 800e3 / area.FINGER_FF_PER_UM2)


def test_table_sums_the_logic_only_when_given(tmp_path):
    blocks, own = tallies(tmp_path)
    analog = blocks["block"].estimate_um2
    without = area.area_table(blocks, own, "abc1234", "2026-12-24")
    given = area.area_table(blocks, own, "abc1234", "2026-12-24", logic_um2=1300)
    assert "commit abc1234 on 2026-12-24" in without.splitlines()[0]
    assert "| logic, from the flow bench | | | | | not given |" in without
    assert "| **sum** | | | | | not given" in without
    assert f"| **sum** | | | | | **{analog + 1300:.0f}** |" in given


# MISSING AND GARBLED INPUT

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        block_tallies(TOP, [tmp_path / "block.spice"])


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit pair"):
        tallies(tmp_path, CELLS[:CELLS.index(".subckt pair")])


@pytest.mark.parametrize("line", [
    "NN1 a b vss vss nmos_lvt l=21n nfin=two",
    "NN1 a b vss vss nmos_lvt l=21n",
    "NN1 a b vss nmos_lvt l=21n nfin=2",
    "C1 a vss {1p*cspread*2}",
    "C1 a vss",
    "Q1 a b vss npn",
])
def test_garbled_device_line_fails(tmp_path, line):
    with pytest.raises(NetlistError):
        tallies(tmp_path, CELLS.replace("C1 a vss {1p*cspread} m=1", line))


def test_unterminated_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .ends"):
        tallies(tmp_path, CELLS.rstrip().rsplit("\n", 1)[0])
