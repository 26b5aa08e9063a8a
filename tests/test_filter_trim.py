import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import FilterMismatch  # noqa: E402
from model.calibration import trimmed_rc  # noqa: E402
from model.loop_filter import LoopFilter, Slice  # noqa: E402
from pumice import filter_bench as fb  # noqa: E402
from pumice import filter_trim as ft  # noqa: E402
from pumice.spice import Result  # noqa: E402
from tests.model_cases import FILTER_NETLIST, TT  # noqa: E402

SS = {"vdd": 0.665, "rspread": 1.2, "cspread": 1.2, "wireload": 1.0}
FF = {"vdd": 0.735, "rspread": 0.8, "cspread": 0.8, "wireload": 1.0}
WIRE_ON_Z = 0.15e-15              # the case netlist's wire load on z, which adds to C2


def netlist(old=None, new=None):
    text = FILTER_NETLIST.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def shares(params, code, text=None):
    return ft.rc_shares(fb.read_filter(text or netlist(), params, code))


# KNOWN ANSWERS

@pytest.mark.parametrize("params, code", [(TT, 2), (SS, 0), (FF, 5), (TT, 7)])
def test_the_drawn_filter_follows_the_trim_law(params, code):
    found = shares(params, code)
    law = trimmed_rc(params["rspread"], params["cspread"], code)
    assert found["r2c1"] == pytest.approx(law, rel=1e-12)
    assert found["r3c3"] == pytest.approx(law, rel=1e-12)
    # C2 carries the wire load on z besides its capacitors
    assert found["r2c2"] == pytest.approx(law + 7e3 * params["rspread"] * WIRE_ON_Z / (7e3 * 20e-12), rel=1e-12)


def test_known_elements_give_known_shares():
    elements = {"r2": 7.7e3, "r3": 9e3, "c1": 0.5e-12, "c2": 18e-12, "c3": 0.25e-12}
    found = ft.rc_shares(elements)
    assert found == pytest.approx({"r2c2": 1.1 * 0.9, "r2c1": 1.1, "r3c3": 0.9 * 1.25})
    assert ft.rc_after_trim(found) == ("r3c3", pytest.approx(1.125))


def test_the_worst_share_is_the_one_furthest_from_one_by_ratio():
    assert ft.rc_after_trim({"r2c2": 1.02, "r2c1": 0.97, "r3c3": 1.0}) == ("r2c1", 0.97)
    # 0.5 lies as far from 1 as 2; a share nearer 1 on either side loses
    assert ft.rc_after_trim({"r2c2": 0.5, "r2c1": 1.9})[0] == "r2c2"
    assert ft.rc_after_trim({"r2c2": 0.55, "r2c1": 2.0})[0] == "r2c1"


# FACTORS OF TWO

def test_a_doubled_r2_doubles_its_products():
    found = shares(TT, 2, netlist("R2 vctrl z {7k*rspread}", "R2 vctrl z {14k*rspread}"))
    assert found["r2c1"] == pytest.approx(2 * 1.02)
    assert found["r3c3"] == pytest.approx(1.02)
    assert ft.rc_after_trim(found)[1] == pytest.approx(2 * 1.02, rel=1e-5)


def test_a_halved_c2_slice_set_halves_r2_c2():
    halved = netlist("C2F z vss {14.4p*cspread}", "C2F z vss {7.2p*cspread}")
    halved = halved.replace("{3p*cspread}", "{1.5p*cspread}").replace("{6p*cspread}", "{3p*cspread}")
    found = shares(TT, 2, halved)
    assert found["r2c2"] == pytest.approx(0.51, rel=1e-4)
    assert ft.rc_after_trim(found) == ("r2c2", pytest.approx(0.51, rel=1e-4))


def test_the_planted_fault_moves_r2_c2_out_of_its_limits():
    # the gates of C2S1's chain on ctrim0, as tests/faults/loop_filter_c2_bit1_switch_on_ctrim0.patch draws them
    text = netlist()
    for device in ("NC2S1T c2_b1", "NC2S1B c2_m1", "NC2S1P c2_m1"):
        text = text.replace(f"{device} ctrim1", f"{device} ctrim0")
    assert text.count("ctrim1") == netlist().count("ctrim1") - 3
    assert ft.rc_after_trim(shares(TT, 2, text))[1] == pytest.approx(0.72, rel=1e-4)
    assert ft.rc_after_trim(shares(FF, 5, text))[1] == pytest.approx(0.64 * 1.77, rel=1e-4)
    assert ft.rc_after_trim(shares(SS, 0, text))[1] == pytest.approx(1.44 * 0.72, rel=1e-4)


# GARBLED INPUT

