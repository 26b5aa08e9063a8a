import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import bench  # noqa: E402
from pumice.decks import deck  # noqa: E402
from pumice.spice import Result, SimulationError, crossing_corner, read_values  # noqa: E402
from pumice.vco_current_bench import (COLD, DC_WRITE, NOISE_POINTS, RIPPLE_HZ, gate_offset_mv,  # noqa: E402
                                      gate_offsets, headroom_mv, noise_figures, rc_code, ripple_deck,
                                      ripple_pct, ripple_report, share_jobs, share_reading, share_spread_pct,
                                      supply_ma, sweep_record, sweep_report, tail_currents, tuning_share, with_headroom,
                                      with_spreads, worse)

CASES = Path(__file__).resolve().parent / "cases"
HEADER = (".include models.pm\n.temp 25\n.param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n"
          ".param wireload=1.0\n")


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def write_columns(path, x, columns):
    """A wrdata file: the axis beside every column."""
    np.savetxt(path, np.column_stack([part for column in columns for part in (x, column)]))


def result_with(tmp_path, name, file_name, x, columns, values=None):
    folder = tmp_path / name
    folder.mkdir()
    write_columns(folder / file_name, x, columns)
    result = Result(name, folder, "", 1.0)
    result.values = dict(values or {})
    return result


# CODE

def test_rc_code_follows_the_replica_count():
    assert rc_code(1.0, 1.0) == 2
    assert rc_code(1.2, 1.2) == 0
    assert rc_code(0.8, 0.8) == 5


# NOISE

def test_noise_figures_from_a_deck_log():
    values = read_values((CASES / "vco_current_noise.log").read_text())
    found = noise_figures(values)
    assert len(found) == 12
    assert found["total", "300k"] == pytest.approx(25.6702)
    assert found["fixed", "1m"] == pytest.approx(8.3038)
    assert found["tuning", "10m"] == pytest.approx(17.4534)
    currents = tail_currents(values)
    assert currents == pytest.approx({"total": 356.136, "fixed": 264.634, "tuning": 91.502})


def test_noise_figures_refuse_a_missing_or_garbled_density():
    values = read_values((CASES / "vco_current_noise.log").read_text())
    for key in (f"noise_total_{NOISE_POINTS['3m']}", f"noise_tuning_{NOISE_POINTS['300k']}"):
        with pytest.raises(SimulationError):
            noise_figures({name: value for name, value in values.items() if name != key})
    with pytest.raises(SimulationError):
        noise_figures({**values, "noise_fixed_1e6": float("nan")})
    with pytest.raises(SimulationError):
        noise_figures({**values, "noise_total_10e6": -1.9e-11})
    garbled = (CASES / "vco_current_noise.log").read_text().replace("noise_total_1e6 = 2.06936E-11",
                                                                     "noise_total_1e6 = 2.06936E-1x1")
    with pytest.raises(SimulationError):
        noise_figures(read_values(garbled))


def test_tail_currents_refuse_a_current_out_of_the_tail():
    values = read_values((CASES / "vco_current_noise.log").read_text())
    with pytest.raises(SimulationError):
        tail_currents({**values, "i_total": -values["i_total"]})
    with pytest.raises(SimulationError):
        tail_currents({name: value for name, value in values.items() if name != "i_tuning"})


# SUPPLY RIPPLE

DC_A = 356e-6


def ripple_record(amplitude, start=20e-9, stop=140e-9, step=5e-12, extra=None):
    t = np.arange(0, stop + step / 2, step)
    current = np.full_like(t, DC_A)
    after = t >= start
    current[after] *= 1 + amplitude * np.sin(2 * np.pi * RIPPLE_HZ * (t[after] - start))
    if extra is not None:
        current += extra(t)
    return t, current


def test_ripple_pct_reads_the_fitted_tone():
    assert ripple_pct(*ripple_record(2e-3)) == pytest.approx(0.2, rel=1e-3)
    assert ripple_pct(*ripple_record(4e-3)) == pytest.approx(0.4, rel=1e-3)
    assert ripple_pct(*ripple_record(0.0)) < 1e-9


def test_ripple_pct_is_a_share_of_the_current_it_rides_on():
    t, current = ripple_record(2e-3)
    assert ripple_pct(t, 2 * current) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        ripple_pct(t, -current)


