# loop: check run at tt preset at the bottom of the control range

After the wider pump trim was merged, the loop bench at tt (`signoff sim signoff/pumice-tile.toml loop --corner tt`, commit 0bd4bfa, schematic) failed lock_typical. The check run's pulses were 7755 3791 3925 3296 2853 3225 835 3038 3729 4013 ps, nine UP pulses of which only a third moved the filter's charge up, and no DN pulse, so loop.locked was 0. The settling run locked and agree_pct read 10.3%.

The preset had put 3.3 GHz in band 5 at vtune 0.155 V, at the bottom of the control range. preset_codes measured only the band that the band plan names (band 5, from a band 0 centre of 1.7 GHz that the repaired ring no longer has) and the band above it, and stopped at the first band that held the target. Band search would not leave the loop there: at tt band 4 holds 3.3 GHz at 0.242 V and band 3 at 0.347 V. At 0.155 V the start-up kick left the loop far below lock, and the reference's hold-back could not turn the pulses to DN.

preset_codes now measures the planned band and both its neighbours, and measures the next band on the side of 0.30 V before it keeps the band nearest 0.30 V. At tt the loop then runs in band 3 at 0.347 V, and the same bench (commit 6e4267a) passes: 4 UP and 4 DN pulses, every one its way, settling run locked at −17.1 ps, agree_pct 4.26%. At ss it keeps band 5 at 0.245 V and passes with 5 UP and 4 DN pulses and agree_pct 11.6%.

A check run released into lock like the power run was tried first and not kept. Its lead-in holds vctrl at vc_mid, where band 5 runs at 3.93 GHz, so the loop came out of the release 0.13 V from where 3.3 GHz needs it and gave only DN pulses (design run outside signoff at tt).
