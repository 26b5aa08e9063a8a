# noise: random jitter estimate at ss misses 15 ps

The noise bench at ss (`python3 -m model.noise_bench ss 6 0.397` at commits 045cbf7 and c93f4a7, which agree to the last digit, schematic blocks, model estimate, reference loop of 4.8 MHz and 59 degrees in place of the phase-domain model's own gain) put the integrated random jitter at 3.304 GHz, 10 kHz to 100 MHz, at 23.3 ps rms against the 15 ps limit. The run before it at commit e689e90, with a longer settle before the kicks, gave 23.4 ps.

| Source | ps rms |
|---|---|
| regulator output into the ring's supply sensitivity (5.05 GHz/V) | 19.0 |
| ring tail and the V-to-I mirror that drives it | 10.6 |
| bias, vc_mid (2.73 GHz/V) and ib_vco | 6.4 |
| ring node devices, through the impulse sensitivity function | 3.8 |
| MASH 1-1-1 quantisation | 3.7 |
| filter R2, R3 and trim switches | 1.1 |
| pump, both sources on for the reset pulse and the MASH's phase error | 0.6 |

Two causes carry most of it.

- The regulator copies the tap string's noise on vref_ldo to vreg with a gain of 2 (0.6k/0.6k divider), giving 110 nV/rtHz on vreg at 10 MHz. The same deck with a noiseless vref_ldo gives 14 nV/rtHz, and the regulator's share then falls from 19.0 to 2.5 ps. The vc_mid tap reaches the ring's reference with 69 nV/rtHz in the same way. The RC filters on the copies of vref_ldo and vc_mid that feed the regulator and the oscillator (pole near 100 kHz), which the bias block does not have yet, remove both contributions above the loop bandwidth.
- The ring's tail copies the V-to-I output at 1:10 from the diode on dn, so the noise of the four devices on dn reaches the ring ten times over. With dn held noiseless the tail's share falls from 10.6 to 3.2 ps. A smaller mirror ratio or source degeneration in the mirror would cut it. A filter on dn would not serve, because dn is in the tuning path and the V-to-I pole must stay at 100 MHz or above.

Both split figures come from the e689e90 run's decks, run again by hand in its folder (regulator with an ideal 0.25 V reference through a noiseless resistor, tail frozen deck with dn held at its transient mean), not from a committed bench. With the two reference filters alone the sum of the shares would be about 12 ps, and with the mirror cut as well about 7 ps. Those figures are arithmetic on the run's spectra, not runs of changed circuits.
