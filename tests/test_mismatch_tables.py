import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from pumice import mismatch  # noqa: E402
from pumice.mismatch_tables import (MINUS, DividerCount, PfdFigures, Run,  # noqa: E402
                                    between_rails, check_counts, divider_count, divider_deck, findings, flatten,
                                    loading_levels, number, pfd_figures, spread, tables)
from pumice.spice import SimulationError  # noqa: E402
from test_mmd_counts import TCK, VDD, WORDS, divider_table, right_counts  # noqa: E402

# FLATTENING

CELLS = """** sch_path: top.sch
.subckt top a b vdd vss
X1 a mid vdd vss inv
X2 mid b vdd vss inv
Cw mid vss {0.15f*wireload} m=1
.ends

.subckt inv in out vdd vss
*.PININFO in:I out:O
NP1 out in vdd vdd pmos_lvt l=21n
+ nfin=2
NN1 out in vss 0 nmos_lvt l=21n nfin=1
Cl out vss 1f
.ends
"""


def test_flatten_gives_each_instance_its_devices():
    flat = flatten(CELLS, "top")
    assert flat.splitlines() == [
        ".subckt top a b vdd vss",
        "NP1_x1 mid a vdd vdd pmos_lvt l=21n nfin=2",
        "NN1_x1 mid a vss 0 nmos_lvt l=21n nfin=1",
        "Cl_x1 mid vss 1f",
        "NP1_x2 b mid vdd vdd pmos_lvt l=21n nfin=2",
        "NN1_x2 b mid vss 0 nmos_lvt l=21n nfin=1",
        "Cl_x2 b vss 1f",
        "Cw mid vss {0.15f*wireload} m=1",
        ".ends",
    ]


def test_flattened_instances_draw_different_offsets():
    def offsets(text):
        return [line.split("delvtrand=")[1] for line in mismatch.with_mismatch(text, 3).splitlines()
                if "delvtrand=" in line]

    assert len(offsets(CELLS)) == 2                    # one per line of the cell, shared by both instances
    drawn = offsets(flatten(CELLS, "top"))
    assert len(drawn) == 4 and len(set(drawn)) == 4


def test_flatten_prefixes_inner_nodes_by_path():
    text = CELLS.replace("NP1 out in vdd vdd", "NP1 out x vdd vdd").replace("Cl out vss 1f", "Cl x vss 1f")
    flat = flatten(text, "top")
    assert "NP1_x1 mid x1_x vdd vdd" in flat and "Cl_x2 x2_x vss 1f" in flat


@pytest.mark.parametrize("broken", [
    CELLS.replace("X2 mid b vdd vss inv", "X2 mid b vdd vss buf"),
    CELLS.replace("X2 mid b vdd vss inv", "X2 mid b vss inv"),
    CELLS.replace("Cl out vss 1f", "Lp out vss 1n"),
    CELLS.replace("X1 a mid vdd vss inv", "X1 a mid vdd vss inv w=2"),
    CELLS.rsplit(".ends", 1)[0],
    CELLS.replace("Cl out vss 1f", "Cl x vss 1f").replace("Cw mid vss", "Cw x1_x vss"),     # inner node clash
])
def test_flatten_refuses_what_it_cannot_carry(broken):
    with pytest.raises(ValueError):
        flatten(broken, "top")


def test_flatten_refuses_a_missing_top():
    with pytest.raises(ValueError):
        flatten(CELLS, "mmd")


def test_divider_deck_stops_early_with_its_inputs():
    text = divider_deck(229)
    lines = text.splitlines()
    assert lines[0].startswith("* mmd division count")
    assert lines[1:3] == [".include corner.spice", ".include cells.spice"]
    assert ".param tstop={229*tck}" in lines
    assert "echo pumice run finished" in lines
    assert text.count("tran ") == 1


# PFD FIGURES

def test_pfd_figures_take_the_blocks_table_values():
    figures = pfd_figures({"updn_mismatch_ps": -0.08, "reset_ps": 59.7, "up_delay_ps": 47.6})
    assert figures.updn_ps == -0.08 and figures.reset_ps == 59.7


@pytest.mark.parametrize("values", [
    {"reset_ps": 59.7},
    {"updn_mismatch_ps": 0.5},
    {"updn_mismatch_ps": math.nan, "reset_ps": 59.7},
    {"updn_mismatch_ps": 0.5, "reset_ps": -3.0},
    {},
])
def test_pfd_figures_refuse_a_missing_or_broken_value(values):
    with pytest.raises(SimulationError):
        pfd_figures(values)


# DIVIDER COUNTS

CHECK_OUTPUT = """    9.295 ns  modulus 10  count 10  ok
   16.045 ns  modulus  7  count  7  ok
   19.795 ns  modulus  8  count  9  WRONG
   22.045 ns  modulus  7  count  7  ok
word changes checked: 10->7, 7->8, 8->7
cycles_checked = 4
moduli_covered = 3
boundary_crossings = 2
count_errors = 1
required word changes not checked: 15->16, 16->15, 4->31, 31->4
changes_missing = 4
"""


