# V-to-I pole bench: a level that read the reference's ripple as drift

In the CI run of bd9d149 the model bench at ff stopped on its V-to-I step at 0.15 V (benches/vco_vtoi.sp, band 4): "the ring current moved 1.30% of the step over the last reference cycle before it; lengthen tsettle", so every model row at ff had no figure. The same check had passed on the bank before.

## Cause

Band 4 at vtune 0.15 V runs at 2.50 GHz at ff on the bank with steps 1 to 5 grown, ten times fref, with its edges about halfway between reference edges. The bench averaged the ring current over a reference cycle from the ring edge nearest the cycle's start to the ring edge nearest its end, and near a tie those two snaps took 9 or 11 ring cycles for one reference cycle, so part of the switched-capacitor reference's 250 MHz ripple entered the level: per-cycle levels ran 181.1 to 181.6 µA, where windows on the reference's own edges read 181.1 to 181.3 µA. The current itself was settled; a run with tsettle 128 ns in place of 96 ns read 2.16%.

## Fix

A window now starts at the ring edge nearest its start and spans the whole number of ring cycles nearest its length, so every level covers the same count of ring cycles. Rerun on the same netlists, tt and ss give the poles of the CI run of bd9d149 to the digit, and ff passes with 1135, 759.9 and 718.5 MHz (CI run of 0ca0cde). A pytest case runs a synthetic ring 0.4% above ten times fref at sixteen phases, one of which the old windows failed.
