import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import tables  # noqa: E402
from model.blocks import switching_from  # noqa: E402
from pumice.decks import with_finish  # noqa: E402
from model.pump import PumpCurves  # noqa: E402
from model.tables import TableError, read_oscillator, read_pump, write_oscillator, write_pump  # noqa: E402

VTUNES = np.array(tables.VTUNE_STEPS)
VCTRLS = np.array(tables.VCTRL_STEPS)


def oscillator_file(folder):
    table = np.array([(2.0 + 0.3 * band) * (1 + 0.9 * (VTUNES - 0.3)) for band in range(8)])
    path = folder / "oscillator_tt.csv"
    write_oscillator(path, "tt", "abc1234", VTUNES, table)
    return path, table


def pump_file(folder):
    pumps = {trim: PumpCurves(VCTRLS, np.full(15, 1.11e-6 * (10 + trim)), np.full(15, 1.12e-6 * (10 + trim)))
             for trim in range(16)}
    path = folder / "pump_tt.csv"
    write_pump(path, "tt", "abc1234", VCTRLS, pumps)
    return path


def test_oscillator_table_round_trip(tmp_path):
    path, table = oscillator_file(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# python3 -m pumice.tables") and "abc1234" in lines[0]
    assert lines[1] == "vtune_v,band0_ghz,band1_ghz,band2_ghz,band3_ghz,band4_ghz,band5_ghz,band6_ghz,band7_ghz"
    oscillator = read_oscillator(path)
    assert oscillator.band(3).frequency(0.25) == pytest.approx(1e9 * table[3][3], rel=1e-6)
    assert oscillator.band(7).gain(0.30) == pytest.approx(1e9 * 4.1 * 0.9, rel=1e-3)


def test_pump_table_round_trip(tmp_path):
    pumps = read_pump(pump_file(tmp_path))
    up, down = pumps[8].currents(0.30)
    assert up == pytest.approx(19.98e-6, rel=1e-6)
    assert down == pytest.approx(20.16e-6, rel=1e-6)
    assert pumps[0].icp(0.3) < pumps[15].icp(0.3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_oscillator(tmp_path / "oscillator_ss.csv")


def edit(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_table_without_its_generator_line_fails(tmp_path):
    path, _ = oscillator_file(tmp_path)
    edit(path, 0, "# written by hand")
    with pytest.raises(TableError, match="generator"):
        read_oscillator(path)


def test_garbled_value_fails(tmp_path):
    path, _ = oscillator_file(tmp_path)
    edit(path, 5, "0.25,2.0,2.3,x,2.9,3.2,3.5,3.8,4.1")
    with pytest.raises(TableError, match="line 6"):
        read_oscillator(path)


def test_truncated_tables_fail(tmp_path):
    path, _ = oscillator_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(TableError, match="rows"):
        read_oscillator(path)
    pump = pump_file(tmp_path)
    lines = pump.read_text().splitlines()
    lines[4] = ",".join(lines[4].split(",")[:-2])
    pump.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="finite values"):
        read_pump(pump)


def test_band_that_does_not_rise_fails(tmp_path):
    path, _ = oscillator_file(tmp_path)
    edit(path, 6, "0.30,2.0,2.3,2.6,2.9,3.2,3.5,3.8,4.9")
    with pytest.raises(TableError, match="rise"):
        read_oscillator(path)


def test_wrong_header_fails(tmp_path):
    path = pump_file(tmp_path)
    edit(path, 1, tables.pump_header().replace("up3_ua,dn3_ua", "dn3_ua,up3_ua"))
    with pytest.raises(TableError, match="header"):
        read_pump(path)


def test_missing_switching_value_fails():
    pfd = {"reset_ps": 60.0, "up_delay_ps": 46.0, "updn_mismatch_ps": -0.1}
    pulse = {"up_delay_ps": 7.0, "up_rise_ps": 1.8, "dn_delay_ps": 3.3, "dn_rise_ps": 5.0}
    switching = switching_from(pfd, pulse)
    assert switching.reset == pytest.approx(60e-12)
    assert switching.up_ramp == pytest.approx(1.8e-12 / 0.8)
    with pytest.raises(ValueError, match="reset_ps"):
        switching_from({k: v for k, v in pfd.items() if k != "reset_ps"}, pulse)
    with pytest.raises(ValueError):
        switching_from({**pfd, "reset_ps": -5.0}, pulse)


def test_deck_gets_its_finish_line_once():
    text = ".control\ntran 1p 1n\n.endc\n.end\n"
    assert with_finish(text).count("echo pumice run finished") == 1
    assert with_finish(with_finish(text)) == with_finish(text)
    with pytest.raises(ValueError):
        with_finish("no control block")


def test_committed_tables_read():
    from pumice.ring_sidebands import read_table

    found = sorted(tables.FOLDER.glob("*.csv"))
    assert {path.name for path in found} >= {"oscillator_tt.csv", "pump_tt.csv", "oscillator_ff.csv", "pump_ff.csv",
                                             "ring_sidebands.csv"}
    readers = {"oscillator": read_oscillator, "pump": read_pump, "ring": read_table}
    for path in found:
        kind = path.name.split("_")[0]
        assert kind in readers, f"no reader for {path.name}"
        readers[kind](path)


def test_drawn_offsets_differ_by_seed_and_repeat():
    from pumice.blocks import drawn_offsets

    netlist = ".subckt cp a b\nNm1 a b 0 0 nmos_lvt l=21n nfin=2\nNm2 b a 0 0 pmos_lvt l=21n nfin=2\n.ends\n"
    first, again, other = drawn_offsets(1)(netlist), drawn_offsets(1)(netlist), drawn_offsets(2)(netlist)
    assert first == again and first != other
    values = [float(line.split("delvtrand=")[1]) for line in first.splitlines() if "delvtrand" in line]
    assert len(values) == 2 and values[0] != values[1] and all(abs(v) < 0.1 for v in values)
    with pytest.raises(ValueError):
        drawn_offsets(1)(".subckt r a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        drawn_offsets(0)
