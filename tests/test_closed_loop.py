import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.closed_loop import reference_pwl, step_response, with_reference  # noqa: E402
from pumice.integer_bench import POWER_CYCLES, integer_plan, power_deck, power_window  # noqa: E402
from pumice.lead_in import aligned_delay  # noqa: E402
from pumice.measure import edges  # noqa: E402
from pumice.pulses import correction_by_sign, sign_failures  # noqa: E402
from pumice.spice import SimulationError  # noqa: E402
from tests.model_cases import FILTER_NETLIST  # noqa: E402

VDD = 0.7
TREF = 4e-9
STEP = 5e-12


def clock(t, edge_times, width):
    v = np.zeros_like(t)
    for start in edge_times:
        v += VDD * (np.clip((t - start) / 10e-12 + 0.5, 0, 1) - np.clip((t - start - width) / 10e-12 + 0.5, 0, 1))
    return v


def pwl_edges(line):
    """Rising mid-supply crossings of a reference_pwl line, with vdd at VDD."""
    body = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    t = np.array([float(x.rstrip("n")) * 1e-9 for x in body[0::2]])
    v = np.array([float(x) for x in body[1::2]])
    return edges(t, v, VDD / 2)


# REFERENCE SOURCE

def test_reference_pwl_period_and_step():
    plain = pwl_edges(reference_pwl(0.6e-9, 100e-9))
    assert plain[0] == pytest.approx(0.61e-9, abs=1e-13)
    assert np.allclose(np.diff(plain), TREF, atol=1e-15)
    stepped = pwl_edges(reference_pwl(0.6e-9, 100e-9, step_at=40e-9, advance=100e-12))
    assert np.allclose(stepped[plain < 40e-9], plain[plain < 40e-9], atol=1e-15)
    assert np.allclose(plain[plain >= 40e-9] - stepped[plain >= 40e-9], 100e-12, atol=1e-15)


def test_reference_pwl_refuses_no_cycle():
    with pytest.raises(ValueError):
        reference_pwl(0.6e-9, 0.5e-9)


def test_with_reference_replaces_one_source():
    deck = "title\nvref refsrc 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)\nrref refsrc ref_clk 200\n"
    line = reference_pwl(0.6e-9, 10e-9)
    assert with_reference(deck, line).splitlines()[1] == line
    with pytest.raises(SimulationError):
        with_reference(deck + deck, line)
    with pytest.raises(SimulationError):
        with_reference("title\n", line)


# PHASE-STEP RESPONSE

def step_waves(step=0.0, at=200e-9, tau=30e-9, stop=440e-9, cycles_lost=()):
    """A loop record whose divider follows a reference advanced by `step` with time constant tau, over a
    shared dither."""
    t = np.arange(0, stop, STEP)
    ref_times = 0.6e-9 + TREF * np.arange(int((stop - 2e-9) / TREF))
    dither = 150e-12 * np.sin(np.arange(len(ref_times)) * 2.1)
    moved = np.where(ref_times >= at, step * (1 - np.exp(-(ref_times - at) / tau)), 0.0)
    div_times = ref_times + 20e-12 + dither - moved
    ref_times = ref_times - np.where(ref_times >= at, step, 0.0)
    div_times = np.delete(div_times, list(cycles_lost))
    return {"t": t, "ref": clock(t, ref_times, TREF / 2), "div": clock(t, div_times, TREF / 4)}


def test_step_response_starts_at_the_step_and_decays():
    times, response = step_response(step_waves(), step_waves(step=100e-12), VDD, 200e-9, 200e-9)
    assert times[0] == pytest.approx(0.6e-9, abs=1e-12)
    assert response[0] == pytest.approx(100e-12 * np.exp(-0.6e-9 / 30e-9), abs=0.3e-12)
    assert np.allclose(response, 100e-12 * np.exp(-times / 30e-9) * (times >= 0), atol=0.3e-12)
    assert times[-1] >= 196e-9


