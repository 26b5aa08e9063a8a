import pytest

from pumice.rows_table import margin, pending_rows, read_values, table

ROWS = [
    {"name": "range_low", "max": 2.0, "unit": "GHz"},
    {"name": "phase_margin", "min": 50.0, "unit": "deg"},
    {"name": "power", "max": 32.0, "unit": "mW", "corners": ["tt"]},
    {"name": "jitter_stretch", "max": 10.0, "stretch": True},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_margin_sign_follows_the_limit_side():
    assert margin({"name": "a", "max": 2.0}, 1.5) == pytest.approx(0.5)
    assert margin({"name": "a", "min": 50.0}, 60.0) == pytest.approx(10.0)
    assert margin({"name": "a", "min": 50.0}, 40.0) == pytest.approx(-10.0)
    assert margin({"name": "a", "min": 1.6, "max": 1.6}, 3.2) == pytest.approx(-1.6)


def test_margin_without_a_limit_fails():
    with pytest.raises(ValueError):
        margin({"name": "a"}, 1.0)


@pytest.mark.parametrize("order", [("60", "55"), ("55", "60")])
def test_least_margin_whatever_the_order(tmp_path, order):
    values = read_values(write_values(tmp_path / "v.csv", [
        "range_low,tt,1.76,GHz,schematic", "range_low,ss,1.55,GHz,schematic", "range_low,ff,1.50,GHz,schematic",
        f"phase_margin,tt,{order[0]},deg,schematic", f"phase_margin,ss,{order[1]},deg,schematic",
        "phase_margin,ff,58,deg,schematic", "power,tt,0.88,mW,schematic"]))
    lines = table(ROWS, values, set()).splitlines()
    assert lines[2] == "| range_low | ≤ 2 GHz | 1.76 | 1.55 | 1.5 | 0.24 | met |"
    assert lines[3] == "| phase_margin | ≥ 50 deg | " + " | ".join(order) + " | 58 | 5 | met |"
    assert lines[4] == "| power | ≤ 32 mW | 0.88 | not judged | not judged | 31.12 | met |"
    assert lines[5].endswith("| stretch, gates nothing |")


def test_missed_and_missing_corners(tmp_path):
    values = read_values(write_values(tmp_path / "v.csv", [
        "range_low,tt,2.5,GHz,schematic", "range_low,ss,1.5,GHz,schematic", "phase_margin,tt,60,deg,schematic"]))
    lines = table(ROWS, values, {"phase_margin"}).splitlines()
    assert lines[2] == "| range_low | ≤ 2 GHz | 2.5 | 1.5 | no figure | −0.5 | missed |"
    assert lines[3].endswith("| 60 | no figure | no figure | 10 | missed, pending |")
    assert lines[4].endswith("| not measured |")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        read_values(write_values(tmp_path / "v.csv", ["range_low,tt,fast,GHz,schematic"]))
    with pytest.raises(ValueError):
        read_values(write_values(tmp_path / "n.csv", ["range_low,tt,nan,GHz,schematic"]))
    bad = tmp_path / "h.csv"
    bad.write_text("name,corner\nrange_low,tt\n")
    with pytest.raises(ValueError):
        read_values(bad)
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "absent.csv")


def test_pending_rows_reads_spec_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("pumice-tile:spec:jitter   missed\nvco_span   not met\npumice-tile:spec:spur  missed\n")
    assert pending_rows(path) == {"jitter", "spur"}


def test_pending_table_keeps_every_row_and_fails_on_a_bare_key(tmp_path):
    from pumice.rows_table import pending_table
    path = tmp_path / "pending"
    path.write_text("pumice-tile:spec:jitter   missed at ss, best 17.37 ps\n\narea   not built | yet\n")
    assert pending_table(path).splitlines()[2:] == [
        "| pumice-tile:spec:jitter | missed at ss, best 17.37 ps |", "| area | not built / yet |"]
    path.write_text("area\n")
    with pytest.raises(ValueError):
        pending_table(path)
