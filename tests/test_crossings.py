import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import crossings  # noqa: E402
from pumice.crossings import (Crossing, Outcome, bias_figures, divider_sweep, failure_cause,  # noqa: E402
                              ldo_figures, log_cause, ring_frequency, start_figures, table, take,
                              with_ring_record)
from pumice.spice import SimulationError  # noqa: E402

# LOG AND VALUES

def test_log_causes():
    assert log_cause("Note: Transient op started\nError: Transient op failed, timestep too small\n") \
        == "no operating point"
    assert log_cause("doAnalyses: TRAN:  Timestep too small; time = 2.3412e-08, timestep = 1e-20\n") \
        == "time step too small at 23.4 ns"
    assert log_cause('Error: Transient op failed\ndoAnalyses: TRAN:  Timestep too small; initial timepoint: '
                     'trouble with node "ibias"\n') == "no operating point (node ibias)"
    assert log_cause("Error: measure  t_r1  when : out of interval\npumice run finished\n") \
        == "Error: measure  t_r1  when : out of interval"
    assert log_cause("Circuit: x\n") == "the run stopped before its last line"
    assert log_cause("all well\npumice run finished\n") is None


def test_failure_cause_reads_the_run_log(tmp_path):
    class Runner:
        base = tmp_path

    (tmp_path / "mmd_fmax").mkdir()
    (tmp_path / "mmd_fmax" / "run.log").write_text("Error: The operating point could not be simulated\n")
    error = SimulationError(f"mmd_fmax: ngspice failed (Error:) in {tmp_path}\ntail")
    assert failure_cause(error, Runner()) == "mmd_fmax: no operating point"
    assert failure_cause(SimulationError("vco_start_b0: latched\nmore"), Runner()) == "vco_start_b0: latched"


def test_take_refuses_missing_and_garbled_values():
    assert take({"a": 1.5}, "a", "run") == 1.5
    for values in ({}, {"a": float("nan")}, {"a": "1.5"}):
        with pytest.raises(SimulationError):
            take(values, "a", "run")


BIAS = {"vref_ldo_mv": 248.9, "vc_lo_mv": 199.1, "vc_mid_mv": 298.6, "vc_hi_mv": 398.2, "ib_cp_ua": 9.98,
        "ib_ldo_ua": 9.97, "ib_vco_ua": 9.96, "iref_ua": 10.0}


def test_bias_figures_known_and_missing():
    found = bias_figures(BIAS)
    assert found["vc_hi_mv"] == 398.2 and found["ib_vco_ua"] == 9.96 and "iref_ua" not in found
    with pytest.raises(SimulationError):
        bias_figures({key: value for key, value in BIAS.items() if key != "vc_mid_mv"})


LOAD = {"vreg_v_0m1": 0.5024, "vreg_v_1m": 0.501, "vreg_v_3m": 0.498, "vreg_v_6m": 0.4943, "vreg_err_pct": 1.14}
AC = {"pm_deg_0m1": 82.6, "pm_deg_6m": 71.9, "psrr50_db": 29.9, "ugf_mhz_0m1": 40.0, "ugf_mhz_6m": 90.0}


def test_ldo_figures_known_and_missing():
    found = ldo_figures(LOAD, AC)
    assert (found["vreg_v_6m"], found["pm_deg_6m"], found["psrr50_db"]) == (0.4943, 71.9, 29.9)
    with pytest.raises(SimulationError):
        ldo_figures(LOAD, {key: value for key, value in AC.items() if key != "pm_deg_6m"})


# OSCILLATOR

START = {"start_min": -0.35, "start_max": 0.36, "swing_min": -0.4, "swing_max": 0.41, "t_release": 6.68e-9,
         **{f"ref_{node}_{window}": value for node in ("xs", "f1", "f2", "f3")
            for window, value in (("a", 0.3), ("b", 0.3002))}}