def test_step_response_sign_follows_the_step():
    _, delayed = step_response(step_waves(), step_waves(step=-100e-12), VDD, 200e-9, 200e-9)
    assert delayed[0] < -90e-12


def test_step_response_refuses_short_or_slipped_runs():
    with pytest.raises(SimulationError, match="cover"):
        step_response(step_waves(), step_waves(step=100e-12, stop=300e-9), VDD, 200e-9, 200e-9)
    with pytest.raises(SimulationError, match="slipped"):
        step_response(step_waves(), step_waves(step=100e-12, cycles_lost=[70]), VDD, 200e-9, 200e-9)


# CHECK RUN BY SIGN

def check_waves(lags, follow=1):
    """Divider edges late by lags[k] against each reference edge; z steps by follow * sign(lag) after each."""
    cycles = len(lags)
    t = np.arange(0, (cycles + 2) * TREF, STEP)
    ref_times = TREF * np.arange(1, cycles + 1)
    div_times = ref_times + np.array(lags)
    z = np.full_like(t, 0.3)
    for begun, lag in zip(np.minimum(ref_times, div_times), lags):
        z[t >= begun + abs(lag) + 10e-12] += follow * 1e-4 * np.sign(lag)
    return {"t": t, "ref": clock(t, ref_times, TREF / 2), "div": clock(t, div_times, TREF / 4), "z": z}


def test_both_signs_counted_and_judged():
    lags = [200e-12, -150e-12, 80e-12, -300e-12, 40e-12, 5e-12, -60e-12, 120e-12, -20e-12, 90e-12]
    signs, widths = correction_by_sign(check_waves(lags), VDD)
    # the last pulse has no charge after it, and the 5 ps and 20 ps pulses are within the offset
    assert signs["up"] == (4, 1.0)
    assert signs["dn"] == (3, 1.0)
    assert widths[0] == pytest.approx(200e-12, abs=1e-12)
    assert widths[1] == pytest.approx(-150e-12, abs=1e-12)
    assert sign_failures(signs) == []
    wrong, _ = correction_by_sign(check_waves(lags, follow=-1), VDD)
    assert wrong["up"] == (4, 0.0) and wrong["dn"] == (3, 0.0)
    assert len(sign_failures(wrong)) == 2


def test_one_sign_wrong_fails_alone():
    lags = [200e-12, -150e-12, 80e-12, -300e-12, 40e-12, -60e-12, 120e-12, 90e-12]
    waves = check_waves(lags)
    # DN pulses raise the charge instead
    waves["z"] = 0.3 + np.abs(waves["z"] - 0.3) * 0
    for begun, lag in zip(TREF * np.arange(1, len(lags) + 1) + np.minimum(0, lags), lags):
        waves["z"][waves["t"] >= begun + abs(lag) + 10e-12] += 1e-4
    signs, _ = correction_by_sign(waves, VDD)
    assert signs["up"][1] == 1.0 and signs["dn"][1] == 0.0
    assert sign_failures(signs) == ["0% of DN pulses moved the charge their way"]


def test_missing_sign_fails():
    signs, _ = correction_by_sign(check_waves([200e-12, 150e-12, 80e-12, 300e-12, 40e-12, 60e-12]), VDD)
    assert signs["dn"][0] == 0
    assert sign_failures(signs) == ["0 DN pulses, at least 2 needed"]
    signs, _ = correction_by_sign(check_waves([-200e-12, -150e-12, -80e-12, 300e-12, -40e-12, -60e-12]), VDD)
    assert sign_failures(signs) == ["1 UP pulses, at least 2 needed"]


def test_pulses_within_the_offset_are_not_judged():
    lags = [20e-12, -20e-12, 15e-12, -15e-12, 200e-12, -200e-12, 200e-12, -200e-12, 50e-12]
    signs, _ = correction_by_sign(check_waves(lags, follow=-1), VDD)
    assert signs["up"][0] == 2 and signs["dn"][0] == 2


