"""The ring's sideband table tied to the netlist and deck it was measured on (design review J1).

The cases' netlists and garbled tables are in tests/cases/ring_sidebands: cells.spice (a vco with a child
cell and two cells the deck does not use), cells_more_cells.spice (the same vco and child among other cells,
in another order, with other paths and spacing and a later definition of vco that ngspice ignores),
cells_rebuilt.spice (one device of the vco's child changed), and tables with a truncated row, a level that is
not a number, and no digest line.
"""
import re
import shutil
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import model_bench, oscillator, ring_sidebands  # noqa: E402
from pumice.measure import Sidebands  # noqa: E402
from pumice.ring_sidebands import (CHANNELS, TONES, Channel, InputError, TableError, check_inputs,  # noqa: E402
                                   input_digest, read_table, table_text)
from tests.model_cases import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ring_sidebands"
NETLIST = (CASES / "cells.spice").read_text()
INDICES = {(1, 0.50): 0.004, (1, 0.45): 0.11, (2, 0.50): 0.033, (2, 0.45): 0.031}
FIGURE = re.compile(r"^(\w+) = ")


def case(name):
    return (CASES / name).read_text()


def rows(corner="tt", worst=13):
    return [Channel(corner, n, band=(n - 8) // 2, vtune_v=0.25 + 0.01 * (n - 8),
                    index={tone: (1.0 if n == worst else 0.5) * INDICES[tone] for tone in TONES})
            for n in CHANNELS]


def written(path, netlist=NETLIST, deck=None):
    path.write_text(table_text(rows(), "abc1234", "2026-12-24", input_digest(netlist, deck)))
    return path


def found_at(scale=None):
    """Sideband runs' results at the worst channel's table levels, each index times scale[tone] if given."""
    scale = scale or {}
    index = {tone: INDICES[tone] * scale.get(tone, 1.0) for tone in TONES}
    return {duty: Sidebands((index[1, duty], index[2, duty]), 3.3e9) for duty in oscillator.DUTIES}


@pytest.fixture(autouse=True)
def quick_vtune_tones(monkeypatch):
    """The spur section's vtune tones at every channel, which it prints before it reads the table, stubbed."""
    monkeypatch.setattr(model_bench.figures, "worst_spur_ratio", lambda found: (16, {n: -100.0 for n in CHANNELS}))
    monkeypatch.setattr(model_bench, "MISMATCH_SEEDS", range(1, 3))


def printed_figures(text):
    return [FIGURE.match(line).group(1) for line in text.splitlines() if FIGURE.match(line)]


# THE DIGEST

def test_digest_takes_the_deck_subcircuits_and_their_children():
    inputs = input_digest(NETLIST)
    assert inputs.cells == ("vco", "vco_stage")
    assert re.fullmatch(r"[0-9a-f]{64}", inputs.digest)


def test_other_cells_paths_order_and_spacing_leave_the_digest():
    assert input_digest(case("cells_more_cells.spice")) == input_digest(NETLIST)


def test_signoff_s_named_ends_leave_the_digest():
    named = re.sub(r"^(\.subckt (\S+).*?^)\.ends$", r"\1.ends \2", NETLIST, flags=re.MULTILINE | re.DOTALL)
    assert ".ends vco" in named
    assert input_digest(named) == input_digest(NETLIST)
    with pytest.raises(InputError, match="closes with"):
        input_digest(named.replace(".ends vco_stage", ".ends vco_other", 1))


def test_a_changed_child_changes_the_digest():
    assert input_digest(case("cells_rebuilt.spice")).digest != input_digest(NETLIST).digest


def test_a_netlist_without_the_oscillator_gives_no_digest():
    with pytest.raises(InputError, match="no subcircuit vco, which the sideband deck instantiates"):
        input_digest(case("cells.spice").replace(".subckt vco ", ".subckt vco_old "))
    with pytest.raises(InputError, match="no subcircuit vco_stage, which subcircuit vco instantiates"):
        input_digest(NETLIST.replace(".subckt vco_stage", ".subckt vco_cell"))


def test_each_run_s_band_vtune_and_duty_leave_the_digest():
    decks = [oscillator.sideband_deck(band, vtune, duty) for band, vtune, duty in
             ((0, 0.3, 0.5), (5, 0.2999, 0.5), (3, 0.2825, 0.45))]
    assert len({input_digest(NETLIST, deck) for deck in decks}) == 1
    assert input_digest(NETLIST, decks[0]) == input_digest(NETLIST)


@pytest.mark.parametrize("old, new", [
    (".param tstop=77n", ".param tstop=93n"),                   # more fitted periods
    ("Cwa ph0 0 {1f*wireload}", "Cwa ph0 0 {2f*wireload}"),     # another load
    ("Vreg vreg 0 0.5", "Vreg vreg 0 0.45"),
])
def test_a_changed_deck_changes_the_digest(old, new):
    deck = oscillator.sideband_deck(5, 0.3, 0.5)
    assert old in deck
    assert input_digest(NETLIST, deck.replace(old, new)).digest != input_digest(NETLIST, deck).digest