def test_ripple_pct_refuses_a_current_still_moving_before_the_ripple():
    drift = ripple_record(2e-3, extra=lambda t: DC_A * 1e-3 * np.minimum(t, 20e-9) / 20e-9)
    with pytest.raises(ValueError, match="not settled"):
        ripple_pct(*drift)


def test_ripple_pct_refuses_an_oscillating_cell():
    ringing = ripple_record(2e-3, extra=lambda t: DC_A * 5e-3 * np.sin(2 * np.pi * 20e9 * t) * (t > 30e-9))
    with pytest.raises(ValueError, match="swings"):
        ripple_pct(*ringing)


def test_ripple_pct_refuses_a_tone_that_grows():
    growing = ripple_record(0.0, extra=lambda t: DC_A * 2e-3 * np.sin(2 * np.pi * RIPPLE_HZ * t)
                            * np.clip((t - 20e-9) / 60e-9, 0, None))
    with pytest.raises(ValueError):
        ripple_pct(*growing)


def test_ripple_pct_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError, match="does not hold"):
        ripple_pct(*ripple_record(2e-3, stop=110e-9))
    t, current = ripple_record(2e-3)
    current[5000] = np.nan
    with pytest.raises(ValueError):
        ripple_pct(t, current)
    with pytest.raises(ValueError):
        ripple_pct(t, current[:-1])


def ripple_results(tmp_path, readings):
    results = {}
    for name, (vtune, ripple, amplitude) in readings.items():
        t, current = ripple_record(amplitude)
        results[name] = (vtune, ripple, result_with(tmp_path, name, "vco_current_ripple.txt", t, [current]))
    return results


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_ripple_report_takes_the_worse_vtune(tmp_path, capsys, first, second):
    ripple_report(ripple_results(tmp_path, {"ripple_030": (0.30, True, first), "ripple_045": (0.45, True, second),
                                            "control_045": (0.45, False, 0.0)}))
    found = printed(capsys.readouterr().out)
    assert found["ripple_pct"] == pytest.approx(0.2, rel=1e-3)
    assert found["ripple_030_pct"] == pytest.approx(100 * first, rel=1e-3)
    assert found["ripple_045_pct"] == pytest.approx(100 * second, rel=1e-3)


def test_ripple_report_gives_no_figure_over_a_noisy_control_run(tmp_path, capsys):
    results = ripple_results(tmp_path, {"ripple_030": (0.30, True, 1e-3), "control_045": (0.45, False, 2e-4)})
    with pytest.raises(SimulationError, match="control run"):
        ripple_report(results)
    assert "ripple_pct" not in printed(capsys.readouterr().out)


def test_ripple_report_needs_a_control_run(tmp_path):
    with pytest.raises(SimulationError):
        ripple_report(ripple_results(tmp_path, {"ripple_030": (0.30, True, 1e-3)}))


def test_ripple_deck_runs_six_periods_after_the_start():
    text = ripple_deck(0.45, 2, ripple=False)
    assert re.search(r"^\.param tstop=140n$", text, re.MULTILINE)
    assert re.search(r"^\.param ripple=0$", text, re.MULTILINE)
    assert re.search(r"^\.param code=2$", text, re.MULTILINE)
    assert re.search(r"^\.param vtune=0\.450$", text, re.MULTILINE)


# WORST CASE

def test_worse_picks_the_larger_in_either_order():
    assert worse({"a": 0.1, "b": 0.3}) == 0.3
    assert worse({"b": 0.3, "a": 0.1}) == 0.3
    assert worse({"a": -0.5, "b": -0.2}) == -0.2
    with pytest.raises(ValueError):
        worse({})
    with pytest.raises(ValueError):
        worse({"a": 0.1, "b": float("nan")})


# GATE RELEASE

def release_record(step_at=100e-9):
    t = np.arange(0, 170e-9 + 5e-12, 10e-12)
    copy = 0.3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)           # whole periods in a 5 ns window
    gate = np.where(t < step_at, 0.3 + 1e-4, 0.3 - 2e-4)
    hold = np.where(t < 20e-9, 0.7, 0.0)
    return t, gate, copy, hold


def test_gate_offset_is_the_gate_less_the_copys_mean():
    t, gate, copy, _ = release_record()
    assert gate_offset_mv(t, gate, copy, 60e-9) == pytest.approx(0.1, abs=2e-4)
    assert gate_offset_mv(t, gate, copy, 160e-9) == pytest.approx(-0.2, abs=2e-4)
    assert gate_offset_mv(t, copy, gate, 60e-9) == pytest.approx(-0.1, abs=2e-4)