# LEAD-IN ALIGNMENT

def lead_waves(divider_times, stop=30e-9):
    t = np.arange(0, stop, STEP)
    return {"t": t, "div": clock(t, divider_times, 1e-9)}


def test_aligned_delay_moves_onto_later_divider_edges():
    divider = [1.8e-9, 6.4e-9, 11.1e-9, 15.1e-9, 19.1e-9, 23.1e-9]
    assert aligned_delay(lead_waves(divider), VDD, 2e-9) == pytest.approx(3.1e-9, abs=2e-12)
    # offsets that straddle a reference edge average across it, not to mid-cycle
    divider = [1.8e-9, 6.4e-9, 9.9e-9, 14.1e-9, 17.9e-9, 22.1e-9]
    assert aligned_delay(lead_waves(divider), VDD, 2e-9) == pytest.approx(2.0e-9, abs=5e-12)


def test_aligned_delay_stays_in_one_reference_period():
    divider = [1.8e-9, 6.4e-9, 10.1e-9, 14.1e-9, 18.1e-9]
    delay = aligned_delay(lead_waves(divider), VDD, 2e-9)
    assert 0.2e-9 <= delay < 4.2e-9
    assert delay == pytest.approx(2.1e-9, abs=2e-12)
    divider = [1.8e-9, 6.4e-9, 12.1e-9, 16.1e-9, 20.1e-9]
    assert aligned_delay(lead_waves(divider), VDD, 2e-9) == pytest.approx(4.1e-9, abs=2e-12)


def test_aligned_delay_needs_edges():
    with pytest.raises(SimulationError, match="divider edges"):
        aligned_delay(lead_waves([1.8e-9, 6.4e-9, 11.1e-9]), VDD, 2e-9)


# INTEGER RUN PLAN

VTUNES = np.array([0.10 + 0.05 * k for k in range(9)])


def test_integer_plan_picks_the_nearest_vtune():
    rows = np.array([2.6 + 2.0 * (VTUNES - 0.10), 3.2 + 2.0 * (VTUNES - 0.10)])
    plan = integer_plan(VTUNES, rows, bands=(5, 6), targets=((0.16, 1), (0.30, 2), (0.44, 3)))
    # 2.75 GHz sits at 0.175 V in band 5, 3.25 GHz at 0.125 V in band 6 and 0.425 V in band 5
    assert plan[0][1:4] == (1, 11, 5)
    assert plan[0][4] == pytest.approx(0.175)
    assert plan[1][1:4] == (2, 12, 5) and plan[1][4] == pytest.approx(0.30)
    assert plan[2][1:4] == (3, 13, 5) and plan[2][4] == pytest.approx(0.425)
    # 3.25 GHz at 0.125 V in band 6 lies below the control range, so 0.12 V takes 2.75 GHz in band 5
    low = integer_plan(VTUNES, rows, bands=(5, 6), targets=((0.12, 4),))
    assert low[0][1:4] == (4, 11, 5) and low[0][4] == pytest.approx(0.175)
    swapped = integer_plan(VTUNES, rows[::-1], bands=(6, 5), targets=((0.16, 1), (0.30, 2), (0.44, 3)))
    assert [entry[2:4] for entry in swapped] == [entry[2:4] for entry in plan]


def test_integer_plan_stays_inside_the_control_range():
    # 2.75 GHz sits at 0.130 V and 3.75 GHz at 0.463 V, both outside the range, so the ends of the range
    # take 3.0 GHz at 0.213 V and 3.5 GHz at 0.380 V
    rows = np.array([2.66 + 3.0 * (VTUNES - 0.10)])
    plan = integer_plan(VTUNES, rows, bands=(5,), targets=((0.16, 1), (0.44, 3)))
    assert plan[0][2:4] == (12, 5) and plan[0][4] == pytest.approx(0.2133, abs=1e-3)
    assert plan[1][2:4] == (14, 5) and plan[1][4] == pytest.approx(0.380, abs=1e-3)


