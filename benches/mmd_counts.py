#!/usr/bin/env python3
"""Check every division count of the mmd_counts.sp run against the loaded modulus."""
import sys

import numpy as np

# The word on p4..p0 at a modout rising edge sets the count between the next two div_clk
# rising edges, because div_clk follows modout by one clk_in period.


def rising(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def main(path):
    data = np.loadtxt(path)
    t = data[:, 0]
    clk, div, mod = data[:, 1], data[:, 3], data[:, 5]
    bits = [data[:, 7 + 2 * k] for k in range(5)]
    level = 0.5 * clk.max()

    clk_edges = rising(t, clk, level)
    div_edges = rising(t, div, level)
    mod_edges = rising(t, mod, level)
    words = [sum(int(np.interp(tm, t, b) > level) << k for k, b in enumerate(bits)) for tm in mod_edges]

    checked = errors = 0
    seen = []
    for start, stop in zip(div_edges[:-1], div_edges[1:]):
        before = np.nonzero(mod_edges < start)[0]
        if len(before) < 2:
            continue
        loaded = words[before[-2]]
        if loaded < 4:
            continue
        count = int(np.count_nonzero((clk_edges > start) & (clk_edges <= stop)))
        checked += 1
        ok = count == loaded
        errors += not ok
        seen.append(loaded)
        print(f'{start * 1e9:9.3f} ns  modulus {loaded:2d}  count {count:2d}  {"ok" if ok else "WRONG"}')

    crossings = sum(1 for a, b in zip(seen[:-1], seen[1:]) if (a < 8) != (b < 8) or (a < 16) != (b < 16))
    print(f'cycles_checked = {checked}')
    print(f'moduli_covered = {len(set(seen))}')
    print(f'boundary_crossings = {crossings}')
    print(f'count_errors = {errors}')
    return 1 if errors or checked == 0 else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else 'mmd_counts.txt'))
