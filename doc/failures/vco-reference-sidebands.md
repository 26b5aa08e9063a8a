# vco: the switched-capacitor reference frequency-modulates the ring at fref and 2 fref

The oscillator's switched-capacitor reference is clocked by ref_clk. Its charge packets pass through the reference's ladder filter and the 1:10 tail mirror into the ring's tail current, so the ring is frequency-modulated at 250 MHz and 500 MHz with vtune held still. The spur row counted only vtune's tone at fref, and read -90 to -100 dBc at every corner.

## Runs

The sideband deck (benches/vco_sidebands.sp, `python3 -m pumice.oscillator CORNER --band B --vtune V`) is the table deck's oscillator with vtune held by its source through 10 kohm, run at a 1 ps step. The ring's per-period frequency is fitted with offset, slope and the fref and 2 fref tones over 8 whole reference periods from 45 ns, after the reference nodes, each averaged over one reference period, have moved less than 1 mV between the two 10 ns windows before that. The level is 20 log10(beta / 2).

We averaged the reference nodes over a period because at 45% duty f1 carries a reference-rate ripple. Plain 10 ns windows hold two and a half periods of it and differed by 1.2 mV at tt although the node had settled.

The first runs, at commit 3268e02, fitted from 38 ns. At ss the reference then moved 1.7 mV (f2) between the two windows and settled only by 42 ns, so the fit now starts at 45 ns (commit 27c14eb), and the runs at ss and at the spur channels were made again from there. At the spur channels the later start moved no level by more than 0.31 dB. Each CPU time is that of one run on the schematic while 4 to 11 ngspice processes shared the 8 cores. The two runs of a corner cost 528 to 621 CPU s from 45 ns.

| Corner | Band, vtune | Fit from | Ring (GHz) | Duty | fref (dBc) | 2 fref (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 5, 0.25 V | 38 ns | 3.776 | 50% | -53.7 | -35.4 | 249 |
| tt | 5, 0.25 V | 38 ns | 3.759 | 45% | -24.9 | -35.9 | 245 |
| ff | 5, 0.25 V | 38 ns | 3.469 | 50% | -41.8 | -20.9 | 241 |
| ff | 5, 0.25 V | 38 ns | 3.428 | 45% | -10.5 | -21.5 | 239 |
| ss | 5, 0.25 V | 45 ns | 3.327 | 50% | -68.4 | -50.7 | 265 |
| ss | 5, 0.25 V | 45 ns | 3.313 | 45% | -42.5 | -51.1 | 263 |
| tt | 5, 0.300 V (spur channel, N = 16) | 45 ns | 4.010 | 50% | -53.9 | -35.7 | 271 |
| tt | 5, 0.300 V (spur channel, N = 16) | 45 ns | 3.994 | 45% | -25.2 | -36.2 | 266 |
| ff | 5, 0.319 V (spur channel, N = 16) | 45 ns | 4.004 | 50% | -42.1 | -21.3 | 312 |
| ff | 5, 0.319 V (spur channel, N = 16) | 45 ns | 3.965 | 45% | -10.9 | -21.9 | 309 |

CR1 and CR2 each deliver one packet a period, on opposite clock phases. At 50% duty the packets are evenly spaced and the tone sits at 2 fref. At 45% they are not, and the fref tone rises by about 30 dB. At ff the index at fref and 45% duty is 0.57 to 0.60, where the narrow-band level is only a guide (J1(0.6) gives -10.9 dBc).

## What the spur row now reads

The model bench runs both duties at the spur channel's band and locked vtune and takes, at each harmonic, the worse duty's ring index added in magnitude to vtune's index at the worst mismatch seed. The spur section of the model bench, run at commit 27c14eb on the committed tables, this corner's block and seed runs and the spur channels' sideband records from 45 ns, gave:

| Corner | spur_dbc | Harmonic | Ring's part (dBc) | vtune's part (dBc) | Worst seed |
|---|---|---|---|---|---|
| tt | -25.2 | fref | -25.2 (45% duty) | -95.2 | 7 |
| ff | -10.9 | fref | -10.9 (45% duty) | -99.8 | 8 |

The limit is -35 dBc. The old figures of -95.2 and -99.8 dBc were vtune's part alone, which the new runs give again. No cell was changed, so the row is missed by a measurement that was incomplete before, not by a change of design.

## Fix

Not made. The reference's packets must be kept out of the tail current at fref and 2 fref whatever the duty of ref_clk, for example with a pole far below 250 MHz between the reference and the tail mirror.