def test_integer_plan_refuses_a_bad_table():
    rows = np.array([2.6 + 2.0 * (VTUNES - 0.10)])
    rows[0, 4] = rows[0, 3]
    with pytest.raises(SimulationError, match="does not rise"):
        integer_plan(VTUNES, rows, bands=(5,))
    with pytest.raises(SimulationError, match="no integer ratio"):
        integer_plan(VTUNES, np.array([1.0 + 0.1 * VTUNES]), bands=(0,))


# POWER WINDOW

def test_power_window_is_whole_cycles_before_the_end():
    begin, end = power_window(56, 1.3e-9)
    assert end - begin == pytest.approx(POWER_CYCLES * TREF)
    assert ((end - 1.3e-9) / TREF) == pytest.approx(round((end - 1.3e-9) / TREF))
    assert 56e-9 - 1e-9 - TREF < end <= 56e-9 - 1e-9
    deck = "meas tran idd avg i(vdd) from=16n\nprint idd\n"
    assert f"from={begin * 1e9:.4f}n to={end * 1e9:.4f}n" in power_deck(deck, 56, "1.3000n")
    with pytest.raises(SimulationError):
        power_deck("print idd\n", 56, "1.3n")


def filter_corner(folder, rspread=1.0, cspread=1.0):
    """A corner with the case netlist's filter and a header that sets its spreads."""
    header = folder / "header.spice"
    header.write_text(f"* case\n.param vdd=0.7\n.param rspread={rspread}\n.param cspread={cspread}\n"
                      ".param wireload=1\n")
    return SimpleNamespace(netlist=FILTER_NETLIST, header=header)


def test_filter_charge_holds_while_c1_hands_on_to_c2(tmp_path):
    from pumice.pulses import filter_charge

    # no pump current: C1 discharges into C2 through R2, so the filter's charge stays put while z rises
    c1, c2, r2 = 0.5e-12 * 1.02, 20e-12 * 1.02, 7e3
    tau = r2 * c1 * c2 / (c1 + c2)
    t = np.linspace(0, 10 * tau, 2001)
    final = (c1 * 0.40 + c2 * 0.30) / (c1 + c2)
    vctrl = final + (0.40 - final) * np.exp(-t / tau)
    z = final + (0.30 - final) * np.exp(-t / tau)
    charge = filter_charge({"t": t, "z": z, "vtune": np.full_like(t, final)}, filter_corner(tmp_path), 2)
    assert np.ptp(charge) < 0.01 * c1 * (0.40 - 0.30)
    assert np.ptp(z) > 0.5 * (final - 0.30)
    assert np.allclose(vctrl[5:-5], z[5:-5] + r2 * c2 * np.gradient(z, t)[5:-5], atol=1e-3)


def test_filter_charge_takes_the_netlist_elements(tmp_path):
    from pumice.pulses import filter_charge

    # z and vtune held: the charge is that of the fixed parts and the closed slices at the corner's spread
    t = np.linspace(0, 10e-9, 101)
    waves = {"t": t, "z": np.full_like(t, 0.3), "vtune": np.full_like(t, 0.1)}
    charge = filter_charge(waves, filter_corner(tmp_path, 1.2, 1.2), 0)
    c1, c2, c3 = 0.36e-12 * 1.2, 14.4e-12 * 1.2 + 0.15e-15, 0.144e-12 * 1.2
    assert charge[0] == pytest.approx(0.3 * (c1 + c2) + 0.1 * c3)
    seven = filter_charge(waves, filter_corner(tmp_path, 1.2, 1.2), 7)
    assert seven[0] / charge[0] == pytest.approx((0.3 * (0.885 * 1.2e-12 + 35.4e-12 * 1.2 + 0.15e-15)
                                                  + 0.1 * 0.354e-12 * 1.2) / charge[0])