def test_divider_count_reads_cycles_errors_and_changes():
    count = divider_count(CHECK_OUTPUT, 1)
    assert count.checked == 4 and count.errors == 1
    assert count.changes == ((10, 7), (7, 8), (8, 7))
    assert count.wrong == [(19.795, 8, 9, None)]


def test_divider_count_takes_an_early_stop_without_errors():
    text = CHECK_OUTPUT.replace("count  9  WRONG", "count  8  ok").replace("count_errors = 1", "count_errors = 0")
    count = divider_count(text, 1)
    assert count.errors == 0 and count.checked == 4


@pytest.mark.parametrize("text, status", [
    (CHECK_OUTPUT, 0),                                                       # status against a miscount
    (CHECK_OUTPUT, 2),
    ("\n".join(CHECK_OUTPUT.splitlines()[:6]), 1),                            # truncated summary
    (CHECK_OUTPUT.replace("cycles_checked = 4", "cycles_checked = 5"), 1),
    (CHECK_OUTPUT.replace("count_errors = 1", "count_errors = 0"), 1),
    (CHECK_OUTPUT.replace("7->8", "7-8"), 1),
    (CHECK_OUTPUT.replace("count  9  WRONG", "count  9  ok").replace("count_errors = 1", "count_errors = 0"), 1),
    (CHECK_OUTPUT.replace("word changes checked: 10->7, 7->8, 8->7\n", ""), 1),
    ("mmd_counts.txt: mmd_counts.txt was not written\n", 1),
    ("", 1),
])
def test_divider_count_refuses_garbled_or_inconsistent_output(text, status):
    with pytest.raises(SimulationError):
        divider_count(text, status)


def test_check_script_output_reads_back(tmp_path):
    np.savetxt(tmp_path / "mmd_counts.txt", divider_table(WORDS, right_counts(WORDS)))
    text, status, cpu = check_counts(tmp_path)
    count = divider_count(text, status)
    assert count.errors == 0 and count.checked == len(WORDS) - 1
    assert (7, 8) in count.changes and (31, 4) in count.changes
    assert cpu > 0


def test_check_script_miscount_reads_back(tmp_path):
    counts = right_counts(WORDS)
    counts[counts.index(16)] = 17
    np.savetxt(tmp_path / "mmd_counts.txt", divider_table(WORDS, counts))
    count = divider_count(*check_counts(tmp_path)[:2])
    assert count.errors == 1 and count.wrong[0][1:3] == (16, 17)


def test_check_script_on_a_missing_or_cut_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        divider_count(*check_counts(tmp_path)[:2])
    table = divider_table(WORDS, right_counts(WORDS))
    lines = [" ".join(f"{value:.6e}" for value in row) for row in table]
    (tmp_path / "mmd_counts.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n" + lines[-1][:30] + "\n")
    with pytest.raises(SimulationError):
        divider_count(*check_counts(tmp_path)[:2])


# WORD LEVELS AT THE LOADING EDGE

def division_starts(table):
    div = table[:, 3]
    rising = np.flatnonzero((div[:-1] < VDD / 2) & (div[1:] >= VDD / 2))
    return table[rising + 1, 0]


def test_loading_levels_read_the_word_of_the_division():
    table = divider_table(WORDS, right_counts(WORDS))
    starts = division_starts(table)
    # the division from div_clk edge k + 1 is counted on the word loaded at modout edge k, as in the check script
    for k in (2, 3, 8, 15, 16):
        levels = loading_levels(table, starts[k + 1] * 1e9)
        word = sum(int(level > VDD / 2) << bit for bit, level in enumerate(levels))
        assert word == WORDS[k]
        assert between_rails(levels, VDD) == []


def test_loading_levels_show_a_half_switched_word():
    table = divider_table(WORDS, right_counts(WORDS))
    starts = division_starts(table)
    edge = starts[5] - TCK                       # modout edge 5, which loads the division from edge 6
    held = (table[:, 0] > edge - TCK / 2) & (table[:, 0] < edge + TCK / 2)
    table[held, 7] = 0.415
    table[held, 13] = 0.319
    levels = loading_levels(table, starts[6] * 1e9)
    assert levels[0] == pytest.approx(0.415) and levels[3] == pytest.approx(0.319)
    assert between_rails(levels, VDD) == [0, 3]


def test_between_rails_keeps_levels_near_either_rail():
    assert between_rails((0.0, 0.13, 0.15, 0.55, 0.57, 0.7), 0.7) == [2, 3]


@pytest.mark.parametrize("start_ns", [0.5, 1e-3])
def test_loading_levels_refuse_a_division_without_two_edges_before(start_ns):
    with pytest.raises(SimulationError):
        loading_levels(divider_table(WORDS, right_counts(WORDS)), start_ns)