def test_start_figures_known():
    found = start_figures(START)
    assert found["start_mv"] == pytest.approx(710)
    assert found["late_mv"] == pytest.approx(810)
    assert found["release_ns"] == pytest.approx(6.68)
    assert found["reference_move_mv"] == pytest.approx(0.2)


@pytest.mark.parametrize("missing", ["t_release", "start_max", "ref_f2_b"])
def test_start_figures_refuse_a_missing_measure(missing):
    with pytest.raises(SimulationError):
        start_figures({key: value for key, value in START.items() if key != missing})


def ring(frequency, swing=0.6, step=5e-12, stop=60e-9):
    t = np.arange(0, stop + step / 2, step)
    return t, swing / 2 * np.sin(2 * np.pi * frequency * t + 0.3)


def test_ring_frequency_of_a_known_tone():
    for frequency in (1.5e9, 5.9e9):
        assert ring_frequency(*ring(frequency)) == pytest.approx(frequency, rel=1e-4)


def test_ring_frequency_of_a_latched_ring_fails():
    t, difference = ring(2e9, swing=0.05)
    with pytest.raises(SimulationError):
        ring_frequency(t, difference)


def test_ring_frequency_of_a_short_or_garbled_record_fails():
    t, difference = ring(2e9)
    with pytest.raises(SimulationError):
        ring_frequency(t[t < 55e-9], difference[t < 55e-9])
    bad = difference.copy()
    bad[100] = np.nan
    with pytest.raises(SimulationError):
        ring_frequency(t, bad)
    with pytest.raises(SimulationError):
        ring_frequency(t[::-1], difference)
    with pytest.raises(SimulationError):
        ring_frequency(*ring(0.5e9))                  # five cycles in the window


def test_ring_record_goes_before_the_finish_line():
    text = with_ring_record("tran 1p 60n\necho pumice run finished\n.endc\n")
    assert text == "tran 1p 60n\nwrdata ring.txt v(dif)\necho pumice run finished\n.endc\n"
    with pytest.raises(SimulationError):
        with_ring_record("tran 1p 60n\n.endc\n")


# DIVIDER

def chirp(slip_at=None, stop_at=None, vdd=0.7, step=2e-12):
    """The deck's chirp, 4 to 10 GHz over 30 ns, and a div_clk rising every 16 input cycles.

    slip_at (cycles) makes the division ending past it one cycle short; stop_at (cycles) stops div_clk.
    """
    t = np.arange(0, 30e-9 + step / 2, step)
    phase = 4e9 * t + 0.5 * 6e9 / 30e-9 * t * t
    frequency = 4 + 6 * t / 30e-9
    counted = phase + (0 if slip_at is None else (phase >= slip_at).astype(float))
    divided = vdd * ((counted % 16) < 8)
    if stop_at is not None:
        divided[phase >= stop_at] = 0.0
    return t, divided, phase, frequency


def frequency_at(phase_cycles):
    t = np.arange(0, 30e-9, 1e-14)
    return 4 + 6 * np.interp(phase_cycles, 4e9 * t + 1e17 * t * t, t) / 30e-9


def test_divider_sweep_to_the_end():
    fmax, failed, divisions = divider_sweep(*chirp(), 0.7)
    # rising edges at 16 k cycles; the last at 208 of the 210 in the sweep
    assert fmax == pytest.approx(frequency_at(208), abs=0.01)
    assert not failed
    assert divisions == 13 - 2 - 1


def test_divider_sweep_stops_at_the_first_miscount():
    fmax, failed, _ = divider_sweep(*chirp(slip_at=120), 0.7)
    assert failed
    assert fmax == pytest.approx(frequency_at(112), abs=0.01)
    early, _, _ = divider_sweep(*chirp(slip_at=72), 0.7)
    late, _, _ = divider_sweep(*chirp(slip_at=170), 0.7)
    assert early == pytest.approx(frequency_at(64), abs=0.01)
    assert late == pytest.approx(frequency_at(160), abs=0.01)