def test_filter_charge_refuses_a_short_record(tmp_path):
    from pumice.pulses import filter_charge

    with pytest.raises(SimulationError):
        filter_charge({"t": np.array([0.0, 1e-12]), "z": np.zeros(2), "vtune": np.zeros(2)},
                      filter_corner(tmp_path), 2)


def test_filter_charge_refuses_a_garbled_netlist_or_header(tmp_path):
    from pumice.pulses import filter_charge
    from pumice.filter_bench import FilterNetlistError

    t = np.linspace(0, 10e-9, 101)
    waves = {"t": t, "z": np.full_like(t, 0.3), "vtune": np.zeros_like(t)}
    corner = filter_corner(tmp_path)
    corner.header.write_text("* case\n.param vdd=0.7\n.param rspread=1\n")
    with pytest.raises(FilterNetlistError, match="cspread"):
        filter_charge(waves, corner, 2)
    broken = tmp_path / "cells.spice"
    broken.write_text(FILTER_NETLIST.read_text().split("C2F")[0])
    with pytest.raises(FilterNetlistError):
        filter_charge(waves, SimpleNamespace(netlist=broken, header=filter_corner(tmp_path).header), 2)
    with pytest.raises(FilterNetlistError):
        filter_charge(waves, filter_corner(tmp_path), 8)


# RUNS STARTED IN LOCK

def lead_record(divider_times, ring_hz, stop=30e-9):
    t = np.arange(0, stop, 2e-12)
    ring = np.arange(0.25 / ring_hz, stop - 1 / ring_hz, 1 / ring_hz)
    return {"t": t, "div": clock(t, divider_times, 1e-9), "clk": clock(t, ring, 0.5 / ring_hz)}


def test_quiet_lead_in_feeds_the_reference_from_the_divider():
    from pumice.lead_in import quiet_lead_in

    deck = "title\nvref refsrc 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)\nrref refsrc ref_clk 200\n"
    lines = quiet_lead_in(deck).splitlines()
    assert lines[1].split()[1:3] == ["div_clk", "refsrc"]
    assert lines[2] == "rref refsrc ref_clk 200"
    with pytest.raises(SimulationError):
        quiet_lead_in("title\nrref refsrc ref_clk 200\n")


def test_lead_timing_reads_phase_and_ring_frequency():
    from pumice.lead_in import lead_timing

    divider = [2.9e-9, 6.7e-9, 10.7e-9, 14.7e-9, 18.7e-9, 22.7e-9]
    first, phase, frequency = lead_timing(lead_record(divider, 3.25e9), VDD)
    assert first == pytest.approx(2.9e-9, abs=2e-12)
    assert phase == pytest.approx(2.7e-9, abs=2e-12)
    assert frequency == pytest.approx(3.25e9, rel=2e-4)
    slow = lead_timing(lead_record(divider, 1.625e9), VDD)[2]
    assert slow == pytest.approx(1.625e9, rel=2e-4)


def test_lead_timing_averages_across_a_reference_edge():
    from pumice.lead_in import lead_timing

    divider = [1.0e-9, 4.0e-9, 7.95e-9, 12.05e-9, 15.95e-9, 20.05e-9]
    phase = lead_timing(lead_record(divider, 4e9), VDD)[1]
    assert min(phase, 4e-9 - phase) < 5e-12


def test_lead_timing_needs_edges():
    from pumice.lead_in import lead_timing

    with pytest.raises(SimulationError, match="divider edges"):
        lead_timing(lead_record([2.9e-9, 6.7e-9, 10.7e-9, 14.7e-9], 3.25e9), VDD)
    with pytest.raises(SimulationError, match="ring edges"):
        lead_timing(lead_record([2.9e-9, 6.7e-9, 10.7e-9, 14.7e-9, 18.7e-9], 0.25e9), VDD)
    record = lead_record([2.9e-9, 6.7e-9, 10.7e-9, 14.7e-9, 18.7e-9], 3.25e9)
    record["clk"] = np.zeros_like(record["t"])
    with pytest.raises(ValueError, match="no rising crossing"):
        lead_timing(record, VDD)


