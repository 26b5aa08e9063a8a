# Loop and integer benches too slow for CI

In the first CI runs the loop bench at tt took 3292 CPU seconds and 36 minutes, its ten-cycle check run and its 600 ns settling run one after the other, and a bench that failed printed no CPU time. With every bench at three corners the configuration would pass CI's limit.

We measured where the whole transistor deck's time goes (loop bench deck at tt, schematic, 16 ns from the operating point, ngspice rusage):

| Deck | Step limit | Time points | Iterations | Transient CPU | CPU per ns |
|---|---|---|---|---|---|
| whole transistor loop | 2 ps | 8071 | 27678 | 169.4 s | 10.6 s |
| whole transistor loop | 6 ps | 2912 | 13007 | 91.7 s | 5.7 s |
| settling form (ring, buffer and divider behavioural) | 5 ps | 4656 | 10644 | 18.9 s | 1.2 s |
| settling form, 120 ns | 5 ps | 34819 | 80373 | 119.7 s | 1.0 s |

Device evaluation is 88% of the transient time (load time 148.8 of 169.4 s at 2 ps). An iteration of the whole loop costs 6.1 to 7.0 ms for its 551 FinFETs and one of the settling form 1.5 to 1.8 ms for 219, so the ring, output buffer and divider take about three quarters of every iteration. By device count the oscillator holds 185 FinFETs, the divider 113, the pump 91, the PFD 88, the output buffer 34, the bias 20, the regulator 11 and the filter trim 9. The step limit sets the rest: at 2 ps the step limit, not the edges, fixes the number of time points.

A longer step would halve the transistor runs' cost, but at 5 and 6 ps those runs collapsed (note "Loop runs collapse at a longer step limit"), so the transistor runs stay at 2 ps and the settling runs at 5 ps. The time is cut instead by running side by side what does not depend on each other:
- the loop bench runs its check chain (lead-in, then the check run), its settling run and its phase-step run at once, and its two oscillator bands at once;
- the integer bench runs its three oscillator bands at once, then the power run and the three static-phase-error runs, three at a time with the power run first;
- main() in pumice/bench.py prints `NAME_cpu_s` (its own and its ngspice runs' CPU time) and `NAME_wall_s` in a finally clause, so a failed bench prints them too.

The loop bench at tt (`signoff sim signoff/pumice-tile.toml loop --corner tt`, commit 31f6d37, schematic, on a machine shared with other runs) then took 2803 CPU seconds and 1901 s of wall time, with a 5 ps attempt of both transistor runs that collapsed and was repeated at 2 ps: check chain 1024 s, settling run 558 s, phase-step run 559 s, oscillator bands about 392 s.

## Runs started in lock (integer and loop benches at tt)

Most of the settling runs' 600 ns went on pulling in from a start up to a reference cycle off lock, and the 5 ps runs that collapsed were paid for twice. The settling and phase-step runs now start in lock from a 24 ns lead-in (note "Integer run near vtune 0.44 V not settled in 600 ns") and run 300 ns (integer) and 304 ns (loop, phase step at 100 ns), the settling form's charge tolerance removes the collapses (note "Loop runs collapse at a longer step limit"), and the power run is released into lock from a forced lead-in (note "Power run at 4.0 GHz still pulling in"). Measured under `signoff sim` on a machine shared with other runs (schematic):

| Bench | CPU a corner in the CI run of 885a2a2 | CPU now at tt | Wall now at tt |
|---|---|---|---|
| integer | 2373 (ss) to 4656 s (tt) | 3149 s | 2119 s |
| loop | 2928 to 4617 s | 2629 s | 1850 s |

Both runs were at commit bc80648. The integer bench's CPU includes a 5 ps attempt of the power run proper that collapsed (about 165 s) before its 2 ps repeat, which the power run now skips. Of the rest, the four oscillator bands took 724 s, the three static-phase-error runs 350, 409 and 341 s with 21 to 27 s of lead-in each, and the power chain 1087 s (lead-in 192 s at 5 ps, run proper at 2 ps). The loop bench's check chain on transistors is unchanged and is now its longest part. That loop run stopped after all its simulations on a line left over from an edit (fixed in 2b2ec9b), so its verdicts were taken afterwards from its run folders with the bench's own judge functions.

## Transistor runs at 4 ps, fewer preset bands, shorter integer runs

For the CI budget we cut both benches again, without changing what they judge. The figures below are from `signoff sim signoff/pumice-tile.toml loop --corner tt` (and `integer`) at 0f8b6a9 and after the changes, schematic, two simulations at a time on a machine shared with other runs. The CPU time of a run moved by up to a fifth with the machine's load, so the runs that changed were also made again in pairs at the same time (the bench's own steps outside signoff, same decks), and the time points of each run are given too.

