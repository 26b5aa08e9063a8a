import pytest

from pumice.wireload import Row, merged_runs, place_figures, read_run, table

ROWS = [Row("range_low", "model.osc_fmin_ghz", "GHz", None, 2.0, ("tt", "ss"), False),
        Row("mmd_count_errors", "mmd_counts.count_errors", "", None, 0.0, ("tt",), False)]


def place(spec, bench, where, name, text):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_margin_signs():
    upper = Row("spur", "model.spur_dbc", "dBc", None, -35.0, ("tt",), False)
    lower = Row("bw", "model.bw_min_mhz", "MHz", 3.5, None, ("tt",), False)
    assert upper.margin(-40.0) == pytest.approx(5.0)
    assert upper.margin(-30.0) == pytest.approx(-5.0)
    assert lower.margin(4.0) == pytest.approx(0.5)
    assert lower.margin(3.0) == pytest.approx(-0.5)
    both = Row("x", "b.x", "", 1.0, 3.0, ("tt",), False)
    assert both.margin(2.5) == pytest.approx(0.5)
    assert both.margin(1.2) == pytest.approx(0.2)


def test_run_figures_by_place(tmp_path):
    spec = tmp_path / "spec"
    place(spec, "model", "tt", "command.log", "osc_fmin_ghz = 1.8\nosc_fmin_ghz = 1.762\nmodel_cpu_s = 3\n")
    place(spec, "model", "tt_wireload_2.0", "command.log", "osc_fmin_ghz = 1.755\n")
    place(spec, "mmd_counts", "tt", "post.log", "count_errors = 0\n")
    (spec / "mmd_counts" / "tt" / "run.log").write_text("Total analysis time (seconds) = 600\n")
    assert read_run(spec, ROWS) == {("range_low", "tt"): 1.762, ("mmd_count_errors", "tt"): 0.0}
    assert read_run(spec, ROWS, "_wireload_2.0") == {("range_low", "tt"): 1.755}


def test_voided_runs_give_no_figure(tmp_path):
    spec = tmp_path / "spec"
    place(spec, "model", "tt", "command.log", "osc_fmin_ghz = 1.76\nbench model failed at tt: pfd: ngspice failed\n")
    place(spec, "model", "ss", "command.log", "osc_fmin_ghz = 1.5\nTraceback (most recent call last):\n")
    place(spec, "mmd_counts", "tt", "run.log", "count_errors = 0\nError: no such vector v(x)\n")
    assert read_run(spec, ROWS) == {}
    printed = place(tmp_path / "other", "model", "tt", "command.log",
                    "osc_fmin_ghz = 1.76\nrandom jitter: no figure, noise_gain: ngspice failed (Timestep too small)\n")
    assert place_figures(printed) is None
    assert place_figures(spec / "model" / "tt") is None


def test_run_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_run(tmp_path / "none", ROWS)
    spec = tmp_path / "spec"
    place(spec, "model", "tt", "command.log", "osc_fmin_ghz = 1.76\n")
    with pytest.raises(ValueError):
        read_run(spec, ROWS, "_wireload_2.0")
    (spec / "model" / "ss").mkdir()
    with pytest.raises(FileNotFoundError):
        read_run(spec, ROWS)


def test_table_moves_and_states():
    rows = [Row("spur", "model.spur_dbc", "dBc", None, -35.0, ("tt", "ss"), False),
            Row("flow_violations", "flow.violations", "", None, 0.0, ("tt",), False)]
    lines = table(rows, {"model": {}}, {("spur", "tt"): -40.0, ("spur", "ss"): -36.0},
                  {("spur", "tt"): -38.0}, {("spur", "tt"): "B"})
    assert lines[2] == "| spur | tt | ≤ −35 dBc | −40 | −38 | 5 | 3 | −2 | met | B |"
    assert lines[3].endswith("| no figure | |") and "| −36 | no figure | 1 |" in lines[3]
    assert lines[4].endswith("| no bench yet | |")
    missed = table(rows[:1], {"model": {}}, {("spur", "tt"): -40.0}, {("spur", "tt"): -30.0})
    assert missed[2].endswith("| −5 | −10 | missed | |")


def test_later_run_stands_over_earlier(tmp_path):
    first, second = tmp_path / "wireload", tmp_path / "wireload_ss"
    place(first / "spec", "model", "tt_wireload_2.0", "command.log", "osc_fmin_ghz = 1.0\n")
    place(first / "spec", "model", "ss_wireload_2.0", "command.log", "osc_fmin_ghz = 2.0\n")
    place(second / "spec", "model", "ss_wireload_2.0", "command.log", "osc_fmin_ghz = 3.0\n")
    (tmp_path / "wireload.stamp").write_text("abc1234\n2026-12-23\n")
    (tmp_path / "wireload_ss.stamp").write_text("def5678\n2026-12-23\n")
    doubled, keys, described = merged_runs([first, second], ROWS[:1])
    assert doubled == {("range_low", "tt"): 1.0, ("range_low", "ss"): 3.0}
    assert keys == {("range_low", "tt"): "A", ("range_low", "ss"): "B"}
    assert described[1] == "B, the run of `make wireload` at def5678 on 2026-12-23 (ss)"
    (tmp_path / "wireload_ss.stamp").unlink()
    with pytest.raises(FileNotFoundError):
        merged_runs([first, second], ROWS[:1])
