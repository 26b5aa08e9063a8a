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