def test_gate_offset_refuses_a_window_outside_the_record_or_a_garbled_one():
    t, gate, copy, _ = release_record()
    with pytest.raises(ValueError, match="does not hold"):
        gate_offset_mv(t, gate, copy, 175e-9)
    with pytest.raises(ValueError):
        gate_offset_mv(t, gate[:-1], copy, 60e-9)
    gate[100] = np.nan
    with pytest.raises(ValueError):
        gate_offset_mv(t, gate, copy, 60e-9)


def test_gate_offsets_count_from_the_release(tmp_path):
    t, gate, copy, hold = release_record(step_at=100e-9)
    result = result_with(tmp_path, "release", "vco_current_release.txt", t, [gate, copy, hold],
                         {"t_release": 20.01e-9})
    found = gate_offsets(result)
    assert found["40ns"] == pytest.approx(0.1, abs=2e-4)
    assert found["140ns"] == pytest.approx(-0.2, abs=2e-4)


def test_gate_offsets_refuse_a_release_that_came_late_or_never(tmp_path):
    t, gate, copy, hold = release_record()
    late = result_with(tmp_path, "late", "vco_current_release.txt", t, [gate, copy, hold], {"t_release": 25e-9})
    with pytest.raises(SimulationError, match="not near"):
        gate_offsets(late)
    never = result_with(tmp_path, "never", "vco_current_release.txt", t, [gate, copy, hold])
    with pytest.raises(SimulationError):
        gate_offsets(never)
    short = result_with(tmp_path, "short", "vco_current_release.txt", t, [gate, copy], {"t_release": 20e-9})
    with pytest.raises(SimulationError, match="columns"):
        gate_offsets(short)


# SWEEP

VTUNES = np.round(0.15 + 0.05 * np.arange(7), 2)


def sweep_result(tmp_path, tuning, name="sweep", vtunes=VTUNES, cell=2.467e-4):
    fixed = np.full(len(vtunes), 264.6e-6)
    return result_with(tmp_path, name, "vco_current_dc.txt", vtunes,
                       [fixed, tuning, fixed + tuning, np.full(len(vtunes), cell)])


def test_sweep_report_gives_the_spread_shares_and_supply(tmp_path, capsys):
    steps = np.array([0, 1, 2, 3, 5, 6, 7])             # the step from 0.30 to 0.35 V is twice the others
    sweep_report(sweep_result(tmp_path, 14.35e-6 + 10e-6 * steps))
    found = printed(capsys.readouterr().out)
    assert found["gain_spread_pct"] == pytest.approx(100 * (40 / (140 / 6) - 1), rel=1e-3)
    assert found["share_015_pct"] == pytest.approx(100 * 14.35 / 264.6, rel=1e-3)
    assert found["share_045_pct"] == pytest.approx(100 * 84.35 / 264.6, rel=1e-3)
    assert found["supply_ma"] == pytest.approx(0.2467, rel=1e-3)


def test_sweep_refuses_other_points_or_a_current_the_wrong_way(tmp_path):
    with pytest.raises(SimulationError, match="50 mV"):
        sweep_record(sweep_result(tmp_path, np.linspace(1e-5, 1.7e-4, 6), "short", VTUNES[:6]))
    with pytest.raises(SimulationError):
        sweep_report(sweep_result(tmp_path, -np.linspace(1e-5, 1.7e-4, 7), "negative"))
    with pytest.raises(SimulationError):
        sweep_report(sweep_result(tmp_path, np.linspace(1e-5, 1.7e-4, 7), "supply", cell=-2.4e-4))


def test_tuning_share_and_supply_keep_their_direction():
    assert tuning_share(264.6e-6, 169.6e-6) == pytest.approx(0.641, rel=1e-3)
    with pytest.raises(ValueError):
        tuning_share(-264.6e-6, 169.6e-6)
    with pytest.raises(ValueError):
        tuning_share(264.6e-6, float("nan"))
    assert supply_ma(2.467e-4) == pytest.approx(0.2467)
    with pytest.raises(ValueError):
        supply_ma(-2.467e-4)


# SHARE OVER THE SPREADS

