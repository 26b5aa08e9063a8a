# supply: 0.79% of frequency deviation at tt after the bias repair, 0.70% at ss and 1.61% at ff

The supply bench now fits the ring's FM tone at 50 MHz and its second and third harmonics over four whole ripple periods at a 1 ps step, after the oscillator's reference has settled, beside a control run without ripple. `signoff sim signoff/pumice-tile.toml supply --corner tt` on the schematic at commit 87d6432 read:

| Run | Frequency (GHz) | Peak deviation (%) | 50 MHz tone (%) | vreg tone (mV) |
|---|---|---|---|---|
| band 7, vtune 0.23 V, ripple | 3.999 | 0.786 | 0.771 | 0.184 |
| band 7, control | | 0.0002 | | |
| band 0, vtune 0.30 V, ripple | 1.853 | 0.784 | 0.769 | 0.186 |
| band 0, control | | 0.0002 | | |

The limit is 0.5%. The reference nodes moved at most 0.024 mV between the two 10 ns windows before the ripple. The frequency rises with vdd in both bands, and by nearly the same fraction, so the deviation is set in the current that both bands share rather than in the ring's own rail.

`python3 -m pumice.supply_paths --paths bias,ldo tt` at commit 171e06c (schematic, band 7 at vtune 0.230 V, 4.000 GHz) puts the ripple on one block's vdd pin at a time:

| Ripple on | Peak deviation (%) | Target (%) |
|---|---|---|
| bias alone | 0.0005 | 0.1 |
| regulator alone (vreg tone 0.189 mV) | 0.018 | 0.1 |
| all pins (the signoff run above) | 0.786 | |

The design review's split run before the bias repair gave 1.04% for the bias alone, 0.06% for the regulator alone and 1.24% for all pins. What remains is the oscillator's own vdd pin (its V-to-I and reference sources), whose repair is separate from this one.

At ss and ff only one design run each was made, with the supply deck and fit of the bench at commit b5dfbe5 (schematic, band 7, ripple on every pin, no control run and no oscillator run to set vtune). At ss band 7 reaches only 3.773 GHz at vtune 0.45 V and read 0.697%. At ff vtune 0.15 V gave 3.446 GHz, not 4.0 GHz, and read 1.614%. Both rise with vdd, as at tt. The sign-off bench itself has not been run at ss or ff.