def test_divider_that_stops_toggling_fails_the_sweep():
    fmax, failed, _ = divider_sweep(*chirp(stop_at=150), 0.7)
    assert failed
    assert fmax == pytest.approx(frequency_at(144), abs=0.01)


def test_divider_sweep_refuses_bad_records():
    with pytest.raises(SimulationError):
        divider_sweep(*chirp(slip_at=56), 0.7)       # the first division checked miscounts
    t, divided, phase, frequency = chirp()
    with pytest.raises(SimulationError):
        divider_sweep(t[:5000], divided[:5000], phase[:5000], frequency[:5000], 0.7)
    with pytest.raises(SimulationError):
        divider_sweep(t, divided[:-1], phase, frequency, 0.7)
    with pytest.raises(SimulationError):
        divider_sweep(t, np.zeros_like(t), phase, frequency, 0.7)


# TABLE

COLUMNS = [Crossing("cold", "ss", "cold column"), Crossing("hot", "ff", "hot column")]


def vco_outcome(corner, settle_b0, settle_b7):
    figures = {"b0_ghz": 1.7641, "b7_ghz": 5.9182, "b0_start_mv": 708.2, "b7_start_mv": 806.0,
               "b0_release_ns": 6.681, "b7_release_ns": 6.679, "b0_settle_ns": settle_b0, "b7_settle_ns": settle_b7}
    return Outcome(corner, "vco", figures, cpu_s=148.3)


def rows(text):
    parsed = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines()[2:]]
    return {cells[1]: cells[2:] for cells in parsed}


def test_table_cells_known():
    outcomes = [vco_outcome("cold", 30.5, 34.0),
                Outcome("hot", "vco", {"b7_ghz": 6.1}, ["vco_start_b0: no operating point"], 20.0),
                Outcome("cold", "pfd", {"reset_ps": 59.66, "updn_mismatch_ps": -0.084}, cpu_s=28.5)]
    found = rows(table(outcomes, COLUMNS))
    assert found["band 0 at vtune 0.15 V, band 7 at 0.45 V (GHz)"][:2] == \
        ["1.764, 5.918", "fails: vco_start_b0: no operating point"]
    assert found["ph0 − phb0 at 16 to 20 ns from a bias ramp, band 0 / band 7 (mV)"][1] == "fails, as above"
    assert found["reset pulse at zero phase error (ps)"][0] == "59.7"
    assert found["UP against DN delay (ps)"][0] == "-0.08"
    assert found["reset pulse at zero phase error (ps)"][1] == "not run"
    assert found["CPU of the block runs (s)"] == ["177", "20"]
    assert table(outcomes, COLUMNS).splitlines()[0] == "| Block | Figure | cold column | hot column |"


def test_table_takes_the_later_settling_in_either_order():
    for first, second in ((30.5, 34.0), (34.0, 30.5)):
        found = rows(table([vco_outcome("cold", first, second)], COLUMNS))
        assert found["reference settled, later of the two runs (ns)"][0] == "34.0"


def test_table_cell_keeps_a_pipe_out_of_the_cause():
    found = rows(table([Outcome("cold", "mmd", {}, ["mmd_fmax: a | b"])], COLUMNS))
    assert found["highest input frequency at modulus 16 (GHz)"][0] == "fails: mmd_fmax: a / b"


def test_pump_down_current_is_shown_as_a_magnitude():
    figures = {"iup_ua": 19.11, "idn_ua": -19.29, "up_delay_ps": 7.04, "up_rise_ps": 1.72}
    found = rows(table([Outcome("cold", "cp", figures)], COLUMNS))
    assert found["I_up / I_dn at vctrl 0.30 V, code 8 (µA)"][0] == "19.11 / 19.29"


def test_provenance_line():
    line = crossings.provenance("abc1234", "2026-12-23", 1804.4, 960.2)
    assert line == ("Generated by `make crossings` (python3 -m pumice.crossings) at commit abc1234 on 2026-12-23, "
                    "1804 CPU s of ngspice runs in 960 s of wall time.")
