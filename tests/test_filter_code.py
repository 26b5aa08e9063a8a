import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration as cal  # noqa: E402
from pumice import filter_code, loop_bench, pulses  # noqa: E402
from pumice.filter_code import FilterCode, rc_timer, timer_code  # noqa: E402
from pumice.spice import Result, SimulationError  # noqa: E402
from tests.model_cases import FILTER_NETLIST  # noqa: E402


class LogRunner:
    """Stands in for Runner.run, answering every deck with one log."""

    def __init__(self, log):
        self.log = log
        self.calls = []

    def run(self, name, deck, extra_files=None):
        self.calls.append((name, deck, extra_files))
        return Result(name, Path("."), self.log, 8.5)


# CODE FROM A COUNT

@pytest.mark.parametrize("rc_cycles, count, code", [(69.9689, 69, 2), (100.8906, 100, 0), (44.891, 44, 5),
                                                    (65.5, 65, 2), (38.4, 38, 7)])
def test_code_from_the_timer_count(rc_cycles, count, code):
    assert timer_code(rc_cycles) == (count, code)


def test_code_is_the_logic_reference_of_the_whole_count():
    # 44.99 cycles count as 44, not 45, since the logic counts whole reference cycles
    for rc_cycles in np.linspace(30.2, 120.7, 37):
        count, code = timer_code(rc_cycles)
        assert count == int(rc_cycles) and code == cal.rc_trim(count)
    assert timer_code(44.99) == (44, 5)


def test_code_falls_as_the_count_rises():
    codes = [timer_code(rc_cycles)[1] for rc_cycles in range(35, 110)]
    assert codes == sorted(codes, reverse=True) and codes[0] == 7 and codes[-1] == 0


@pytest.mark.parametrize("rc_cycles", [float("nan"), float("inf"), -44.9, 0.0, 0.6, 255.0, 300.2, None, "44.9x"])
def test_a_count_with_no_code_fails(rc_cycles):
    with pytest.raises(SimulationError):
        timer_code(rc_cycles)


def test_last_count_below_the_logic_stop_gives_code_0():
    assert timer_code(254.9) == (254, 0)


# TIMER RUN

def test_timer_run_gives_count_and_code():
    runner = LogRunner("rc_ns = 179.564\nrc_cycles = 44.891\npumice run finished\n")
    found = rc_timer(runner)
    assert found == FilterCode(5, 44.891, 44, 8.5)
    name, deck, extra = runner.calls[0]
    assert name == filter_code.TIMER_RUN and "echo pumice run finished" in deck and extra is None


def test_timer_run_takes_the_bias_netlist_it_is_given():
    runner = LogRunner("rc_cycles = 69.97\n")
    assert rc_timer(runner, ".subckt bias\n.ends\n").code == 2
    assert runner.calls[0][2] == {"cells.spice": ".subckt bias\n.ends\n"}


@pytest.mark.parametrize("log", ["", "rc_ns = 179.564\n", "rc_cycles = 4x.891\n", "rc_cycles = nan\n",
                                 "rc_cycles = 0.2\n"])
def test_timer_run_without_a_count_fails(log):
    with pytest.raises(SimulationError):
        rc_timer(LogRunner(log))


def test_first_run_and_timer_side_by_side(monkeypatch):
    monkeypatch.setattr(filter_code, "Runner", lambda corner, jobs: "timer runner")
    monkeypatch.setattr(filter_code, "rc_timer", lambda runner: FilterCode(5, 44.891, 44, 9.2))
    first, found = filter_code.with_filter_code(None, "band presets", lambda: (5, 0.31))
    assert first == (5, 0.31) and found.code == 5


def test_failed_timer_stops_the_bench(monkeypatch):
    def broken(runner):
        raise SimulationError("ctrim_timer: ngspice failed")

    monkeypatch.setattr(filter_code, "Runner", lambda corner, jobs: "timer runner")
    monkeypatch.setattr(filter_code, "rc_timer", broken)
    with pytest.raises(SimulationError, match="ctrim_timer"):
        filter_code.with_filter_code(None, "band presets", lambda: (5, 0.31))


# ONE CODE FOR EVERY USE

def test_model_comparison_refuses_another_code():
    runs = {"blocks": SimpleNamespace(rc_cycles=44.891), "ctrim": 6}
    verdicts = {"step": (None, None), "settle": (SimpleNamespace(vtune_v=0.3), None)}
    with pytest.raises(SimulationError, match="ctrim 5"):
        loop_bench.judge_agreement(runs, SimpleNamespace(name="ff", folder=Path(".")), 5, verdicts)


def test_filter_charge_follows_the_code(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.param vdd=0.735\n.param rspread=0.8\n.param cspread=0.8\n.param wireload=1\n")
    corner = SimpleNamespace(netlist=FILTER_NETLIST, header=header)
    t = np.linspace(0, 10e-9, 101)
    waves = {"t": t, "z": np.full_like(t, 0.3), "vtune": np.zeros_like(t)}
    code5 = pulses.filter_charge(waves, corner, 5)
    code6 = pulses.filter_charge(waves, corner, 6)
    # C1 and C2 follow 0.72 + 0.15 x code; the wire load on z is the 0.15 fF beside them
    assert code5[0] == pytest.approx(0.3 * (20.5e-12 * 0.8 * 1.47 + 0.15e-15))
    assert code6[0] / code5[0] == pytest.approx(1.62 / 1.47, rel=1e-4)
