import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import FILTER_MATCH_LIMIT_PCT, FilterMismatch  # noqa: E402
from pumice import filter_bench as fb  # noqa: E402
from pumice.spice import Result  # noqa: E402
from tests.model_cases import FILTER_NETLIST, blocks, loop_filter  # noqa: E402

SS = {"vdd": 0.665, "rspread": 1.2, "cspread": 1.2, "wireload": 1.0}


def netlist():
    return FILTER_NETLIST.read_text()


def edited(old, new):
    text = netlist()
    assert old in text
    return text.replace(old, new)


# VALUES

def test_spice_numbers_and_expressions():
    assert fb.spice_number("7k") == 7e3
    assert fb.spice_number("0.36p") == pytest.approx(0.36e-12)
    assert fb.spice_number("2meg") == 2e6
    assert fb.spice_number("1e-12") == 1e-12
    assert fb.evaluate("{7k*rspread}", SS) == pytest.approx(8.4e3)
    assert fb.evaluate("{(1k + 2k)/2*-cspread}", SS) == pytest.approx(-1.8e3)
    assert fb.evaluate("10k", SS) == 1e4


@pytest.mark.parametrize("garbled", ["{7k*rspread", "{7k**rspread}", "7kk", "{7k rspread}", "{}", "{7q*rspread}",
                                     "{7k*spread}", "abc"])
def test_garbled_values_fail(garbled):
    with pytest.raises(fb.FilterNetlistError):
        fb.evaluate(garbled, SS)


def test_header_params():
    header = "* ss\n.include x.pm\n.temp 110\n.param vdd=0.665\n.param rspread=1.2\n.param half={rspread/2}\n"
    assert fb.header_params(header) == pytest.approx({"vdd": 0.665, "rspread": 1.2, "half": 0.6})


# READER

def test_reader_finds_the_known_elements_at_ss():
    elements = fb.read_filter(netlist(), SS, 5)
    assert elements.r2 == pytest.approx(8.4e3)
    assert elements.r3 == pytest.approx(12e3)
    # code 5 closes bits 0 and 2; the wire load on z adds to C2, those on bottom plates belong to their slice
    assert elements.c1 == pytest.approx((0.36 + 0.075 + 0.3) * 1.2e-12)
    assert elements.c2 == pytest.approx((14.4 + 3 + 12) * 1.2e-12 + 0.15e-15)
    assert elements.c3 == pytest.approx((0.144 + 0.03 + 0.12) * 1.2e-12)
    closed = {part.capacitor: part.switch for part in elements.slices if part.closed}
    assert closed == {"C1S0": "NC1S0T", "C1S2": "NC1S2T", "C2S0": "NC2S0T", "C2S2": "NC2S2T", "C3S0": "NC3S0T",
                      "C3S2": "NC3S2T"}
    assert len(elements.slices) == 9
    first = elements.slices[0]
    assert first.chain == (("NC1S0T", ("NC1S0P",)), ("NC1S0B", ()))
    assert first.devices == ("NC1S0T", "NC1S0P", "NC1S0B") and first.bit == 0


def test_a_plain_switch_and_a_longer_stack_are_chains_too():
    plain = edited("NC1S0T c1_b0 ctrim0 c1_m0 vss nmos_lvt l=21n nfin=8\nNC1S0B c1_m0 ctrim0 vss vss nmos_lvt l=21n "
                   "nfin=8\nNC1S0P c1_m0 ctrim0 vdd vdd pmos_lvt l=21n nfin=2\n",
                   "NC1S0 vss ctrim0 c1_b0 vss nmos_lvt l=21n nfin=4\n")
    assert fb.read_filter(plain, SS, 1).slices[0].chain == (("NC1S0", ()),)
    stack = edited("NC1S0B c1_m0 ctrim0 vss vss", "NC1S0B c1_m0 ctrim0 c1_n0 vss nmos_lvt l=21n nfin=8\n"
                   "NC1S0C c1_n0 ctrim0 vss vss")
    assert fb.read_filter(stack, SS, 1).slices[0].chain == (("NC1S0T", ("NC1S0P",)), ("NC1S0B", ()), ("NC1S0C", ()))


