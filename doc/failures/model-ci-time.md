# Model bench ended CI last

In the CI run of 0828641 the model bench at ss ended last, after 3608 s of wall time. It ran its simulations one batch after another: the four start-up runs, then the eight table bands three at a time, then the block runs, pump tables, sideband pair, mismatch seeds and, at ss, the noise runs, two at a time. Each batch waited for the one before even where it needed nothing from it.

We measured where the time goes (`signoff sim` on the schematic, commit 0f8b6a9, machine shared with other runs, the runner's CPU time, or the wall time where a run held a core alone):

| Runs | tt | ss |
|---|---|---|
| start-up, four runs | 170 s | 153 s |
| table, bands 0 to 7 | 67 to 117 s, 683 s in all | 61 to 110 s, 607 s in all |
| PFD, pulse, timer, taps, V-to-I | 71 s, V-to-I 44 s | 66 s, V-to-I 41 s |
| pump tables | 7 runs, 194 s | 7 runs, 184 s |
| sideband pair at 1 ps | 170 and 169 s | 157 and 155 s |
| mismatch seeds | 8 runs, 226 s | 8 runs, 206 s |
| noise section | none | 280 s (gain run 126 s, the two kick runs 75 s each) |
| bench CPU and wall | 1695 s, 810 s with 3 slots | 1826 s, 1038 s with 2 slots |

The table and the start-up runs now go side by side, the oscillator and the model's runners take up to eight runs at once, and the model's sections (bandwidth, settling, spur and, at ss, jitter) run side by side, the noise runs on a runner of their own so that noise_cpu_s stays the noise section's CPU. The machine-wide slots still hold the whole CI to eight ngspice processes.

Every figure at tt and ss then came out as before, CPU and wall times aside (3 slots, commit 5e50d12). With three slots the bench's wall time is set by the slots. With eight free, the longest chain at ss is band 7 of the table, the V-to-I run, a pump table and then the noise runs beside the sideband pair, about 430 s where the batches one after another took about 960 s.

## Cut lines of output

In the first run with the sections side by side, at ss, the log read `cal_failures = 0jitter channel N = 13.2000: ...`, so the figure cal_failures was lost. print() writes the text and the line end in two calls, and the jitter section printed between them. side_by_side in pumice/parallel.py now holds what each job prints and writes it whole, in the jobs' order, after all have ended. The log then reads as before, except that osc_start_swing_mv follows the table's lines.

## Cuts we tried and dropped

- Sideband runs at 2 ps (tt, band 5, vtune 0.300 V) took 90 to 100 s against 170 s. At 45% duty the tones did not move, but at 50% duty the fref tone went from -53.9 to -53.3 dBc. Fitted with 125 MHz as the fundamental, the odd harmonics (125 and 375 MHz, where the reference puts no tone) read -82 and -98 dBc at 1 ps and -69 and -79 dBc at 2 ps. The 2 ps floor is as high as the -67.5 dBc tone at ss, so the runs stay at 1 ps.
- The noise gain run's settle cut from 140 to 80 ns at ss saved 27 of 129 CPU s, and the reference presets did not move. The ring still ran 65 ppm slower over 66 to 75 ns than over 126 to 135 ns, so kvreg_ghz_per_v moved 3.9% against 0.7% when the settle moved by one reference period (140 to 144 ns). In the bench the jitter moved from 37.5505 to 37.553 ps, but kvreg by 3.4%, so the settle stays at 140 ns.
- A save list on the table deck cut ngspice's memory from 216 to 20 MB but not its CPU (106.9 against 106.2 s for band 7 at tt), so the deck keeps every node.
- The table's levels take 10 ns for band 0 at ff, where eight cycles take 6.4 ns. Shorter levels for the fast bands would shorten the current windows and move the window starts against the ring's phase, so the table values would move. The 45 ns before the first level is the reference's settled check, which passes at ss with 5 ns to spare.
- The pump table deck (benches/cp_table.sp) at 3 and 5 ps took 19 and 14 CPU s against 27 s at 2 ps (tt, code 8 and code 6 with mismatch seed 1). Against a 1 ps run, the 2 ps currents are within 0.0003 uA, those at 3 ps within 0.0013 uA and those at 5 ps within 0.005 uA, and the worst mismatch in the control range moved from 4.372% to 4.349% at 5 ps. The step's error then shows in the mismatch figure and in the committed pump tables, so the deck stays at 2 ps.
- KLU in place of the default solver gave the same table values for band 7 at tt, at 113 against 106 CPU s.
