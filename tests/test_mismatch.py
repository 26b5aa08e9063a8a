import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import mismatch  # noqa: E402

CELLS = """** sch_path: vco.sch
.subckt vco vtune ft vdd vss
NPT1 ft vtune xt vdd pmos_lvt l=21n nfin=32
NT3 ft ibias vss vss nmos_lvt l=42n nfin=2
.ends

.subckt cp up dn vctrl vdd vss
NUP1 vctrl up vdd vdd pmos_lvt l=42n nfin=4
+ m=1
NDN1 vctrl dn vss vss nmos_lvt l=42n nfin=2
Cc vctrl vss 1f
.ends
NTOP a b vss vss nmos_lvt l=21n nfin=1
"""


def offsets(text, seed):
    found = {}
    for line in mismatch.with_mismatch(text, seed).splitlines():
        if "delvtrand=" in line:
            found[line.split()[0]] = float(line.split("delvtrand=")[1])
    return found


def test_every_finfet_line_gets_one_offset():
    drawn = offsets(CELLS, 1)
    assert sorted(drawn) == ["NDN1", "NPT1", "NT3", "NTOP", "NUP1"]
    assert len(set(drawn.values())) == 5
    assert mismatch.with_mismatch(CELLS, 1).count("delvtrand=") == 5


def test_same_seed_gives_same_offsets():
    assert offsets(CELLS, 2) == offsets(CELLS, 2)


def test_different_seeds_differ():
    first, second = offsets(CELLS, 1), offsets(CELLS, 2)
    assert all(first[name] != second[name] for name in first)


def test_a_device_added_to_another_subckt_leaves_offsets_unchanged():
    grown = CELLS.replace("NT3 ft ibias", "NPT2 xt yt vdd vdd pmos_lvt l=21n nfin=16\nNT3 ft ibias")
    before, after = offsets(CELLS, 1), offsets(grown, 1)
    assert set(after) == set(before) | {"NPT2"}
    assert all(after[name] == before[name] for name in before)


def test_offset_is_keyed_by_subckt_and_name():
    drawn = offsets(CELLS, 3)
    assert drawn["NPT1"] == pytest.approx(mismatch.offset(3, "vco", "npt1"), abs=1e-6)
    assert drawn["NTOP"] == pytest.approx(mismatch.offset(3, "", "NTOP"), abs=1e-6)
    assert mismatch.offset(3, "vco", "npt1") != mismatch.offset(3, "cp", "npt1")


def test_an_edit_replaces_earlier_offsets():
    once = mismatch.with_mismatch(CELLS, 1)
    assert mismatch.with_mismatch(once, 1) == once
    assert mismatch.with_mismatch(once, 2) == mismatch.with_mismatch(CELLS, 2)


def test_two_lines_of_one_name_in_a_subckt_are_refused():
    with pytest.raises(ValueError, match="share an offset"):
        mismatch.with_mismatch(CELLS.replace("NT3 ", "NPT1 "), 1)


@pytest.mark.parametrize("seed", [0, -1])
def test_seeds_start_at_one(seed):
    with pytest.raises(ValueError):
        mismatch.with_mismatch(CELLS, seed)
    with pytest.raises(ValueError):
        mismatch.editor(seed)


def test_a_netlist_without_finfets_is_refused():
    with pytest.raises(ValueError, match="no FinFET"):
        mismatch.with_mismatch(".subckt rc a b\nR1 a b 1k\nC1 b 0 1f\n.ends\n", 1)