def test_the_chain_resistance_of_known_conductances():
    part = fb.read_filter(netlist(), SS, 1).slices[0]
    closed = {"NC1S0T": 1e-3, "NC1S0B": 2e-3, "NC1S0P": 1e-8}
    assert part.chain_resistance(closed) == pytest.approx(1000 + 1 / (2e-3 + 1e-8))
    swapped = {"NC1S0T": 2e-3, "NC1S0B": 1e-3, "NC1S0P": 1e-8}
    assert part.chain_resistance(swapped) == pytest.approx(500 + 1 / (1e-3 + 1e-8))
    # open: the pull-up holds the middle, so the top device sets the chain
    held = {"NC1S0T": 1e-11, "NC1S0B": 1e-8, "NC1S0P": 1e-4}
    assert part.chain_resistance(held) == pytest.approx(1e11 + 1 / (1e-4 + 1e-8))


def test_every_code_adds_its_slices():
    c1 = [fb.read_filter(netlist(), SS, code).c1 for code in range(8)]
    assert c1[0] == pytest.approx(0.36 * 1.2e-12)
    assert c1[7] == pytest.approx((0.36 + 0.075 + 0.15 + 0.3) * 1.2e-12)
    assert np.all(np.diff(c1) > 0)
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(netlist(), SS, 8)


def test_elements_follow_the_netlist():
    five_k = fb.read_filter(edited("R2 vctrl z {7k*rspread}", "R2 vctrl z {5k*rspread}"), SS, 2)
    assert five_k.r2 == pytest.approx(6e3)
    renamed = fb.read_filter(edited("R2 vctrl z", "RZERO vctrl z"), SS, 2)
    assert renamed.r2 == pytest.approx(8.4e3)


@pytest.mark.parametrize("old, new", [
    ("R2 vctrl z {7k*rspread} m=1\n", ""),                           # no R2
    ("C1F vctrl vss {0.36p*cspread} m=1\n", ""),                     # no fixed C1
    ("NC2S1T c2_b1 ctrim1 c2_m1 vss nmos_lvt l=21n nfin=32\n", ""),  # a slice without its top switch
    ("NC2S1B c2_m1 ctrim1 vss vss nmos_lvt l=21n nfin=32\n", ""),    # a chain that stops at its middle
    ("C3S2 vtune c3_b2 {0.12p*cspread} m=1\n", ""),                  # a switch without its slice
])
def test_a_missing_element_fails(old, new):
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(edited(old, new), SS, 2)


@pytest.mark.parametrize("old, new", [
    ("CW1 z vss", "L1 z vss"),                                       # an inductor
    ("CW1 z vss {0.15f*wireload} m=1", "RX z vtune 1k"),             # a resistor R2 and R3 are not
    ("CW1 z vss {0.15f*wireload} m=1", "CX vctrl vtune 1f"),         # a capacitor between filter nodes
    ("NC1S1B c1_m1 ctrim1 vss vss nmos_lvt", "NC1S1B c1_m1 ctrim1 vss vdd pmos_lvt"),
    ("NC1S1T c1_b1 ctrim1", "NC1S1T c1_b1 vtune"),                   # a switch gate that is no ctrim bit
    ("NC1S1B c1_m1 ctrim1", "NC1S1B c1_m1 ctrim2"),                  # a chain on two bits
    ("NC1S1P c1_m1 ctrim1", "NC1S1P c1_m1 ctrim0"),                  # a pull-up on another bit
    ("NC1S1P c1_m1 ctrim1 vdd vdd", "NC1S1P c1_b1 ctrim1 vdd vdd"),  # a pull-up on the bottom plate
    ("NC1S1P c1_m1 ctrim1 vdd vdd", "NC1S1P c1_m1 ctrim1 vss vdd"),  # a pull-up from vss
    ("NC1S1P c1_m1 ctrim1 vdd vdd", "NC1S1P c9_m9 ctrim1 vdd vdd"),  # a pull-up on no chain
    ("NC1S1B c1_m1 ctrim1 vss vss nmos_lvt l=21n nfin=16",
     "NC1S1B c1_m1 ctrim1 vss vss nmos_lvt l=21n nfin=16\nNC1S1X c1_m1 ctrim1 vss vss nmos_lvt l=21n nfin=16"),
    ("NC1S1B c1_m1 ctrim1 vss", "NC1S1B c1_m1 ctrim1 c1_m0"),        # two chains that meet
    ("NC1S1T c1_b1 ctrim1 c1_m1 vss", "NC1S1T c1_b1 ctrim1 vdd vss"),
    ("NC1S1P c1_m1 ctrim1 vdd vdd pmos_lvt", "NC1S1P c1_m1 ctrim1 vdd vdd jfet_lvt"),
    ("R3 vctrl vtune {10k*rspread} m=1", "R3 vctrl vtune {10k*rspread} tc1=0.01"),
    ("CW5 c2_b0 vss", "CW5 c9_b9 vss"),                              # a capacitor on no slice
    ("CW1 z vss {0.15f*wireload} m=1", "XA z vss buffer"),
])
def test_an_unknown_element_fails(old, new):
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(edited(old, new), SS, 2)