def test_comments_and_the_title_leave_the_digest():
    deck = oscillator.sideband_deck(5, 0.3, 0.5)
    edited = "another title\n" + "\n".join(deck.splitlines()[1:]).replace("* SUPPLIES AND BIAS", "* supplies")
    assert input_digest(NETLIST, edited) == input_digest(NETLIST, deck)


def test_the_committed_table_carries_this_checkout_s_digest():
    """The committed table was measured on this checkout's oscillator and deck; an oscillator rebuilt without
    its table regenerated fails here as well as in the model bench."""
    table = read_table()
    assert table.digest and table.cells == ("vco", "vtoi_buffer")
    if not all((ring_sidebands.ROOT / "build" / "netlist" / f"{block}.spice").exists()
               for block in oscillator.BLOCKS):
        pytest.skip("no netlists: run make netlists")
    check_inputs(table, ring_sidebands.netlists())


# A STALE DIGEST

def test_stale_digest_is_refused(tmp_path):
    table = read_table(written(tmp_path / "table.csv"))
    check_inputs(table, case("cells_more_cells.spice"))
    with pytest.raises(TableError, match="measured on another netlist or deck.*stale; run make ring-sidebands"):
        check_inputs(table, case("cells_rebuilt.spice"))


def test_stale_digest_gives_no_spur_figure_and_no_runs(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ring_sidebands, "TABLE", written(tmp_path / "table.csv"))
    runs = []
    monkeypatch.setattr(oscillator, "sideband_runs", lambda *arguments, **options: runs.append(1))
    runner = types.SimpleNamespace(inputs={"cells.spice": case("cells_rebuilt.spice")})
    with pytest.raises(ValueError, match="no spur channel, .* was measured on another netlist or deck"):
        model_bench.spur(runner, blocks())
    assert not runs and not printed_figures(capsys.readouterr().out)


def test_a_changed_deck_is_refused(tmp_path):
    deck = oscillator.sideband_deck(5, 0.3, 0.5)
    table = read_table(written(tmp_path / "table.csv", deck=deck.replace("Vreg vreg 0 0.5", "Vreg vreg 0 0.45")))
    with pytest.raises(TableError, match="measured on another netlist or deck"):
        check_inputs(table, NETLIST)


def test_a_run_without_the_oscillator_s_netlist_is_refused(tmp_path):
    table = read_table(written(tmp_path / "table.csv"))
    with pytest.raises(TableError, match="give no input digest .*no subcircuit vco"):
        check_inputs(table, "* The cells of bench model\n.include \"/elsewhere/vco.pex.spice\"\n")


# A GARBLED TABLE

