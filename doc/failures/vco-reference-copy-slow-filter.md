# vco: buffered reference copy behind a slow filter

This is the third recorded attempt at the jitter row at ss and the third at the supply ripple row. Both
enter through the gate of NPF, the copy of the reference's NPR that sets the fixed part of the ring's tail
current. The drawn cell fed NPF from the servo output g through three 50 kohm / 20 fF sections (poles near
130 MHz). Their thermal noise was the largest share of the tail noise, and g keeps 12% of the vdd ripple
at 50 MHz, which the 130 MHz filter passes on.

## What was built

In fcf9af4 NPF's gate was filtered far below the loop bandwidth, with the filter capacitor to vdd, and
the filter was never seen by g.

| Device | Size | Job |
|---|---|---|
| NPX | pmos_lvt 42 nm, nfin 8 | copies NPR's current; only its gate is on g |
| NX1, NX2 | nmos_lvt 42 nm, nfin 8 and 32 | mirror, four times into NPY |
| NPY | pmos_lvt 42 nm, nfin 32 | diode at NPR's current density, so f2 rebuilds g behind a low impedance |
| CY | 2 pF, f2 to vdd | smooths the 250 MHz charge packets on f2 alike whether the bypass is on or off |
| RF, CFP | 500 kohm, 1 pF to vdd | pole near 320 kHz at NPF's gate (f3) |
| NBY | nmos_lvt 21 nm, nfin 8 | shorts RF while the reference settles |
| NPQ1, NPQ2, CPS, CCS | 8 fF into 96 fF | second switched-capacitor count (cnts), cleared by hold through NQR |
| NQ1, NPQ3 | 42 nm, nfin 2 | byp, the bypass gate, falls once cnts passes vdd/2 |

The bypass opens 8 to 9 reference edges after hold falls, about 39 ns after enable in the start-up bench
at ss, tt and ff. Until then f3 follows g within a few ns.

## Figures

| Run | Corner | Result |
|---|---|---|
| `python3 -m model.noise_bench ss model`, schematic, design variant (see below) | ss | 17.37 ps in all, 16.20 ps from the tail current |
| same run, per source | ss | ring 4.68, MASH 3.70, filter 1.85, pump 0.61, bias 0.33, regulator 0.29 ps |
| model calibration of that run | ss | band 5, trim 9, vtune 0.316 V, 4.996 MHz, 58.7 degrees |

The noise bench ran on an uncommitted earlier sizing of this cell: RF 2 Mohm and
CFP 0.5 pF (160 kHz), NPY at nfin 8 without CY, and a 2-fin dummy beside NBY. Its tail current noise
at 10 MHz is 65.0 pA/rtHz against 160 on the cell before, and 88.7 at 1 MHz against 143 from RF1 to RF3
alone. The committed noise_tail.sp deck on fcf9af4, at the bias point of that run, gives 65.0
pA/rtHz at 10 MHz and 88.4 at 1 MHz. Scaled onto that run's tail share this gives 16.15 ps for the tail and
17.33 ps in all (arithmetic on spectra, not a noise bench run of fcf9af4).

Tail current noise by group at the same bias point (power sums, pA/rtHz at the tail, fcf9af4):

| Group | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| copy chain and filter (NPX, NX1, NX2, NPY, RF, NBY) | 236 | 55 | 5.6 |
| reference amplifier, NPR and the switched capacitors | 43 | 5.8 | 1.0 |
| servo of the mirror's drain (NE0 to NE2, NPL1, NPL2, level shifters, RV, NC) | 46 | 33 | 31 |
| copies into dn (NPF, NPT9, NM7) | 58 | 32 | 28 |
| V-to-I tune branch | 52 | 34 | 32 |
| V-to-I centre branch | 38 | 27 | 25 |
| ND and the ten sink copies | 34 | 28 | 28 |
| all of the oscillator | 262 | 88 | 65 |

`signoff sim signoff/pumice-tile.toml supply --corner tt` on fcf9af4 (schematic, 3090 CPU s, 1187 s wall):

| Run | Frequency (GHz) | Peak deviation (%) | 50 MHz tone (%) |
|---|---|---|---|
| band 7, vtune 0.15 V, ripple | 3.916 | 0.911 | 0.898 |
| band 7, control | 3.917 | 0.0001 | |
| band 0, vtune 0.30 V, ripple | 2.055 | 0.908 | 0.893 |