def fake_corner(tmp_path, rspread=1.0, cspread=1.0):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("rspread=1.0", f"rspread={rspread}").replace("cspread=1.0", f"cspread={cspread}"))
    return SimpleNamespace(header=header, rspread=rspread, cspread=cspread)


def test_with_spreads_sets_each_parameter_once():
    text = with_spreads(HEADER, 0.8, 1.2)
    assert re.findall(r"^\.param rspread=.*$", text, re.MULTILINE) == [".param rspread=0.8"]
    assert re.findall(r"^\.param cspread=.*$", text, re.MULTILINE) == [".param cspread=1.2"]
    with pytest.raises(SimulationError):
        with_spreads(HEADER.replace(".param cspread=1.0\n", ""), 0.8, 1.2)
    with pytest.raises(SimulationError):
        with_spreads(HEADER + ".param rspread=1.0\n", 0.8, 1.2)


def test_share_jobs_cover_the_spreads_each_on_its_code(tmp_path):
    jobs = share_jobs(fake_corner(tmp_path))
    assert len(jobs) == 9
    (rspread, cspread, code), text, files = jobs["share_r120_c120"]
    assert (rspread, cspread, code) == (1.2, 1.2, 0)
    assert re.search(r"^\.param code=0$", text, re.MULTILINE)
    assert ".param rspread=1.2\n" in files["corner.spice"] and ".param cspread=1.2\n" in files["corner.spice"]
    assert jobs["share_r080_c080"][0] == (0.8, 0.8, 5)
    assert len(share_jobs(fake_corner(tmp_path, 1.1, 0.9))) == 10


def test_share_reading_checks_the_run_took_the_spreads_asked():
    values = {"rspread": 0.8, "cspread": 1.2, "code": 2, "vtune": 0.45, "i_fixed": 264.6e-6, "i_tuning": 169.6e-6}
    assert share_reading(values, 0.8, 1.2, 2, "run") == pytest.approx(0.641, rel=1e-3)
    with pytest.raises(SimulationError, match="cspread"):
        share_reading({**values, "cspread": 1.0}, 0.8, 1.2, 2, "run")
    with pytest.raises(SimulationError, match="code"):
        share_reading(values, 0.8, 1.2, 3, "run")
    with pytest.raises(SimulationError):
        share_reading({key: value for key, value in values.items() if key != "i_tuning"}, 0.8, 1.2, 2, "run")


def test_share_spread_is_the_largest_departure_either_way():
    own = (1.0, 1.0)
    assert share_spread_pct({own: 0.64, (0.8, 0.8): 0.60, (1.2, 1.2): 0.66}, own) == pytest.approx(6.25)
    assert share_spread_pct({(1.2, 1.2): 0.66, (0.8, 0.8): 0.60, own: 0.64}, own) == pytest.approx(6.25)
    assert share_spread_pct({own: 0.64, (0.8, 0.8): 0.68, (1.2, 1.2): 0.62}, own) == pytest.approx(6.25)
    assert share_spread_pct({own: 0.32, (0.8, 0.8): 0.64}, own) == pytest.approx(100)
    with pytest.raises(ValueError):
        share_spread_pct({(0.8, 0.8): 0.60}, own)
    with pytest.raises(ValueError):
        share_spread_pct({own: 0.64, (0.8, 0.8): float("nan")}, own)


# SLOW AND COLD CROSSING

def test_with_headroom_writes_the_difference_beside_the_currents():
    text = with_headroom(deck("vco_current_dc.sp"))
    assert "let headroom = v(vdd) - v(xdut.xa)" in text
    assert "let headroom = min(headroom, v(vdd) - v(xdut.a1))" in text
    assert "let headroom = min(headroom, v(vdd) - v(xdut.a2))" in text
    assert f"{DC_WRITE} headroom" in text
    with pytest.raises(SimulationError):
        with_headroom(deck("vco_current_dc.sp").replace(DC_WRITE, "wrdata other.txt i_fixed"))


def test_headroom_is_the_least_room_at_the_top():
    headroom = np.array([0.30, 0.25, 0.20, 0.15, 0.10, 0.07, 0.042])
    assert headroom_mv(VTUNES, headroom) == pytest.approx(42.0)
    assert headroom_mv(VTUNES, -headroom) == pytest.approx(-42.0)
    with pytest.raises(ValueError):
        headroom_mv(VTUNES[:-1], headroom[:-1])
    with pytest.raises(ValueError):
        headroom_mv(VTUNES, np.append(headroom[:-1], np.nan))


