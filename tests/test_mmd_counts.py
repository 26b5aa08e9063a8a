import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mmd_counts.py"
spec = importlib.util.spec_from_file_location("mmd_counts", BENCH)
mmd_counts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd_counts)

TCK = 0.25e-9
VDD = 0.7
# Every required change, each word loaded twice, as in benches/mmd_counts.sp.
WORDS = [10, 10, 7, 7, 8, 8, 7, 7, 15, 15, 16, 16, 15, 15, 4, 4, 31, 31, 4, 4, 16, 16]


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = VDD
    return v


def divider_table(words, counts, held=None):
    """A wrdata table of a divider that counted `counts` while `words` were loaded at modout.

    div_clk rises one clock period after modout, and the word loaded at modout edge j sets the
    count between div_clk edges j + 1 and j + 2, as in the transistor divider. `held` maps
    (j, bit) to a level that the bit keeps from its change until just after modout edge j.
    """
    div_edges = [4 * TCK]
    for count in counts:
        div_edges.append(div_edges[-1] + count * TCK)
    stop = div_edges[-1] + 4 * TCK
    t = np.arange(0.0, stop, TCK / 20) + TCK / 40
    clk = pulses(t, np.arange(0.0, stop, TCK), TCK / 2)
    div = pulses(t, div_edges, TCK / 2)
    mod_edges = [edge - TCK for edge in div_edges]
    mod = pulses(t, mod_edges, TCK / 2)
    bits = np.zeros((5, t.size))
    changes = [0.0] + [edge + TCK / 2 for edge in mod_edges[:len(words) - 1]]
    for word, since in zip(words, changes):
        for k in range(5):
            bits[k, t >= since] = VDD * ((word >> k) & 1)
    for (j, k), level in (held or {}).items():
        bits[k, (t >= changes[j]) & (t < mod_edges[j] + TCK / 4)] = level
    columns = [clk, div, mod, *bits]
    return np.column_stack([c for v in columns for c in (t, v)])


def run(tmp_path, table, capsys):
    path = tmp_path / "mmd_counts.txt"
    np.savetxt(path, table)
    status = mmd_counts.main(str(path))
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key] = int(value)
    return status, values


def right_counts(words):
    # the first count comes from the word before the table, so the divider's own start is unchecked
    return [words[0]] + words[:-1]


def test_right_divider_passes(tmp_path, capsys):
    status, values = run(tmp_path, divider_table(WORDS, right_counts(WORDS)), capsys)
    assert status == 0
    assert values["count_errors"] == 0
    assert values["changes_missing"] == 0
    assert values["cycles_checked"] == len(WORDS) - 1


def test_one_wrong_count_fails(tmp_path, capsys):
    counts = right_counts(WORDS)
    where = counts.index(8)  # the first cycle after 7 to 8, where a re-entering cell miscounts
    counts[where] = 11
    status, values = run(tmp_path, divider_table(WORDS, counts), capsys)
    assert status == 1
    assert values["count_errors"] == 1


def test_count_of_the_current_word_fails(tmp_path, capsys):
    # a divider that acted on the word one modout edge early: every change is a miscount
    status, values = run(tmp_path, divider_table(WORDS, WORDS), capsys)
    assert status == 1
    assert values["count_errors"] == sum(1 for a, b in zip(WORDS[1:-1], WORDS[2:]) if a != b)


@pytest.mark.parametrize("cut", [(31, 4), (7, 8)])
def test_missing_change_fails(tmp_path, capsys, cut):
    words = list(WORDS)
    first, second = cut
    i = next(k for k in range(len(words) - 1) if (words[k], words[k + 1]) == cut)
    words = words[:i + 1] + [5, 5] + words[i + 1:]
    status, values = run(tmp_path, divider_table(words, right_counts(words)), capsys)
    assert status == 1
    assert values["count_errors"] == 0
    assert values["changes_missing"] == 1


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "mmd_counts.txt"
    np.savetxt(path, divider_table(WORDS, right_counts(WORDS)))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:7])]) + "\n")
    with pytest.raises(SystemExit, match="unreadable"):
        mmd_counts.main(str(path))


def test_garbled_time_fails(tmp_path):
    table = divider_table(WORDS, right_counts(WORDS))
    table[100:200] = table[100:200][::-1]
    path = tmp_path / "mmd_counts.txt"
    np.savetxt(path, table)
    with pytest.raises(SystemExit, match="time does not rise"):
        mmd_counts.main(str(path))


def test_empty_table_fails(tmp_path):
    path = tmp_path / "mmd_counts.txt"
    path.write_text("")
    with pytest.raises(SystemExit):
        mmd_counts.main(str(path))


def held_word(share):
    # word 7 after 8 (modout edge 6): p0 to p2 rise late and p3 falls late, as the pass-gate holds left them
    return {(6, 0): share * VDD, (6, 1): share * VDD, (6, 2): share * VDD, (6, 3): (1 - share) * VDD}


def test_word_between_the_rails_fails(tmp_path, capsys):
    table = divider_table(WORDS, right_counts(WORDS), held_word(0.6))
    path = tmp_path / "mmd_counts.txt"
    np.savetxt(path, table)
    status = mmd_counts.main(str(path))
    out = capsys.readouterr().out
    assert status == 1
    assert "count_errors = 1" in out
    assert "p0 to p4 0.420, 0.420, 0.420, 0.280, 0.000 V, p0, p1, p2, p3 between the rails" in out


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_bit_just_inside_the_band_fails(tmp_path, capsys, share):
    status, values = run(tmp_path, divider_table(WORDS, right_counts(WORDS), {(6, 3): share * VDD}), capsys)
    assert status == 1
    assert values["count_errors"] == 1


@pytest.mark.parametrize("held", [{(6, 3): 0.15 * VDD}, {(6, 0): 0.85 * VDD}])
def test_bit_near_its_rail_passes(tmp_path, capsys, held):
    status, values = run(tmp_path, divider_table(WORDS, right_counts(WORDS), held), capsys)
    assert status == 0
    assert values["count_errors"] == 0


def test_half_switched_word_read_below_four_fails(tmp_path, capsys):
    # word 4 after 15 read as 0 through p2 at mid-rail is an error, never a skipped division
    held = {(WORDS.index(4), 2): 0.3 * VDD}
    status, values = run(tmp_path, divider_table(WORDS, right_counts(WORDS), held), capsys)
    assert status == 1
    assert values["count_errors"] == 1
