import pytest

from pumice.wireload import Row, merged_runs, read_values, table

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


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


def test_values_split_by_place(tmp_path):
    path = write(tmp_path, "a,tt,1.5,GHz,schematic\na,tt wireload=2.0,1.25,GHz,schematic\nb,ss,-3,dB,schematic\n")
    assert read_values(path) == {("a", "tt"): 1.5, ("b", "ss"): -3.0}
    assert read_values(path, "wireload=2.0") == {("a", "tt"): 1.25}


def test_values_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "a,tt,fast,GHz,schematic\n"))
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "a,tt,1.0,GHz,schematic\n"), "wireload=2.0")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\na;1\n")
    with pytest.raises(ValueError):
        read_values(garbled)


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
    for folder, text, commit in ((first, "a,tt wireload=2.0,1.0,GHz,schematic\na,ss wireload=2.0,2.0,GHz,schematic\n",
                                  "abc1234"),
                                 (second, "a,ss wireload=2.0,3.0,GHz,schematic\n", "def5678")):
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(HEADER + text)
        (tmp_path / f"{folder.name}.stamp").write_text(f"{commit}\n2026-12-23\n")
    doubled, keys, described = merged_runs([first, second])
    assert doubled == {("a", "tt"): 1.0, ("a", "ss"): 3.0}
    assert keys == {("a", "tt"): "A", ("a", "ss"): "B"}
    assert described[1] == "B, the run of `make wireload` at def5678 on 2026-12-23 (ss)"
    (tmp_path / "wireload_ss.stamp").unlink()
    with pytest.raises(FileNotFoundError):
        merged_runs([first, second])
