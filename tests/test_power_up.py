import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.decks import text_stop  # noqa: E402
from pumice.loop_runs import loop_deck  # noqa: E402
from pumice.operating_point import (RAMP_NS, held_nodes, ramped, ramped_files, start_conditions,  # noqa: E402
                                    start_deck, with_start)
from pumice.spice import SimulationError, read_first_point  # noqa: E402
from pumice.supply_bench import (SUPPLY_DRIVEN, SUPPLY_SWAPPED, behavioural_oscillator,  # noqa: E402
                                 subcircuits, supply_deck)

MASH = ("vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})\nvn_int0 n_int0 0 {vdd*1}\nvfrac1 frac1 0 {vdd*0}\n"
        ".ic v(p0)={vdd*1} v(p1)={vdd*0}\n")


def source(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


# LOOP DECK

def test_ramped_loop_deck_raises_every_level_with_the_supply():
    text = ramped(loop_deck(5, 8, 2, 0.2278, 24, "2p", "2.0000n"))
    assert source(text, "vdd") == "vdd vdd 0 pwl(0 0 1n {vdd})"
    assert source(text, "iref") == "iref vdd iref pwl(0 0 1n {10u/rspread})"
    assert source(text, "ven") == "ven en_src 0 pwl(0 0 1n {vdd})"
    assert source(text, "vb2") == "vb2 b2s 0 pwl(0 0 1n {vdd*bit(band,2)})"
    assert source(text, "vc1") == "vc1 c1s 0 pwl(0 0 1n {vdd*bit(ctrim,1)})"
    # no dc level in vdd is left at its full value
    assert not re.search(r"^v\S+\s+\S+\s+\S+\s+\{vdd", text, re.MULTILINE)


def test_ramped_loop_deck_keeps_what_is_not_a_level():
    plain = loop_deck(5, 8, 2, 0.2278, 24, "2p", "2.0000n")
    text = ramped(plain)
    for name in ("vref", "vrc", "vf0", "vf1"):
        assert source(text, name) == source(plain, name)
    assert [line for line in text.splitlines() if line.startswith(".ic")] == \
        [line for line in plain.splitlines() if line.startswith(".ic")]


def test_ramped_loop_deck_runs_longer_by_the_ramp():
    text = ramped(loop_deck(5, 8, 2, 0.2278, 24, "2p", "2.0000n"))
    assert text_stop(text) == f"{24 + RAMP_NS}n"
    assert re.search(r"^tran 2p \S+$", text, re.MULTILINE)


def test_ramped_files_ramp_the_modulator_words_only():
    files = ramped_files({"mash.spice": MASH, "preset.spice": ".ic v(xdut.xvco.xs)=0.29325\n",
                          "mash111_cosim.vvp": Path("mash111_cosim.vvp")})
    mash = files["mash.spice"]
    assert "vn_int0 n_int0 0 pwl(0 0 1n {vdd*1})" in mash
    assert "vfrac1 frac1 0 pwl(0 0 1n {vdd*0})" in mash
    assert "vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})" in mash
    assert ".ic v(p0)={vdd*1} v(p1)={vdd*0}" in mash
    assert files["preset.spice"] == ".ic v(xdut.xvco.xs)=0.29325\n"
    assert files["mash111_cosim.vvp"] == Path("mash111_cosim.vvp")


def test_ramped_refuses_a_deck_without_its_sources():
    plain = loop_deck(5, 8, 2, 0.2278, 24)
    with pytest.raises(SimulationError):
        ramped(plain.replace("vdd vdd 0 {vdd}\n", ""))
    with pytest.raises(SimulationError):
        ramped(plain.replace("iref vdd iref {10u/rspread}\n", ""))
    with pytest.raises(SimulationError):
        ramped(plain.replace("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\nvdd vdd 0 {vdd}\n"))


# START FROM A BEHAVIOURAL FORM

RAW = """Title: pumice-tile closed loop from preset codes
Date: Mon Dec 21 15:38:28  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	i(a.xdut.xmmd.adac)	current
	2	v(vdd)	voltage
	3	v(xdut.xbias.pbf)	voltage
	4	v(xdut.xvco.xs)	voltage
Values:
 0	0.000000000000000e+00
	1.5e-06
	7.350000000000000e-01
	4.138876619776050e-01
	2.932500000000000e-01

 1	1.000000000000000e-12
	1.5e-06
	7.350000000000000e-01
	4.200000000000000e-01
	2.940000000000000e-01
"""


def test_read_first_point_takes_the_voltages_at_time_zero(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(RAW)
    values = read_first_point(path)
    assert values == {"vdd": 0.735, "xdut.xbias.pbf": pytest.approx(0.4138876619776050),
                      "xdut.xvco.xs": pytest.approx(0.29325)}


def test_read_first_point_refuses_a_missing_truncated_or_garbled_file(tmp_path):
    path = tmp_path / "start.raw"
    with pytest.raises(SimulationError):
        read_first_point(path)
    path.write_text(RAW[:RAW.index("\t7.35")])
    with pytest.raises(SimulationError):
        read_first_point(path)
    path.write_text(RAW.replace("4.138876619776050e-01", "4.13.88e-01", 1))
    with pytest.raises(SimulationError):
        read_first_point(path)
    path.write_text(RAW.replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(SimulationError):
        read_first_point(path)
    path.write_text(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(SimulationError):
        read_first_point(path)


def test_held_nodes_reads_every_ic_line():
    deck = loop_deck(5, 8, 2, 0.2278, 24)
    held = held_nodes([deck, MASH, ".ic v(xdut.xvco.xs)=0.29325\n* .ic v(comment)=1\n"])
    assert held == {"xdut.vtune", "xdut.vctrl", "xdut.xlf.z", "p0", "p1", "xdut.xvco.xs"}


def test_start_conditions_leave_the_swapped_blocks_at_zero():
    values = {"vdd": 0.735, "xdut.xbias.pbf": 0.4139, "xdut.xvco.osc": 0.5, "xdut.ph0": 0.5, "div_clk": 0.0,
              "p3": 0.735, "xdut.vtune": 0.25, "xdut.xcp.n1#body": 0.1, "xdut.xout.d": 0.2}
    lines = start_conditions(values, {"xdut.vtune"}).splitlines()
    assert lines == [".ic v(vdd)=0.735", ".ic v(xdut.xbias.pbf)=0.4139"]
    supply = start_conditions({"xvco.gc": 0.6, "ph0": 0.3, "clk_mmd": 0.7, "xbias.pb": 0.41}, set(),
                              SUPPLY_SWAPPED, SUPPLY_DRIVEN).splitlines()
    assert supply == [".ic v(xbias.pb)=0.41"]


def test_start_conditions_refuse_nan_or_nothing_shared():
    with pytest.raises(SimulationError):
        start_conditions({"vdd": 0.735, "xdut.vreg": float("nan")}, set())
    with pytest.raises(SimulationError):
        start_conditions({"xdut.xvco.xs": 0.29}, set())


def test_start_deck_writes_every_node_at_the_operating_point():
    text = start_deck(loop_deck(5, 8, 2, 0.2278, 24))
    assert ".save all" in text.splitlines()
    control = text[text.index(".control"):text.index(".endc")]
    assert "tran 1p 2p" in control and "write start.raw all" in control and "wrdata" not in control
    with pytest.raises(SimulationError):
        start_deck("title\n.control\ntran 1p 2p\n.endc\n")


def test_with_start_runs_from_the_conditions():
    plain = supply_deck(0, 0.30)
    text = with_start(plain)
    assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 3p 160n 35n uic"]
    assert text.index(".include start.spice") < text.index(".control")
    assert with_start(loop_deck(5, 8, 2, 0.2278, 24)).count(" uic") == 1
    with pytest.raises(SimulationError):
        with_start(text)
    with pytest.raises(SimulationError):
        with_start(plain.replace("\n.control\n", "\n"))


def test_behavioural_oscillator_replaces_only_the_ring_and_buffer():
    netlist = (".subckt vco a b\nN1 a b 0 0 nmos_lvt\n.ends\n.subckt outbuf a\nN2 a a 0 0 nmos_lvt\n.ends\n"
               ".subckt bias c\nR1 c 0 1k\n.ends\n")
    text = behavioural_oscillator(netlist)
    assert "nmos_lvt" not in text.replace("nmos_lvt l=", "")
    assert "aosc vtune osc fitted" in text and ".subckt bias c" in text
    assert "@" not in text
    with pytest.raises(SimulationError):
        subcircuits(netlist, {"vco", "mmd"})