@pytest.mark.parametrize("old, new", [
    ("{7k*rspread}", "{7k*rspread"),
    ("{10k*rspread}", "{10k*}"),
    ("{0.36p*cspread}", "0.36pp"),
    ("{3p*cspread}", "{-3p*cspread}"),
])
def test_a_garbled_value_fails(old, new):
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(edited(old, new), SS, 2)


def test_a_pull_up_needs_the_vdd_port():
    with pytest.raises(fb.FilterNetlistError, match="pull-up"):
        fb.read_filter(edited("ctrim2 vdd vss\n", "ctrim2 vss\n"), SS, 2)


def test_the_subcircuit_must_be_there_once():
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(netlist().replace(".subckt loop_filter", ".subckt loop_filter_old"), SS, 2)
    with pytest.raises(fb.FilterNetlistError):
        fb.read_filter(netlist() + netlist(), SS, 2)


def test_switch_resistances_go_with_the_switch_state():
    elements = fb.read_filter(netlist(), SS, 2)
    with pytest.raises(fb.FilterNetlistError):
        elements.model_values()
    resistances = {part.switch: {True: 500.0, False: 2e6} for part in elements.slices}
    values = elements.with_switches(resistances).model_values()
    assert values["c1"] == pytest.approx(0.36 * 1.2e-12)
    by_capacitance = {round(c * 1e15, 3): r for _, c, r in values["slices"]}
    assert by_capacitance[180.0] == 500.0                  # C1S1 closed at code 2
    assert by_capacitance[90.0] == 2e6                     # C1S0 open
    del resistances["NC2S1T"][True]
    with pytest.raises(fb.FilterNetlistError):
        elements.with_switches(resistances)


# AC CONFIRMATION

def test_ac_deck_sets_the_code_and_the_switches():
    template = (Path(__file__).resolve().parents[1] / "benches" / fb.AC_DECK).read_text()
    text = fb.ac_deck(template, 5, ["NC1S0T", "NC1S0P", "NC1S0B"])
    assert ".param ctrim=5" in text
    assert "foreach sw nc1s0t nc1s0p nc1s0b\n" in text
    assert "Xf vctrl vtune t0 t1 t2 vdd 0 loop_filter" in text


def test_transimpedance_and_conductances_from_the_printed_values():
    values = {"zr_2e5": 100.0, "zi_2e5": -5e4, "zr_1e7": 6e3, "zi_1e7": -3e3, "zr_5e7": -4e2, "zi_5e7": -2e3,
              "gds_nc1s0t": 1e-11, "gm_nc1s0t": 4e-10, "gmbs_nc1s0t": -1e-16, "gds_nc1s0b": 1e-8}
    measured = fb.transimpedance(values)
    assert measured[10e6] == complex(6e3, -3e3)
    assert fb.conductances(values, ["NC1S0B"]) == {"NC1S0B": 1e-8}
    floating = fb.conductances(values, ["NC1S0T", "NC1S0B"], floating={"NC1S0T"})
    assert floating["NC1S0T"] == pytest.approx(1e-11 + 4e-10 + 1e-16)
    assert floating["NC1S0B"] == 1e-8
    with pytest.raises(fb.FilterNetlistError):
        fb.conductances(values, ["NC1S1T"])
    with pytest.raises(fb.FilterNetlistError, match="gm"):
        fb.conductances(values, ["NC1S0B"], floating={"NC1S0B"})
    del values["zi_5e7"]
    with pytest.raises(fb.FilterNetlistError):
        fb.transimpedance(values)


def test_a_factor_of_two_is_caught_and_one_percent_passes():
    model = loop_filter()
    doubled = {f: 2 * complex(model.impedance(f)) for f in fb.MATCH_FREQUENCIES_HZ}
    worst, _ = fb.match_pct(doubled, model.impedance)
    assert worst == pytest.approx(50.0)
    assert worst > FILTER_MATCH_LIMIT_PCT
    near = {f: 1.01 * complex(model.impedance(f)) for f in fb.MATCH_FREQUENCIES_HZ}
    worst, shares = fb.match_pct(near, model.impedance)
    assert worst == pytest.approx(100 * 0.01 / 1.01)
    assert worst < FILTER_MATCH_LIMIT_PCT and set(shares) == set(fb.MATCH_FREQUENCIES_HZ)