@pytest.mark.parametrize("value", [float("nan"), float("inf"), -7e3, 0.0, None, "7k", True])
def test_a_garbled_element_fails(value):
    elements = {"r2": 7e3, "r3": 10e3, "c1": 0.5e-12, "c2": 20e-12, "c3": 0.2e-12}
    elements["r2"] = value
    with pytest.raises(fb.FilterNetlistError):
        ft.rc_shares(elements)


def test_a_missing_element_or_nominal_fails():
    with pytest.raises(fb.FilterNetlistError):
        ft.rc_shares({"r2": 7e3, "r3": 10e3, "c1": 0.5e-12, "c2": 20e-12})
    with pytest.raises(fb.FilterNetlistError):
        ft.rc_shares(SimpleNamespace(r2=7e3, r3=10e3, c1=0.5e-12, c2=20e-12))
    with pytest.raises(fb.FilterNetlistError):
        ft.rc_shares(fb.read_filter(netlist(), TT, 2), {**ft.NOMINAL, "c2": 0.0})
    with pytest.raises(fb.FilterNetlistError):
        ft.rc_after_trim({})


# THE BENCH ON STAND-IN RUNS

class StandInRunner:
    """Answers the timer deck with a count and each AC deck with the case filter's own impedance, every switch
    device at one conductance, the transimpedance scaled by `scale`."""

    def __init__(self, rc_cycles, params=TT, scale=1.0, text=None):
        self.rc_cycles = rc_cycles
        self.params = params
        self.scale = scale
        self.text = text or netlist()
        header = "".join(f".param {key}={value}\n" for key, value in params.items())
        self.inputs = {"cells.spice": self.text, "corner.spice": header}
        self.corner = SimpleNamespace(name="case", rspread=params["rspread"], cspread=params["cspread"])
        self.runs = []

    def run(self, name, deck, extra_files=None):
        self.runs.append(name)
        return Result(name, Path("."), f"rc_cycles = {self.rc_cycles}\npumice run finished\n", 8.0)

    def run_many(self, jobs):
        return [self.ac_result(name, deck) for name, deck in jobs]

    def ac_result(self, name, deck):
        self.runs.append(name)
        code = int(re.search(r"^\.param ctrim=(\d+)$", deck, re.MULTILINE).group(1))
        elements = fb.read_filter(self.text, self.params, code)
        devices = [device for part in elements.slices for device in part.devices]
        conductance = {device: 1e-3 for device in devices}
        elements = elements.with_switches({part.switch: {part.closed: part.chain_resistance(conductance)}
                                           for part in elements.slices})
        values = elements.model_values()
        model = LoopFilter(values["c1"], values["r2"], values["c2"], values["r3"], values["c3"],
                           tuple(Slice(*part) for part in values["slices"]))
        lines = [f"{term}_{device.lower()} = {1e-3 if term == 'gds' else 0.0}" for device in devices
                 for term in ("gds", "gm", "gmbs")]
        for frequency, key in fb.FREQUENCY_KEYS.items():
            z = self.scale * complex(model.impedance(frequency))
            lines += [f"zr_{key} = {z.real:.12g}", f"zi_{key} = {z.imag:.12g}"]
        return Result(name, Path("."), "\n".join(lines + ["pumice run finished"]) + "\n", 0.1)


def test_the_bench_takes_the_timer_code_and_prints_the_share(capsys):
    runner = StandInRunner(69.97)
    assert ft.measure(runner) == pytest.approx(1.0200075)
    assert runner.runs == ["ctrim_timer", "filter_ac_code2", "filter_ac_code5"]
    printed = capsys.readouterr().out
    assert "ctrim = 2\n" in printed and "rc_timer_count = 69\n" in printed
    assert float(re.search(r"^filter_match_pct = (\S+)$", printed, re.MULTILINE).group(1)) < 1e-6
    assert "rc_after_trim = 1.02001\n" in printed


def test_the_bench_at_ff_takes_code_5():
    assert StandInRunner(44.891, FF).corner.rspread == 0.8
    assert ft.measure(StandInRunner(44.891, FF)) == pytest.approx(0.9408, rel=1e-5)


def test_a_filter_off_its_ac_run_gives_no_share(capsys):
    with pytest.raises(FilterMismatch):
        ft.measure(StandInRunner(69.97, scale=2.0))
    assert "rc_after_trim" not in capsys.readouterr().out
    # one percent lies within the model's 2%
    assert ft.measure(StandInRunner(69.97, scale=1.01)) == pytest.approx(1.0200075)


def test_a_code_with_no_ac_run_fails():
    runs = fb.FilterRuns(elements={}, measured={5: {}}, cpu_s=0.0)
    with pytest.raises(FilterMismatch):
        ft.confirmed_elements(runs, 2)


def test_the_bench_command_dispatches_it():
    from pumice.bench import BENCHES

    assert BENCHES["filter_trim"] is ft.bench_filter_trim