- The check run and its lead-in take 4 ps under the settling form's charge tolerance (1e-15), and so does the power run proper, which had that tolerance already. At ff, where the check runs start from the settling form's operating point, both collapsed at 4 ps on div_clk (lead-in at 14.1 ns, run proper at 16.0 ns), so runs started that way keep 2 ps (SETTLING_START_STEP in pumice/loop_runs.py).
- The loop bench's presets start from the two bands that a band plan fitted to the tt table (band 0 at 2.16 GHz at 0.30 V, 1.13 a band) puts either side of 3.3 GHz, in place of three bands around a band 0 of 1.7 GHz, which the repaired ring no longer has. A higher band holds the target at a lower vtune, so the neighbour on the side of 0.30 V decides as before, and the chosen band is the same at tt, ss and ff (tests/test_presets.py checks this on the committed tables). The bands run are 3 and 4 at tt (before 3 to 6), 3, 4 and 5 at ss (before 4 to 6) and 3 and 4 at ff (before 3 to 6).
- The static-phase-error runs stop at 284 ns instead of 300 ns, which leaves 70 paired cycles against the 68 that the lock judgement needs.

| Run at tt | Time points before | Time points after | CPU before | CPU after | Figures before | Figures after |
|---|---|---|---|---|---|---|
| check lead-in, 24 ns | 12092 | 6524 | 173 s | 122 s | reference delay 2.344 ns | 2.348 ns |
| check run, 52 ns | 26185 | 14239 | 379 s | 253 s | 8 divisions right, UP 4, DN 5, all their way | the same |
| power run proper, 60 ns | 30194 | 15196 | 422 s | 262 s | 0.8813 mW, window pulses −129 to 53 ps | 0.8818 mW, −118 to 66 ps |
| preset bands | 4 runs | 2 runs | 357 s | 154 s | band 3, vtune 0.347 V | the same |
| spe run near 0.16 V | 84025 | 79533 | 183 s | 209 s | 0.204 ps | 0.166 ps |
| spe run near 0.30 V | 104910 | 99309 | 243 s | 244 s | 1.532 ps | 1.534 ps |
| spe run near 0.44 V | 89359 | 84590 | 199 s | 212 s | −0.234 ps | −0.237 ps |

The check pulses at tt went from 7732 4015 472 180 −38 −1603 −1865 −664 −319 −192 ps to 7733 4017 475 184 −33 −1597 −1858 −658 −314 −188 ps. At ss the check run at 2 and 4 ps (the same presets, side by side, 715 and 522 CPU s) gave 5 UP and 4 DN pulses, every one its way, with widths within 12 ps of each other. At ff the check run keeps 8 UP and one DN pulse, so loop.locked stays 0 there. The settling and phase-step runs are unchanged, so agree_pct read 4.00, 10.92 and 17.17% at tt, ss and ff as before. The spe runs' CPU rose with the machine's load, while their time points fell by 5.3%.

The benches at tt then took 1249 CPU s (loop, against 1448 s) and 1413 s (integer, against 1464 s) under heavier load than the runs before. The loop bench at ss took 1529 s. At ff it took 1622 s with both 4 ps check runs collapsing and repeated at 2 ps, which the fixed step for runs from the settling form's start now avoids.

We also tried to cut the settling form's time points, which are set by the ring's edges rather than by its 5 ps step limit: after each ph0 and clk_mmd edge the step falls to 0.1 ps and takes about 20 points to grow back. In a 24 ns lead-in at tt (8361 points), taking ph0 and phb0 from the same event gave 8048 points, shorter bridge edges on the ring (2 ps) 8043, and driving clk_out without its 300 ohm 8906. None of these pays for a change of the settling form, so it is unchanged.
