# Bias block's disabled operating point at ff

The tap bench (benches/bias_taps.sp) also took an operating point with en low. At ff (0.735 V, −40 °C)
that second operating point stopped on "Timestep too small; trouble with node iref", even with a 1 TΩ
shunt on every node. Because the model bench reads the taps from that deck, the failed second operating
point voided the whole model bench at ff. The disabled check now stands in its own deck,
benches/bias_off.sp, and the tap deck takes the enabled operating point alone.

## Cause

The reference current was not the problem: iref always flows through RN, NIRC and NIR, whatever en is.
The node named in the message is only the first one that ngspice lists, and every node of the failed
solution was NaN. A sweep of en from vdd down to 0 converged to 0.255 V and then failed. A transient
with en falling showed the midpoints of the output cascodes (dcp, dldo, dvco, dtap, dtim, dcmp) left
between two off devices, since NPE pulls pb and through RS also vcp to vdd. Each sits at whatever the
leakage gives, near 0.72 V. With a 10 MΩ resistor from those six nodes to vdd in a copy of the netlist
the operating point converged at ff. The same resistor on pd, on tc or on the output ports did not help.

## Fix

Six PMOS switches (NPZ1 to NPZ6, nfin 1, gate en) tie the midpoints to vdd while en is low and are off
while it is high. benches/bias_off.sp also prints its finish line now, without which the runner rejected
even a converged run.

`benches/bias_off.sp` on the schematic (bias block alone, outside signoff with
pumice.spice.Corner.from_limits) now converges at every corner:

| Corner | ib_cp, ib_ldo, ib_vco off (nA) | vc_hi off (mV) |
|---|---|---|
| tt | 0.60 | 0.025 |
| ss | 16.8 | 0.83 |
| ff | 0.010 | 0.0003 |

With en high the switches leave the block as it was. benches/bias_taps.sp, run the same way with and
without them, gives the same taps and currents at tt and ff to the printed digit, and at ss (110 °C,
where their leakage is largest) moves the taps by 0.1 mV and the output currents by 2 nA in 8.33 µA.

No bench runs bias_off.sp yet, so this check is not part of signoff.
