import json

import pytest

from pumice import flow
from pumice.flow import FlowError, final_size, route_violations, timing_figures, worst

SESSION = """OpenROAD
[INFO ODB-0227] LEF file: asap7_tech_1x_201209.lef
timing setup_s = 1.2345e-10
timing hold_s = 3.1e-11
timing ref_clk_period_s = 3.999999886872274e-9
timing div_clk_period_s = 1.6000000213622911e-9
"""


def corner(setup, hold, ref=4.0, div=1.6):
    return {"setup_ns": setup, "hold_ns": hold, "ref_clk_period_ns": ref, "div_clk_period_ns": div}


def write(folder, name, content):
    path = folder / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# REPORTS

def test_route_violations_add_drc_errors_and_antenna_nets(tmp_path):
    path = write(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors": 2,
                                              "detailedroute__antenna__violating__nets": 1,
                                              "detailedroute__antenna__violating__pins": 7})
    assert route_violations(path) == 3


def test_clean_route_reads_zero(tmp_path):
    path = write(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors": 0,
                                              "detailedroute__antenna__violating__nets": 0})
    assert route_violations(path) == 0


@pytest.mark.parametrize("content", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    "{\"detailedroute__route__drc_errors\": 0, \"detailed",
    "[]",
])
def test_garbled_route_report_fails(tmp_path, content):
    with pytest.raises(FlowError):
        route_violations(write(tmp_path, "5_2_route.json", content))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no report"):
        route_violations(tmp_path / "5_2_route.json")


def test_final_size(tmp_path):
    path = write(tmp_path, "6_report.json", {flow.AREA_KEY: 1295.4, flow.COUNT_KEY: 9350})
    assert final_size(path) == (1295.4, 9350)


@pytest.mark.parametrize("content", [{flow.COUNT_KEY: 9350}, {flow.AREA_KEY: 0, flow.COUNT_KEY: 9350},
                                     {flow.AREA_KEY: 1295.4, flow.COUNT_KEY: 93.5}])
def test_final_size_without_area_or_count_fails(tmp_path, content):
    with pytest.raises(FlowError):
        final_size(write(tmp_path, "6_report.json", content))


# TIMING SESSIONS

def test_timing_session_in_ns():
    figures = timing_figures(SESSION, "slow")
    assert figures["setup_ns"] == pytest.approx(0.12345)
    assert figures["hold_ns"] == pytest.approx(0.031)
    assert figures["ref_clk_period_ns"] == 4.0
    assert figures["div_clk_period_ns"] == 1.6


@pytest.mark.parametrize("text", [
    SESSION.replace("timing hold_s = 3.1e-11\n", ""),
    SESSION.replace("3.1e-11", "nan"),
    SESSION.replace("3.1e-11", "1e+30"),
    SESSION.replace("1.6000000213622911e-9", "1.6e-9 s"),
    SESSION + "timing setup_s = 1e-10\n",
    "",
])
def test_garbled_timing_session_fails(text):
    with pytest.raises(FlowError):
        timing_figures(text, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_corners_in_either_order(order):
    measured = {"slow": corner(-0.254, 0.045), "fast": corner(0.707, 0.019)}
    summary = worst({name: measured[name] for name in order})
    assert summary["setup_slack_ns"] == -0.254
    assert summary["hold_slack_ns"] == 0.019
    assert summary["div_clk_period_ns"] == 1.6


def test_corners_that_read_different_periods_fail():
    with pytest.raises(FlowError, match="div_clk"):
        worst({"slow": corner(0.2, 0.04), "fast": corner(0.7, 0.02, div=0.0016)})


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


# BENCH

def test_failed_flow_still_prints_times(tmp_path, monkeypatch, capsys):
    def broken(work, cores):
        raise FlowError("the flow exited 2")

    monkeypatch.setattr(flow, "run_flow", broken)
    assert flow.main(["flow", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "flow_cpu_s = " in printed.out and "flow_wall_s = " in printed.out
    assert "setup_slack_ns" not in printed.out
    assert "the flow exited 2" in printed.err