def test_reference_delay_pairs_the_first_edges():
    from pumice.lead_in import reference_delay

    # crossings 10 ps after the source's edge starts, the first one nearest the divider's first edge
    assert reference_delay(4.9e-9, 0.8e-9) == pytest.approx(4.79e-9, abs=1e-15)
    assert reference_delay(2.9e-9, 0.8e-9) == pytest.approx(4.79e-9, abs=1e-15)
    assert reference_delay(2.7e-9, 0.8e-9) == pytest.approx(0.79e-9, abs=1e-15)
    assert reference_delay(4.1e-9, 3.9e-9) == pytest.approx(3.89e-9, abs=1e-15)
    # a crossing too early for the source's first edge moves a cycle on
    assert reference_delay(0.1e-9, 0.02e-9) == pytest.approx(4.01e-9, abs=1e-15)


def test_corrected_vtune_follows_the_ring_both_ways():
    from pumice.lead_in import corrected_vtune

    row = 3.0 + 2.0 * (VTUNES - 0.10)
    # the ring runs 2% fast at 0.30 V (3.4 GHz on the table), so it needs 3.6 / 1.02 GHz of table
    fast = corrected_vtune(VTUNES, row, 0.30, 3.4e9 * 1.02, 3.6e9)
    assert fast == pytest.approx(0.10 + (3.6 / 1.02 - 3.0) / 2.0, abs=1e-6)
    slow = corrected_vtune(VTUNES, row, 0.30, 3.4e9 * 0.98, 3.6e9)
    assert slow == pytest.approx(0.10 + (3.6 / 0.98 - 3.0) / 2.0, abs=1e-6)
    assert slow > fast
    assert corrected_vtune(VTUNES, row, 0.30, 3.4e9, 3.4e9) == pytest.approx(0.30, abs=1e-9)


def test_corrected_vtune_refuses_what_the_table_cannot_reach():
    from pumice.lead_in import corrected_vtune

    row = 3.0 + 2.0 * (VTUNES - 0.10)
    with pytest.raises(SimulationError, match="outside"):
        corrected_vtune(VTUNES, row, 0.30, 1.7e9, 4.0e9)
    with pytest.raises(SimulationError):
        corrected_vtune(VTUNES, row, 0.30, float("nan"), 4.0e9)
    with pytest.raises(SimulationError):
        corrected_vtune(VTUNES, row[::-1], 0.30, 3.4e9, 4.0e9)


# POWER RUN RELEASED IN LOCK

def test_forced_lead_timing_skips_the_start_up_divisions():
    from pumice.integer_bench import forced_lead_timing

    # a ring that starts late and runs 1% slow, a long first division, then divisions of 16
    period = 16 / 3.96e9
    divider = [9.5e-9, 16.7e-9, 16.7e-9 + period]
    record = lead_record(divider, 3.96e9, stop=26e-9)
    record["vtune"] = np.where(record["t"] < 16e-9, 0.25, 0.301)
    anchor, frequency, vtune = forced_lead_timing(record, VDD)
    assert anchor == pytest.approx(16.7e-9, abs=2e-12)
    assert frequency == pytest.approx(3.96e9, rel=2e-4)
    assert vtune == pytest.approx(0.301, abs=1e-6)
    slow = lead_record(divider, 1.98e9, stop=26e-9)
    slow["vtune"] = record["vtune"]
    assert forced_lead_timing(slow, VDD)[1] == pytest.approx(1.98e9, rel=2e-4)
    with pytest.raises(SimulationError, match="divider edges"):
        forced_lead_timing(lead_record(divider[:2], 3.96e9, stop=17e-9), VDD)
    with pytest.raises(SimulationError, match="ring edges"):
        forced_lead_timing(lead_record(divider, 0.5e9, stop=26e-9), VDD)


