# Supply-ramp start of the whole deck at ff

Where the whole transistor deck has no operating point, the loop runs fell back to a supply ramp (vdd
from 0 over 1 ns, the run 8 ns longer). At ff (0.735 V, −40 °C) that start stopped too, on "Timestep
too small; initial timepoint", in the check run's lead-in of the loop bench (CI run of f6be50c).

## What we saw

We reran the lead-in deck at ff outside signoff (schematic, band 5, vtune 0.2278 V from the ff oscillator
runs, 3 ns runs at 2 ps):

| Start | Operating point |
|---|---|
| vdd ramped, every other source at its full value, presets as .ic | fails, every node NaN |
| the same without any .ic or preset | fails, every node NaN |
| vdd ramped with uic (no operating point) | runs |
| vdd, iref, the enables, band, trim and gain-trim codes and the modulator's word ramped together, presets as .ic | converges |

So the ramp itself was sound, but the logic's levels and the reference current stayed at their full
values while vdd was 0. With every level in vdd raised with the supply the operating point is trivial
and converges, and `ramped` in pumice/operating_point.py now ramps them all (tests/test_power_up.py).

## Why the ramp is still no start

The ramped lead-in then ran to its end, but the ring never started. The bias block stayed off: 17 ns
into the run vref_ldo and vc_mid_vco were still at 0 and vreg at 50 mV. The output copies of the bias
take their mirror and cascode gates through 200 kΩ with 1 pF to vdd, so a supply ramp couples those
gates up with vdd, and the copies stay off until the gates discharge (128 ns at ff). vref_ldo and
vc_mid_vco pass through 200 kΩ and 8 pF (1.0 µs at ff), and the datasheet gives 12 µs from enable to
a settled regulator. The supply bench's band 0 run at ff, started the same way (each sin supply on a
ramp from −vdd), showed vref_ldo below 0.1 mV and vreg at 173 mV after 139 ns, and its check stopped
on the oscillator's reference node xs moving 26.7 mV between the two windows before the ripple.

A transistor run of a few tens of nanoseconds can therefore not start from a power-up of the bias
block. The loop's check run and the supply bench now start, where the operating point fails, from the
operating point of a behavioural form of the same deck (note "Loop operating point at ff").

## Proposed cell change

The bias block could bypass its four 200 kΩ filter resistors (RG, RG2, RF1, RF2) while the RC timer
has not yet finished (rc_done low), so that a real power-up reaches its bias in nanoseconds rather than
microseconds. This is not tried yet.
