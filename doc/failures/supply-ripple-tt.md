# supply: 0.79% of frequency deviation at tt after the bias repair

The supply bench now fits the ring's FM tone at 50 MHz and its second and third harmonics over four whole ripple periods at a 1 ps step, after the oscillator's reference has settled, beside a control run without ripple. `signoff sim signoff/pumice-tile.toml supply --corner tt` on the schematic at commit 87d6432 read:

| Run | Frequency (GHz) | Peak deviation (%) | 50 MHz tone (%) | vreg tone (mV) |
|---|---|---|---|---|
| band 7, vtune 0.23 V, ripple | 3.999 | 0.786 | 0.771 | 0.184 |
| band 7, control | | 0.0002 | | |
| band 0, vtune 0.30 V, ripple | 1.853 | 0.784 | 0.769 | 0.186 |
| band 0, control | | 0.0002 | | |

The limit is 0.5%. The reference nodes moved at most 0.024 mV between the two 10 ns windows before the ripple. The frequency rises with vdd in both bands, and by nearly the same fraction, so the deviation is set in the current that both bands share rather than in the ring's own rail. The regulator passes 0.18 mV of the 20 mV (41 dB) and the filtered bias taps carry under 6 µV, so the remaining path is the oscillator's own vdd pin (its V-to-I and reference sources), whose repair is separate from this one.

Before the bias repair the same split run in the design review gave 1.24% at band 7 with the bias path alone at 1.04%.
