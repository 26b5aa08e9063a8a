# Check run judged DN pulses by C2 alone

In the CI run of 885a2a2 the tt check run, with its reference held back half-way, gave 9 UP and 2 DN
pulses (−1076 and −256 ps) with every division counted right, and the bench reported that neither DN
pulse moved the charge its way, so loop.locked was 0 at tt although the settling run had locked.

The check read the pump's charge from the voltage on C2 just before each pulse. The UP pulses of the
first half were 2 to 3.4 ns wide, and after them C1 (0.5 pF, 3.5 V/ns at 20 µA) keeps handing its charge
on to C2 through R2 for several nanoseconds, so C2's voltage still rose across the short DN pulses that
followed. The pump did take charge off the filter: C1 vctrl + C2 z + C3 vtune, with vctrl rebuilt from
the current through R2 (vctrl = z + R2 C2 dz/dt), falls across both DN pulses at tt and across all four
at ss, judged again on the same waveforms.

The check now judges each pulse by that sum (filter_charge in pumice/pulses.py), and a test holds it
still while C1 discharges into C2 with no pump current.