def test_cold_corner_is_slow_cold_and_on_the_netlist_handed_over(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_current a b\n.ends\n")
    crossing = crossing_corner(SimpleNamespace(folder=tmp_path, netlist=netlist), COLD, "ss_cold")
    assert (crossing.vdd, crossing.temp, crossing.rspread, crossing.cspread) == (0.665, -40.0, 1.2, 1.2)
    assert "7nm_SS.pm" in crossing.header.read_text()
    assert crossing.netlist.read_text() == netlist.read_text()
    assert crossing.name == "ss_cold"


# DECKS

@pytest.mark.parametrize("name", ["noise", "dc", "share", "ripple", "release"])
def test_decks_drive_the_rings_tail_copy(name):
    text = deck(f"vco_current_{name}.sp")
    assert text.startswith("pumice-tile vco_current")
    assert text.count("echo pumice run finished") == 1
    assert re.search(r"^Xdut vtune rc0 rc1 rc2 hold ibias gfix gtune vddc vss vco_current$", text, re.MULTILINE)
    fixed = re.findall(r"^Nf\d dfix gfix vss vss nmos_lvt l=84n nfin=18$", text, re.MULTILINE)
    tuning = re.findall(r"^Nt\d dtun gtune vss vss nmos_lvt l=84n nfin=24$", text, re.MULTILINE)
    assert (len(fixed), len(tuning)) == (10, 4)
    assert re.search(r"^Vtail tail 0 .*\{vtail\}", text, re.MULTILINE)
    assert "Vsfix tail dfix 0" in text and "Vstun tail dtun 0" in text
    assert re.search(r"^\.param vtail=0\.125$", text, re.MULTILINE)


def test_the_dispatcher_knows_both_benches():
    assert {"vco_current", "vco_current_cold"} <= set(bench.BENCHES)


# V-TO-I STEP

def step_values(t63, i0=10e-6, i1=16e-6, peak=None, swing=0.0):
    return {"step_i0": i0, "step_i1": i1, "step_t63": t63, "step_max": i1 if peak is None else peak, "step_pp": swing}


def test_step_pole_from_the_63_percent_time():
    from pumice.vco_current_bench import STEP_START_S, step_pole_mhz
    tau = 1 / (2 * math.pi * 100e6)
    pole, overshoot = step_pole_mhz(step_values(STEP_START_S + tau), "step")
    assert pole == pytest.approx(100.0, rel=1e-9)
    assert overshoot == 0.0
    assert step_pole_mhz(step_values(STEP_START_S + tau / 2), "step")[0] == pytest.approx(200.0, rel=1e-9)
    assert step_pole_mhz(step_values(STEP_START_S + tau, peak=16.6e-6), "step")[1] == pytest.approx(10.0)


def test_step_pole_refuses_a_falling_ringing_or_garbled_response():
    from pumice.vco_current_bench import STEP_START_S, step_pole_mhz
    tau = 1 / (2 * math.pi * 100e6)
    with pytest.raises(ValueError, match="moved"):
        step_pole_mhz(step_values(STEP_START_S + tau, i0=16e-6, i1=10e-6), "step")
    with pytest.raises(ValueError, match="ring"):
        step_pole_mhz(step_values(STEP_START_S + tau, swing=0.2e-6), "step")
    with pytest.raises(ValueError, match="not after"):
        step_pole_mhz(step_values(STEP_START_S - tau), "step")
    with pytest.raises(SimulationError):
        step_pole_mhz(step_values(float("nan")), "step")
    with pytest.raises(SimulationError):
        step_pole_mhz({"step_i0": 1e-6}, "step")


def test_step_report_takes_the_slowest_step(capsys):
    from pumice.vco_current_bench import STEP_START_S, step_report

    class Run:
        def __init__(self, pole):
            self.values = step_values(STEP_START_S + 1 / (2 * math.pi * pole))
            self.cpu_s = 1.0

    for order in ((100e6, 300e6), (300e6, 100e6)):
        step_report({f"step_{k}": (0.15 + 0.15 * k, Run(pole)) for k, pole in enumerate(order)})
        assert "vtoi_pole_mhz = 100" in capsys.readouterr().out
