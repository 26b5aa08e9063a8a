#!/usr/bin/env python3
"""Check every division count of the mmd_counts.sp run against the loaded modulus.

Run after the deck: reads mmd_counts.txt from the folder given, else from $SIGNOFF_DIR, else from here.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.spice import SimulationError, read_table  # noqa: E402

# Word changes that the run must check: both ways across 7/8 and 15/16 by one, and the full
# range from 4 to 31 and back, which crosses both boundaries at once.
REQUIRED = ((7, 8), (8, 7), (15, 16), (16, 15), (4, 31), (31, 4))

# The word on p4..p0 at a modout rising edge sets the count between the next two div_clk
# rising edges, because div_clk follows modout by one clk_in period.

# A bit read between these shares of the rails at its loading edge is a half-switched word,
# which the divider's flops may take either way, so the division counts as an error.
RAIL_MARGIN = 0.2


def rising(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def between_rails(word, rail, margin=RAIL_MARGIN):
    return [k for k, v in enumerate(word) if margin * rail < v < (1 - margin) * rail]


def read(path):
    """The deck's wrdata table: time and value for clk_in, div_clk, modout and p0 to p4."""
    try:
        data = read_table(path)
    except ValueError as error:
        raise SystemExit(f'{path}: unreadable wrdata table ({error})')
    except SimulationError as error:
        raise SystemExit(f'{path}: time does not rise throughout, so the table is cut or garbled ({error})'
                         if 'backwards' in str(error) else f'{path}: {error}')
    if data.shape[0] < 2 or data.shape[1] != 16:
        raise SystemExit(f'{path}: expected 16 columns of wrdata over many points, got {data.shape}')
    return data


def main(path):
    data = read(path)
    t = data[:, 0]
    clk, div, mod = data[:, 1], data[:, 3], data[:, 5]
    bits = [data[:, 7 + 2 * k] for k in range(5)]
    rail = clk.max()
    level = 0.5 * rail

    clk_edges = rising(t, clk, level)
    div_edges = rising(t, div, level)
    mod_edges = rising(t, mod, level)
    levels = [[float(np.interp(tm, t, b)) for b in bits] for tm in mod_edges]
    words = [sum(int(v > level) << k for k, v in enumerate(word)) for word in levels]

    checked = errors = 0
    seen = []
    for start, stop in zip(div_edges[:-1], div_edges[1:]):
        before = np.nonzero(mod_edges < start)[0]
        if len(before) < 2:
            continue
        loaded = words[before[-2]]
        middle = between_rails(levels[before[-2]], rail)
        if loaded < 4 and not middle:
            continue
        count = int(np.count_nonzero((clk_edges > start) & (clk_edges <= stop)))
        checked += 1
        ok = count == loaded and not middle
        errors += not ok
        if not middle:
            seen.append(loaded)
        print(f'{start * 1e9:9.3f} ns  modulus {loaded:2d}  count {count:2d}  {"ok" if ok else "WRONG"}')
        if middle:
            print('             word between the rails at its loading modout edge: p0 to p4 '
                  + ', '.join(f'{v:.3f}' for v in levels[before[-2]]) + ' V, '
                  + ', '.join(f'p{k}' for k in middle) + ' between the rails')

    changes = sorted({(a, b) for a, b in zip(seen[:-1], seen[1:]) if a != b})
    crossings = sum(1 for a, b in zip(seen[:-1], seen[1:]) if (a < 8) != (b < 8) or (a < 16) != (b < 16))
    print('word changes checked: ' + ', '.join(f'{a}->{b}' for a, b in changes))
    print(f'cycles_checked = {checked}')
    print(f'moduli_covered = {len(set(seen))}')
    print(f'boundary_crossings = {crossings}')
    print(f'count_errors = {errors}')
    missing = [f'{a}->{b}' for a, b in REQUIRED if (a, b) not in changes]
    if missing:
        print('required word changes not checked: ' + ', '.join(missing))
    print(f'changes_missing = {len(missing)}')
    return 1 if errors or missing or checked == 0 else 0


if __name__ == '__main__':
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    sys.exit(main(os.path.join(folder, 'mmd_counts.txt')))
