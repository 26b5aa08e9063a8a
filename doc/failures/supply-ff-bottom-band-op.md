# Supply bench's bottom band has no operating point at ff

In the CI run of 885a2a2 the supply bench's band 0 ripple run at ff stopped at its operating point
("trouble with node iref"), so the bench gave no figure at ff; the band 7 runs and the bias ripple run
converged. The bias block's disabled check fails the same way at ff (bias-disabled-op-ff.md), with the
10 µA/0.8 reference current finding no path while the block's nodes are still undecided. Not fixed yet:
a supply ramp start, as the loop benches use, or a real source impedance on iref is the next attempt.