@pytest.mark.parametrize("name, message", [
    ("table_truncated_row.csv", r"line 8: 7 fields, expected 13"),
    ("table_not_a_number.csv", r"line 8: fref_dbc_d45 '-27\.O4' is not a number"),
    ("table_no_digest.csv", r"the second line must be the input digest"),
])
def test_garbled_table_is_refused(name, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / name)


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("sha256:", "sha1:"),
    lambda line: re.sub(r"[0-9a-f]{64}", "0" * 63, line),
    lambda line: line.split(" of subcircuits")[0],
])
def test_garbled_digest_line_is_refused(tmp_path, edit):
    path = written(tmp_path / "table.csv")
    lines = path.read_text().splitlines()
    lines[1] = edit(lines[1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="line 2: the input digest line is garbled"):
        read_table(path)


def test_a_file_cut_short_is_refused(tmp_path):
    text = written(tmp_path / "table.csv").read_text()
    cut = tmp_path / "cut.csv"
    cut.write_text(text[:text.index("tt,11,")] + "tt,11,2,0.28")
    with pytest.raises(TableError, match="line 7: 4 fields, expected 13"):
        read_table(cut)
    cut.write_text(text[:text.index("tt,11,")])
    with pytest.raises(TableError, match="no row for N = 11, 12, 13, 14, 15, 16 at tt"):
        ring_sidebands.worst_channel(read_table(cut), "tt")


@pytest.mark.parametrize("name", ["table_truncated_row.csv", "table_not_a_number.csv", "table_no_digest.csv"])
def test_garbled_table_gives_no_spur_figure(monkeypatch, capsys, name):
    monkeypatch.setattr(ring_sidebands, "TABLE", CASES / name)
    monkeypatch.setattr(oscillator, "sideband_runs", lambda *arguments, **options: pytest.fail("a run"))
    with pytest.raises(ValueError, match="no spur channel"):
        model_bench.spur(types.SimpleNamespace(inputs={"cells.spice": NETLIST}), blocks())
    assert not printed_figures(capsys.readouterr().out)


# THE RUN'S OWN LEVELS AGAINST THE TABLE'S

def spur_with(monkeypatch, tmp_path, found):
    monkeypatch.setattr(ring_sidebands, "TABLE", written(tmp_path / "table.csv"))
    monkeypatch.setattr(oscillator, "sideband_runs", lambda runner, band, vtune: found)

    def measure_seeds(runner, found_blocks, trim, seeds):
        found_blocks.seeded = {seed: found_blocks.pumps[trim] for seed in seeds}
        found_blocks.seed_trim = trim
        return []

    monkeypatch.setattr(model_bench.block_benches, "measure_seeds", measure_seeds)
    monkeypatch.setattr(model_bench, "mismatch_figures", lambda seeded: 0.0)
    model_bench.spur(types.SimpleNamespace(inputs={"cells.spice": case("cells_more_cells.spice")}), blocks())


@pytest.mark.parametrize("tone, db, highest", [
    ((1, 0.45), 1.2, (1, 0.45)),       # the table's highest tone, louder
    ((1, 0.45), -1.5, (1, 0.45)),      # quieter
    ((2, 0.50), 12.0, (2, 0.50)),      # another tone 1.3 dB above the table's highest
])
def test_level_off_the_table_gives_no_spur_figure(monkeypatch, tmp_path, capsys, tone, db, highest):
    found = found_at({tone: 10 ** (db / 20)})
    with pytest.raises(ValueError, match=r"off the ring's sideband table by more than 1 dB \(highest level .* at " +
                       re.escape(ring_sidebands.tone_name(*highest)) + r", table -25\.19 dBc at fref, 45% duty\)"):
        spur_with(monkeypatch, tmp_path, found)
    output = capsys.readouterr().out
    assert not [name for name in printed_figures(output) if name.startswith("spur")]
    assert f"tt N = 13 {ring_sidebands.tone_name(*tone)}: " in output and f"{db:+.2f} dB" in output


def test_a_tone_missing_from_the_run_gives_no_spur_figure(monkeypatch, tmp_path, capsys):
    found = found_at()
    del found[0.45]
    with pytest.raises(ValueError, match="fref, 45% duty: no level in this run"):
        spur_with(monkeypatch, tmp_path, found)


@pytest.mark.parametrize("db", [
    {(1, 0.50): 0.5, (1, 0.45): 0.95, (2, 0.50): 0.5, (2, 0.45): 0.0},
    {(1, 0.50): 0.0, (1, 0.45): -0.95, (2, 0.50): 0.0, (2, 0.45): 0.0},
    # a tone 28 dB under the highest moves 2 dB at wireload 2 and gates nothing
    {(1, 0.50): 6.0, (1, 0.45): 0.0, (2, 0.50): -3.0, (2, 0.45): 0.0},
])
def test_highest_level_within_a_db_gives_the_spur_figure(monkeypatch, tmp_path, capsys, db):
    spur_with(monkeypatch, tmp_path, found_at({tone: 10 ** (value / 20) for tone, value in db.items()}))
    output = capsys.readouterr().out
    assert "ring sideband table's input digest sha256:" in output and " is this run's (subcircuits vco, vco_stage" in output
    assert "(table: band 2, vtune 0.3000 V)" in output
    assert f"tt N = 13 highest level: {-25.19 + db[1, 0.45]:.2f} dBc (fref, 45% duty), table -25.19 dBc" in output
    names = printed_figures(output)
    for name in ("spur_dbc", "spur_ring_dbc", "spur_ratio", "spur_band", "spur_vtune_v"):
        assert name in names
    assert "spur_ratio = 13" in output


# THE STAMP

def stamped_copy(monkeypatch, tmp_path, then):
    path = tmp_path / "table.csv"
    shutil.copyfile(CASES / "table_no_digest.csv", path)
    monkeypatch.setattr(ring_sidebands, "netlists", lambda: NETLIST)
    monkeypatch.setattr(ring_sidebands, "inputs_at", lambda commit, work: input_digest(then))
    return path


def test_stamp_writes_the_digest_and_leaves_the_rows(monkeypatch, tmp_path):
    path = stamped_copy(monkeypatch, tmp_path, case("cells_more_cells.spice"))
    before = path.read_text().splitlines()
    ring_sidebands.stamp(path)
    after = path.read_text().splitlines()
    assert after[0].startswith(before[0].split("; edit")[0] + "; input digest stamped on ")
    assert "--stamp from abc1234's own cells and deck" in after[0]
    assert after[2:] == before[1:]
    table = read_table(path)
    assert table.digest == input_digest(NETLIST).digest
    check_inputs(table, NETLIST)


def test_stamp_refuses_inputs_that_differ(monkeypatch, tmp_path):
    path = stamped_copy(monkeypatch, tmp_path, case("cells_rebuilt.spice"))
    before = path.read_text()
    with pytest.raises(InputError, match="differs from that of commit abc1234.*not stamped"):
        ring_sidebands.stamp(path)
    assert path.read_text() == before
