# CI: short benches ran out of time waiting for run slots

In the CI run of 41db6ed the filter_trim bench at ss and ff (about 10 s of work), the vco_current bench at tt (about 7 minutes) and vco_current_cold (1 s) did not finish within their limits of 10, 30 and 10 minutes. Every ngspice run of a command bench waits for one of the machine-wide run slots, and signoff starts all benches at once, so the short benches queued behind the model, loop, integer and supply runs for most of an hour. Their rows had no figure at those corners, and signoff refused the loop filter fault because its row then failed on the clean tree too.

A bench's limit counts its wait as well as its work, so the three limits are now 120 to 150 minutes, like the long benches'. The fix was checked by `signoff sim` of filter_trim at ss and of vco_current_cold on the fixed tree, not yet by a whole CI run.
