# noise: random jitter at ss on the repaired ring misses 15 ps

The noise budget at ss on the repaired ring (`python3 -m model.noise_bench ss model` at commit c9a8783,
schematic blocks, model estimate on the phase-domain model's own loop gain) puts the integrated random
jitter of the 3.3 GHz fractional channel, 10 kHz to 100 MHz, at 38.4 ps rms against the 15 ps limit. The
model's calibration puts the channel in band 5 at vtune 0.245 V, trim code 8 and ctrim 0, with a bandwidth of
4.88 MHz and 58.9 degrees of margin. The ring runs at 3.385 GHz there on the noise bench's own loads.

| Source | ps rms |
|---|---|
| ring tail current, from the oscillator's reference, V-to-I and 1:10 mirror | 37.9 |
| ring node devices, through the impulse sensitivity function | 4.8 |
| MASH 1-1-1 quantisation | 3.6 |
| filter R2, R3 and trim switches | 1.9 |
| bias block, through the oscillator's ibias and vc_mid inputs | 0.86 |
| pump, both sources on for the reset pulse and the MASH's phase error | 0.59 |
| regulator output (0.555 GHz/V on vreg) | 0.29 |

The filtered vref_ldo and vc_mid copies did their job: the regulator and bias shares, 19.0 and 6.4 ps before
the repair, are now below 1 ps. The tail current carries 160 pA/rtHz at 10 MHz on 311 uA, and the ring moves
7.42 GHz/mA with it, so the tail is a white frequency noise of about 1.2 kHz/rtHz across the loop's bandwidth.
Parted by element at 10 MHz (power sums, pA/rtHz at the tail):

| Group | 1 MHz | 10 MHz |
|---|---|---|
| RF1 to RF3, 50 kohm each between the reference amplifier and the copy NPF | 143 | 134 |
| reference amplifier, NPR and the switched capacitors | 38 | 60 |
| servo of the mirror's drain (NE0 to NE2, NPL1, NPL2, level shifters, RV) | 33 | 31 |
| copies into dn (NPF, NPT9, NM7) | 32 | 28 |
| V-to-I tune branch | 32 | 30 |
| V-to-I centre branch | 27 | 25 |
| ND, NC and the ten sink copies | 28 | 28 |

The three filter resistors dominate. Their thermal noise sits on NPF's gate below their 130 MHz poles, and
the ten-fold mirror multiplies NPF's current. Every other group is a branch of about 30 uA whose noise the
mirror also multiplies by ten. The cell is the oscillator's, so the changes are costed in the bench rather
than drawn (the notes "reference copy filter at 1 kohm leaves the reference unsettled" and "V-to-I
branches at four times the current still miss 15 ps").
