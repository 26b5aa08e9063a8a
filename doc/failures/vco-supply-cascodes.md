# vco: cascoded vdd-side sources, supply path still far above 0.1%

This attempt was committed as ca6beb7 and then withdrawn: the cell is back to its state before it. The
cascodes barely moved the row, and the oscillator table at ss then failed its reference check.

`signoff sim signoff/pumice-tile.toml supply --corner tt` on ca6beb7 (schematic, 3653 CPU s, 1507 s wall):

| Run | Frequency (GHz) | Peak deviation (%) | 50 MHz tone (%) |
|---|---|---|---|
| band 7, vtune 0.15 V, ripple | 4.083 | 2.089 | 2.053 |
| band 7, control | 4.082 | 0.0046 | |
| band 0, vtune 0.30 V, ripple | 2.130 | 1.668 | 1.645 |

The CI run of 885a2a2 read 2.104% at tt. The band 7 oscillator run inside that bench spanned 4.141 to
5.926 GHz over 0.15 to 0.45 V. The oscillator table of band 7 at ss on ca6beb7 stopped on "reference not
settled before the first level (2.009 mV)", so neither the range rows at ss and ff nor the supply bench at
ss and ff were run on it.

The ring's tail current is ten times the current into dn, which is the fixed part from NPF (a copy of
the reference's NPR), plus the tune part from NPT9, less the vc_mid part through NM7. We traced the
oscillator's own path from vdd with a small-signal run of the cell alone (schematic): the ring replaced by
a 0.12 V source on vrs, the hold released, the switched capacitors replaced by their 1/(2·C·fref)
resistor, and the 50 MHz current in vrs taken as a share of its DC value for 20 mV on vdd. On the cell
before this repair it read 2.4 to 2.9% at tt (vtune 0.15 to 0.45 V), against 1.56% of fitted FM measured
on the oscillator's pin alone, so the frequency moves about 0.6 times as much as the current. These are
estimates of the path, not figures of the row. Leaving one group of devices at a time on the rippled
vdd, and the rest on a clean one, gave at tt:

| Group left on the rippled vdd | Current ripple (%) |
|---|---|
| everything | 2.4 to 2.9 |
| reference: NPR, NPF, the servo amplifier and NPF's gate filter | 1.8 to 2.8 |
| tune mirror NPT8 and NPT9 | 0.4 to 0.8 |
| pbias and its copies | 0.2 to 0.35 |
| tail servo's PMOS devices | 0.1 |
| V-to-I followers NPT1, NPT2, NPM1, NPM2 | under 0.04 |

Most of it is NPF's gate. The reference servo leaves g with 12% of the vdd ripple at 50 MHz (g is the
output of an amplifier with NMOS loads), and the 130 MHz filter to f3 passes most of that to NPF.

## What ca6beb7 built

- NPR, NPF, NPT8 and NPT9 each have a cascode (l = 42 nm, nfin 32) with its gate on vcas, two PMOS diodes
  (nfin 32) below vdd at 10 µA, with 0.3 pF from vcas to vdd. At 21 nm the cascodes gave about half the
  rejection.
- NPR and NPF are nfin 32, so NPR stays saturated in the 0.12 V its cascode leaves at ss.
- A weak switch (NCH) pulls vcas low while the ring is held, so the reference can slew through NPRC at
  start-up.

The small-signal current ripple of that cell, for 20 mV at 50 MHz, was:

| Corner | vtune 0.15 V | 0.30 V | 0.45 V |
|---|---|---|---|
| tt | 2.29% | 1.93% | 1.77% |
| ss | 2.08% | 1.91% | 1.91% |
| ff | 3.07% | 2.16% | 1.76% |

against 2.86, 2.52, 2.38% (tt), 3.18, 3.03, 3.05% (ss) and 3.56, 2.65, 2.27% (ff) before.

## Attempts

Each was judged by the same small-signal run and by vco_start's bias-ramp run at ss in band 0, whose
reference nodes must move less than 1 mV between 40 to 50 and 50 to 60 ns.

| vcas and NPF's gate filter | Current ripple at tt, ss, ff (%) | Start-up at ss |
|---|---|---|
| 45 kΩ·rspread from vdd, 10 µA sink, 2 pF to vdd; filter 0.2 pF | 0.33 to 0.52, 0.64 to 0.94, 0.70 to 0.75 | vcas needed about 90 ns after the bias came up and the ring latched |
| two PMOS diodes, 0.3 pF; filter 0.2 pF | 0.41 to 0.56, 0.75 to 0.94, 0.68 to 0.74 | NPR could not slew xs through its cascode until vcas was down, so xs reached 0.23 V by 60 ns |
| as above with NCH; NPR and NPF nfin 8, filter 0.1 pF | 0.54 to 0.62, 0.66 to 0.87, 0.85 to 1.10 | NPR in triode, g moved 0.15 V after the hold, reference moved 14.5 mV |
| NPR and NPF nfin 32, filter 0.1 pF | 0.51 to 0.58, 0.62 to 0.84, 0.89 to 1.19 | f3 moved 5.7 mV |
| filter 0.05 pF | 0.90 to 1.0, 0.59 to 0.76, 1.1 to 1.7 (at nfin 8) | f3 moved 5.2 mV |
| filter 0.02 pF, as in ca6beb7 | 1.77 to 2.29, 1.91 to 2.08, 1.76 to 3.07 | f3 moved 0.55 mV, passes |

The start-up runs were made on that one case alone, not on all four of vco_start, and not at tt or ff.
The small-signal estimate of 1.8% against 2.4% at tt promised more than the supply bench then showed
(2.089% against 2.104%), so the estimate leaves out part of the path, most likely the switched
reference's own response at 50 MHz, which the resistor in its place does not have.

So the cascodes work on their own devices, and a filter slow enough to make NPF's gate follow vdd at 50 MHz brings the path to
0.5 to 1%, but that filter's three-section ladder settles in about five of its time constants after g
moves at the hold's release, too slow for the start-up check. The next attempt is to take the ripple out
of g itself, or to bypass the filter's resistors until the reference servo has settled, with a second
threshold on the hold's count node.