The row read 2.104% in the CI run of f6be50c, so the reference path is most of the way gone, but 0.91% is
still above the 0.5% limit. The frequency still rises with vdd in both bands by the same fraction. The
small-signal split in "vco: cascoded vdd-side sources" puts the next paths in the tune mirror NPT8 and NPT9
(0.4 to 0.8% of current) and the pbias copies (0.2 to 0.35%). The top-band table run inside this bench saw
its reference move 0.997 mV between 25 to 35 and 35 to 45 ns, just inside the 1 mV check.

The start-up runs (pumice.bench.vco_start on the schematic, four runs a corner) read:

| Corner | Cell | Result |
|---|---|---|
| ss | fcf9af4 with RF at 1 Mohm | all four oscillate (658 to 678 mV at 16 to 20 ns), reference moved 0.144 mV by 60 ns, settled at 32.5 to 39 ns |
| tt | fcf9af4 with RF at 1 Mohm | all four oscillate (689 to 707 mV), 0.289 mV, settled at 52 ns |
| ff | fcf9af4 | ramp starts and band 0 common-mode start oscillate (678 to 695 mV), 0.19 mV; band 7 common-mode start has no operating point |

At ff the operating point failed after gmin and source stepping with every node voltage NaN, at the
bias ramp's 1% start in some sizings and at the forced common mode in others. Sizes that differ only in
DC paths (RF 0.5, 1 or 2 Mohm, NBY at nfin 2, 4 or 8, NX2 and NPY at nfin 8 or 32) moved the failure from
one case to another, and a 2-fin dummy switch with drain and source on f3 gave a singular matrix on its
thermal node. Solver options (itl1, gminsteps, srcsteps, rshunt) and a nodeset on f1 to f3 did not help.
On the operating point of the failing case alone, the cell before this attempt and fcf9af4 without NPX
both converge by dynamic gmin stepping, and so does fcf9af4 with NX2 and NPY at nfin 8, while fcf9af4
without NBY or with NBY's drain and source swapped still fails. So the copy chain's DC path is what
tips it, not the switch. The cell before this attempt also needed source stepping for the ramp start at ff. Earlier sizings also
showed the limits of the bypass itself.

- With 3 pF on a diode of NPR's own size, f2 settled with a time constant near 10 ns at ss, so the bypass
  opened with f3 5.5 mV from its end value and the reference check failed (1.046 mV).
- NBY's charge as it opens moves f3 by up to 1.3 mV on 0.5 pF at tt, and the ripple of the 250 MHz
  charge packets on g shifts the diode's mean voltage by 1.4 mV between a loaded and an open f2, which CY
  removed in the final sizing. At ff fcf9af4 still ends 3.4 mV between f3 and f2 after the bypass opens, which RF
  and CFP then take out with their 0.5 us time constant, about 5% of the fixed current.

Since both rows are still missed and the ff start broke, the cell change was withdrawn (commits b84d71d and
2865e5a revert fcf9af4 and 4bc56e8) and the cell is back to its state before this attempt.

## Why it falls short

The filter does what it was built for. Above 1 MHz, the copy chain and filter, the reference amplifier
and the switched capacitors are gone from the tail noise. What is left is five groups of about 25 to 32
pA/rtHz each: the branches of about 30 uA that add or subtract current at dn, and ND with its sinks,
all multiplied by the 1:10 mirror. The centre branch is a constant current and could be filtered in the
same way at NM7's gate (wm), which would take about 25 pA/rtHz away and bring the jitter near 16 ps. The
tune branch, the servo and ND cannot be filtered, because they sit in the tuning path or in the tail
mirror's own loop. Meeting 15 ps needs the mirror's multiplication of branch noise cut, for example a
smaller mirror ratio with a larger dn current, or source degeneration in ND and the sinks.

The supply row needs the rest of the oscillator's vdd paths taken out as well. In the runs of "vco:
cascoded vdd-side sources", cascodes on NPR, NPF, NPT8 and NPT9 together with a slower NPF filter (0.2 pF
sections) brought the small-signal current ripple at tt to 0.33 to 0.52%, against 2.4 to 2.9% with
neither, which at the measured 0.6 ratio of frequency to current would be near 0.3%. Cascodes on NPT8 and
NPT9 beside this buffered filter are the next step for that row. Before any of it is drawn again, the ff
operating point of the start-up deck must be made robust, since it fails on changes that do not move the
solution, and the bypass must open with f3 within a fraction of a mV of its end value at every corner.