def test_charge_tolerance_goes_on_the_one_options_line():
    from pumice.loop_runs import with_charge_tolerance

    deck = "title\n.options method=trap\ntran 5p 10n\n"
    assert "\n.options method=trap chgtol=1e-15\n" in with_charge_tolerance(deck)
    with pytest.raises(SimulationError):
        with_charge_tolerance("title\ntran 5p 10n\n")


def test_release_plan_pairs_a_moved_crossing_with_the_divider():
    from pumice.integer_bench import release_plan

    for anchor in (20.9e-9, 19.3e-9, 22.0e-9):
        step_at, advance, paired, release = release_plan(anchor, 2e-9)
        # reference crossings are 10 ps after each source edge, delay + k TREF before the step
        start = 2e-9 + TREF * np.arange(12)
        crossings = np.where(start >= step_at, start - advance, start) + 10e-12
        assert np.min(np.abs(crossings - (paired - 40e-12))) < 1e-15
        assert paired - anchor in (0.0, pytest.approx(TREF))
        assert release == pytest.approx(paired + 0.5e-9)
        assert paired - TREF < step_at < paired
        assert abs(advance) <= TREF / 2
    # a crossing moved 1.99 ns earlier would put a rising edge on the end of the falling one
    step_at, advance, paired, _ = release_plan(20.06e-9, 2e-9)
    assert advance == pytest.approx(-2.01e-9, abs=1e-15)
    assert paired == pytest.approx(24.06e-9, abs=1e-15)
    # the moved crossing leads the divider edge by the pairing lead, so a later divider edge gets a later step
    assert release_plan(20.9e-9, 2e-9, lead=0.0)[1] - release_plan(20.9e-9, 2e-9)[1] == pytest.approx(-40e-12)


def test_release_plan_refuses_an_early_edge():
    from pumice.integer_bench import release_plan

    with pytest.raises(SimulationError):
        release_plan(3.0e-9, 2e-9)


def test_merge_settling_takes_the_chain_apart():
    from pumice.loop_bench import merge_settling

    runs = {"check": "c", "settling": ("found", ({"settle": "s", "step": "p"}, ["step: collapsed"]))}
    merged, failures = merge_settling(runs, ["check: no edges"])
    assert merged == {"check": "c", "blocks": "found", "settle": "s", "step": "p"}
    assert failures == ["check: no edges", "step: collapsed"]
    broken = {"settling": (SimulationError("pump table"), ({"settle": "s"}, []))}
    merged, failures = merge_settling(broken, [])
    assert merged == {"settle": "s"} and failures == ["blocks: pump table"]
    assert merge_settling({"check": "c"}, ["settling: lead-in"]) == ({"check": "c"}, ["settling: lead-in"])


def test_with_force_holds_the_code_until_release():
    from pumice.integer_bench import with_force

    deck = "title\nvf0 force0 0 0\nvf1 force1 0 0\n"
    lines = with_force(deck, 2, 18.04e-9).splitlines()
    assert lines[1] == "vf0 f0s 0 pwl(0 {vdd*0} 18.0400n {vdd*0} 18.0600n 0)"
    assert lines[3] == "vf1 f1s 0 pwl(0 {vdd*1} 18.0400n {vdd*1} 18.0600n 0)"
    assert lines[2] == "rf0 f0s force0 1k" and lines[4] == "rf1 f1s force1 1k"
    assert "{vdd*1} 5.0000n {vdd*1}" in with_force(deck, 1, 5e-9).splitlines()[1]
    with pytest.raises(SimulationError):
        with_force("title\nvf0 force0 0 0\n", 2, 18e-9)