def test_a_mismatched_filter_gives_no_loop_figures():
    found = blocks()
    found.check_filter()
    code = found.ctrims[0]
    found.filter_match_pct[code] = 50.0
    with pytest.raises(FilterMismatch):
        found.check_filter()
    with pytest.raises(ValueError):
        found.loop_filter(code)
    found.filter_match_pct[code] = 1.0
    found.check_filter()
    assert found.loop_filter(code).vtoi_pole_hz == found.vtoi_pole_hz


# V-TO-I POLE

STEP_AT = 40e-9
RING_HZ = 3.3e9


def vtoi_result(tmp_path, tau, stop=56e-9, ref_move_mv=0.2, jump=0.0, drift=0.0, ring_hz=RING_HZ, ring_phase=0.0,
                ref_ripple=1.5e-6):
    """A synthetic vco_vtoi run: ring edges, the GHz ripple of the ring current and the reference's 250 MHz
    ripple on a current that steps by 26 uA with a single pole of time constant tau."""
    t = np.arange(30e-9, stop, 2e-12)
    phase = 2 * np.pi * ring_hz * t + ring_phase
    after = np.clip(t - STEP_AT, 0, None)
    rise = 26e-6 * (jump + (1 - jump) * (1 - np.exp(-after / tau))) * (t > STEP_AT)
    current = (345e-6 + drift * (t - STEP_AT) + rise + 150e-6 * np.sin(phase)
               + ref_ripple * np.sin(2 * np.pi * 250e6 * t + 0.3))
    vtune = np.where(t < STEP_AT, 0.30, np.where(t < STEP_AT + 20e-12, 0.30 + 0.05 * (t - STEP_AT) / 20e-12, 0.35))
    dn = 0.3155 + 170 * rise
    columns = [-current, 0.25 + 0.25 * np.sin(phase), 0.25 - 0.25 * np.sin(phase), vtune, dn]
    data = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(tmp_path / "vtoi.txt", data)
    log = f"ref_move_mv = {ref_move_mv}\nstep_at_ns = {1e9 * STEP_AT:g}\npumice run finished\n"
    return Result("vco_vtoi", tmp_path, log, 60.0)


@pytest.mark.parametrize("pole_hz", [100e6, 360e6])
def test_the_pole_of_a_known_step(tmp_path, pole_hz):
    tau = 1 / (2 * math.pi * pole_hz)
    found = fb.vtoi_pole(vtoi_result(tmp_path, tau))
    assert found.pole_hz == pytest.approx(pole_hz, rel=0.05)
    assert found.current_after - found.current_before == pytest.approx(26e-6, rel=0.01)
    assert found.t63_s == pytest.approx(tau, abs=0.15e-9)


def test_a_fast_jump_and_a_slow_tail_give_the_mean_delay(tmp_path):
    # 90% at once and 10% with 4 ns: the phase lag at a few MHz is that of 0.4 ns
    found = fb.vtoi_pole(vtoi_result(tmp_path, 4e-9, stop=72e-9, jump=0.9))
    assert found.delay_s == pytest.approx(0.4e-9, rel=0.1)


@pytest.mark.parametrize("ring_phase", np.linspace(0, 2 * np.pi, 16, endpoint=False))
def test_a_ring_near_ten_times_fref_gives_steady_levels(tmp_path, ring_phase):
    # the ring's edges slide slowly past the reference's, and each level must still span whole ring cycles
    # of one count, or the reference's ripple reads as a current that has not settled
    found = fb.vtoi_pole(vtoi_result(tmp_path, 0.5e-9, ring_hz=2.5e9 * 1.004, ring_phase=ring_phase,
                                     ref_ripple=8e-6))
    assert found.current_after - found.current_before == pytest.approx(26e-6, rel=0.02)


def test_an_unsettled_reference_fails(tmp_path):
    with pytest.raises(fb.FilterNetlistError):
        fb.vtoi_pole(vtoi_result(tmp_path, 0.5e-9, ref_move_mv=1.4))


def test_a_current_that_has_not_settled_fails(tmp_path):
    with pytest.raises(fb.FilterNetlistError, match="lengthen thold"):
        fb.vtoi_pole(vtoi_result(tmp_path, 1 / (2 * math.pi * 30e6)))


def test_a_current_still_starting_before_the_step_fails(tmp_path):
    with pytest.raises(fb.FilterNetlistError, match="lengthen tsettle"):
        fb.vtoi_pole(vtoi_result(tmp_path, 0.5e-9, drift=200.0))      # 0.8 uA a reference cycle
