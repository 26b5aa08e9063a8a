import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.spice import Corner, SimulationError  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rspread = 1.0, cspread = 1.0, wireload = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110
params = { rspread = 1.2, cspread = 1.2, wireload = 1.0 }
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_crossing_takes_the_corner_with_its_changes(limits, tmp_path):
    corner = Corner.from_limits("ss", tmp_path / "cold", limits, label="ss_cold", temp=-40)
    header = corner.header.read_text()
    assert corner.name == "ss_cold"
    assert (corner.vdd, corner.temp, corner.rspread, corner.cspread, corner.wireload) == (0.665, -40, 1.2, 1.2, 1.0)
    assert "7nm_SS.pm" in header and ".temp -40\n" in header and ".param vdd=0.665\n" in header
    assert ".param rspread=1.2\n" in header and ".param wireload=1.0\n" in header


def test_crossing_overrides_supply_and_spreads(limits, tmp_path):
    corner = Corner.from_limits("tt", tmp_path / "rc", limits, label="tt_r12_c08", vdd=0.665, rspread=1.2,
                                cspread=0.8)
    header = corner.header.read_text()
    assert (corner.vdd, corner.temp, corner.rspread, corner.cspread) == (0.665, 25, 1.2, 0.8)
    assert ".param rspread=1.2\n.param cspread=0.8\n" in header and ".param vdd=0.665\n" in header


def test_plain_corner_is_unchanged(limits, tmp_path):
    corner = Corner.from_limits("tt", tmp_path / "tt", limits)
    assert (corner.name, corner.vdd, corner.temp, corner.rspread) == ("tt", 0.70, 25, 1.0)


@pytest.mark.parametrize("arguments", [dict(temp=-40), dict(label="tt_same"), dict(label="x", rspred=1.2)])
def test_crossing_without_label_change_or_known_parameter_fails(limits, tmp_path, arguments):
    with pytest.raises(SimulationError):
        Corner.from_limits("tt", tmp_path / "bad", limits, **arguments)


def test_crossing_of_a_missing_corner_fails(limits, tmp_path):
    with pytest.raises(SimulationError):
        Corner.from_limits("fs", tmp_path / "fs", limits, label="fs_cold", temp=-40)
