# CI over its CPU and wall time targets

The CI run of 16bf955 (fresh clone, shared folder beside it, 8 cores) passed, every figure the same as in
the CI run of 1d2de8c, but took 4458 s of wall time and 27,168 CPU s of benches and 2,387 under the
planted faults, against the 70 minutes and 24,000 CPU s aimed at for this machine. The work had not grown
to match: the oscillator current's benches add about 1,000 CPU s, and the loop filter fault took the
faults from 7,296 to 2,387 CPU s. The benches took 1.2 to 1.6 times the CPU that the same commit's
benches had taken in an earlier CI run on a machine of the same kind, cut off by that machine's shutdown
after its spec section:

| bench | tt | ss | ff |
|---|---|---|---|
| model, earlier run / CI run of 16bf955 (CPU s) | 2098 / 3078 | 2388 / 3397 | 2210 / 3106 |
| loop | 1323 / 1533 | 1155 / 1746 | 1690 / 1974 |
| integer | 1522 / 2000 | 823 / 1324 | 989 / 1601 |
| mmd_counts | 304 / 469 | 372 / 523 | 392 / 461 |

So the target holds on one machine and not on another, and what CI needs is less work, not a luckier
machine. Where the CPU goes, per corner at tt (ngspice's analysis time in the CI run of 16bf955):

- The ring's tuning table is run four times. The model bench runs all eight bands (1038 s); the loop
  bench runs bands 3 and 4 again (250 s), the integer bench bands 0, 1, 2 and 5 (421 s) and the supply
  bench band 7 (152 s), each on the same netlist and deck. About 820 s a corner, some 2,500 s in all, is
  repeated work.
- The oscillator's runs wait for the switched-capacitor reference to settle before they take a figure:
  45 ns of the table's 115 ns run at the ring's fine steps, and the start-up, V-to-I, sideband, supply,
  loop and integer runs each start the reference too. The static oscillator current takes the reference
  out of the ring's current path, and with it that wait.
- The flow fault reruns the whole flow, 2,309 CPU s and 840 s that are most of the faults' wall time.

In the CI run of 0ca0cde (same set-up) the wall time was 3697 s, within the 70 minutes, and the CPU
22,184 s of benches and 1,879 s under the faults, 24,063 s in all, still 63 s over the 24,000 s target.

Fix: not made in this change. The next change of the oscillator puts the ring on the static current,
which takes the reference's settle out of every oscillator run; the benches of a corner then take the
ring's table from one run of it instead of four.

The CI run of e080b58, which added the V-to-I's input buffers and the bench model_slow_cold, took 4816 s
of wall time, 16 s over the 80 minutes that CI may take, and 30,127 CPU s of benches and 2,243 s under
the faults. The spec section alone took 3968 s, the model bench at ff being the last to end, and the
faults 774 s. Its benches against the CI run of 16bf955:

| bench | tt | ss | ff |
|---|---|---|---|
| model, 16bf955 / e080b58 (CPU s) | 3078 / 2907 | 3397 / 3577 | 3106 / 3191 |
| loop | 1533 / 1862 | 1746 / 1775 | 1974 / 1917 |
| integer | 2000 / 2054 | 1324 / 1197 | 1601 / 1321 |

model_slow_cold adds 2,045 CPU s at its one crossing, of which the oscillator table is 1,237 s, the three
V-to-I steps 404 s and the pump tables most of the rest. The decks that now run again with the shunt at
ff spent about 5 s each on the failed attempt. So the new bench is about 250 s of the wall time on 8
cores. The other benches took about the CPU that they took in the CI run of 16bf955, which was also
over its targets, and more than in the CI run of 0ca0cde; which of the two this machine gives was not
measured. The CI run of 60bb822, the same benches with documents changed, gave every figure the same in 4366 s of wall time (spec 3574 s, faults 733 s) with 27,643 CPU s of benches and 2,158 s under the faults, so one
machine gives 73 to 80 minutes for the same work. The fix above stands, and it is now needed for CI to keep
within its 70 minutes.