def test_loading_levels_refuse_a_table_of_the_wrong_shape():
    with pytest.raises(SimulationError):
        loading_levels(divider_table(WORDS, right_counts(WORDS))[:, :14], 20.0)


# STATISTICS

def test_spread_known_answer():
    stats = spread({1: 1.0, 2: -3.0, 3: 2.0}, key=abs)
    assert stats.mean == pytest.approx(0.0)
    assert stats.std == pytest.approx(math.sqrt(7.0))
    assert (stats.worst, stats.worst_seed, stats.count) == (-3.0, 2, 3)


@pytest.mark.parametrize("by_seed", [{1: -3.0, 2: 2.0}, {1: 2.0, 2: -3.0}])
def test_spread_worst_magnitude_in_either_order(by_seed):
    assert spread(by_seed, key=abs).worst == -3.0


@pytest.mark.parametrize("by_seed", [{1: 50.0, 2: 60.0}, {1: 60.0, 2: 50.0}])
def test_spread_worst_reset_is_the_longest(by_seed):
    assert spread(by_seed).worst == 60.0


@pytest.mark.parametrize("by_seed", [{1: 1.0}, {}, {1: 1.0, 2: math.nan}])
def test_spread_refuses_too_few_or_broken_values(by_seed):
    with pytest.raises(ValueError):
        spread(by_seed, key=abs)


# TABLES

def test_number_uses_a_minus_sign_and_no_negative_zero():
    assert number(-0.084, 2) == MINUS + "0.08"
    assert number(-0.001, 2) == "0.00"
    assert number(59.74, 1) == "59.7"


CHANGES = ((10, 7), (7, 8), (8, 7), (7, 15), (15, 16), (16, 15), (15, 4))


def sample_runs():
    runs = []
    for seed, (updn, reset) in enumerate([(0.5, 60.0), (-1.5, 58.0), (1.0, 62.0)], start=1):
        runs.append(Run("pfd", "tt", seed, 30.0, 31.0, PfdFigures(updn, reset)))
        runs.append(Run("mmd", "tt", seed, 230.0, 231.0, DividerCount(19, 0, CHANGES, [])))
    return runs


def test_tables_give_each_seed_and_the_spread():
    text = tables(sample_runs(), ["tt"], [1, 2, 3], "abc1234", "2026-12-24")
    lines = text.splitlines()
    assert lines[0] == ("Generated by `make mismatch` (python3 -m pumice.mismatch_tables) at commit abc1234 "
                        "on 2026-12-24.")
    updn = next(line for line in lines if "UP against DN" in line)
    assert updn == f"| tt | UP against DN delay (ps) | 0.50 | {MINUS}1.50 | 1.00 | 0.00 | 1.32 | {MINUS}1.50 (seed 2) |"
    reset = next(line for line in lines if "reset pulse" in line)
    assert reset == "| tt | reset pulse (ps) | 60.0 | 58.0 | 62.0 | 60.0 | 2.0 | 62.0 (seed 3) |"
    assert "| tt | division cycles checked | 19 | 19 | 19 |" in lines
    assert "| tt | count errors | 0 | 0 | 0 |" in lines
    assert f"| tt | every seed | {'10→7, 7→8, 8→7, 7→15, 15→16, 16→15, 15→4'} | 4→31, 31→4 |" in lines
    assert findings(sample_runs()) == []


def test_tables_keep_a_failed_seed_and_a_miscount():
    runs = sample_runs()
    runs[2] = Run("pfd", "tt", 2, 12.0, 12.5, None, "seed2: ngspice failed (Timestep too small)")
    runs[5] = Run("mmd", "tt", 3, 230.0, 231.0, DividerCount(19, 1, CHANGES, [(30.5, 8, 9, (0.7, 0.0, 0.0, 0.4, 0.0))]),
                  vdd=0.7)
    text = tables(runs, ["tt"], [1, 2, 3], "abc1234", "2026-12-24")
    updn = next(line for line in text.splitlines() if "UP against DN" in line)
    assert updn == ("| tt | UP against DN delay (ps) | 0.50 | failed | 1.00 | 0.75 (2 of 3) | 0.35 (2 of 3) "
                    "| seed 2 failed; 1.00 (seed 3) |")
    assert "| tt | count errors | 0 | 0 | 1 |" in text
    assert "- tt seed 2, PFD: the run failed (seed2: ngspice failed (Timestep too small))" in text
    assert ("- tt seed 3, divider: modulus 8 counted 9 in the division from 30.500 ns, p0 to p4 at the modout edge "
            "that loaded it 0.700, 0.000, 0.000, 0.400, 0.000 V, p3 between the rails") in text
    assert len(findings(runs)) == 2


def test_tables_refuse_a_missing_run():
    runs = [run for run in sample_runs() if not (run.block == "mmd" and run.seed == 2)]
    with pytest.raises(ValueError):
        tables(runs, ["tt"], [1, 2, 3], "abc1234", "2026-12-24")
