import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import plant  # noqa: E402

VTUNES = [0.10 + 0.05 * k for k in range(9)]
HEADER = "vtune_v," + ",".join(f"band{band}_ghz" for band in range(8))


def linear_table():
    # band b runs at (1 + b) GHz + 2 GHz/V (v - 0.3)
    return plant.OscillatorTable(VTUNES, [[1e9 * (1 + band + 2 * (v - 0.3)) for v in VTUNES] for band in range(8)])


def write_table(path, rows, header=HEADER):
    path.write_text("# written by the test\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def table_rows():
    return [f"{v:.2f}," + ",".join(f"{1 + band + 2 * (v - 0.3):.4f}" for band in range(8)) for v in VTUNES]


def test_interpolation_known_answer():
    table = linear_table()
    assert table.frequency(3, 0.275) == pytest.approx(3.95e9)
    assert table.frequency(0, 0.30) == pytest.approx(1.0e9)
    assert table.vtune_for(3, 3.95e9) == pytest.approx(0.275)
    # held at the table's ends, never extrapolated
    assert table.frequency(0, 0.0) == pytest.approx(table.frequency(0, 0.10))
    assert table.vtune_for(0, 10e9) == pytest.approx(0.50)


def test_forced_taps_and_division_length():
    loop = plant.Loop(linear_table())
    length = loop.division(band=2, force=3, modulus=16, ratio=12.0)
    assert loop.vtune == 0.40
    assert length == pytest.approx(16 / 3.2e9)
    loop.division(band=2, force=1, modulus=16, ratio=12.0)
    assert loop.vtune == 0.20


def test_closed_loop_settles_with_its_time_constant():
    loop = plant.Loop(linear_table(), vtune=0.30)
    goal = linear_table().vtune_for(2, 12.5 * plant.FREF)
    elapsed = 0.0
    while elapsed < plant.LOOP_TAU:
        elapsed += loop.division(band=2, force=0, modulus=12, ratio=12.5)
    remaining = (loop.vtune - goal) / (0.30 - goal)
    assert remaining == pytest.approx(math.exp(-elapsed / plant.LOOP_TAU), rel=0.02)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_frequency_error_sign(error):
    loop = plant.Loop(linear_table(), error=error)
    for _ in range(3000):
        loop.division(band=2, force=0, modulus=12, ratio=12.0)
    frequency = linear_table().frequency(2, loop.vtune)
    assert frequency / (12.0 * plant.FREF) - 1 == pytest.approx(error, rel=1e-3)


def test_read_good_table(tmp_path):
    table = plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", table_rows()))
    assert table.frequency(3, 0.275) == pytest.approx(3.95e9)


def test_missing_table(tmp_path):
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(tmp_path / "vco_ss.csv")


def test_truncated_row(tmp_path):
    rows = table_rows()
    rows[4] = rows[4].rsplit(",", 2)[0]
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", rows))


def test_garbled_number(tmp_path):
    rows = table_rows()
    rows[2] = rows[2].replace("2.", "2.x", 1)
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", rows))


def test_wrong_header(tmp_path):
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", table_rows(), HEADER.replace("band7", "band8")))


def test_falling_column(tmp_path):
    rows = table_rows()
    rows[3], rows[5] = rows[5].replace("0.35", "0.25", 1), rows[3].replace("0.25", "0.35", 1)
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", rows))


def test_header_only(tmp_path):
    with pytest.raises(plant.TableError):
        plant.OscillatorTable.read(write_table(tmp_path / "vco.csv", []))
