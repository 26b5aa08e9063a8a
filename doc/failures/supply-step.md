# Supply bench's fitted deviation moves at a 4 or 5 ps step

To cut CPU time we ran the supply bench's three transistor runs at longer steps than 1 ps. Every step ran through, but the fitted deviation moved with the step, so the step is set by the control run's floor, not by 50 steps of the ring's cycle (4.8 ps at 4.15 GHz).

The runs at tt (schematic, the bench's decks with only the step changed, fitted by the bench's own supply_fit):

| Step | Band 7, ripple (%) | Move from 1 ps (%) | Control run (%) | Band 0, ripple (%) | CPU a run (s) |
|---|---|---|---|---|---|
| 1 ps | 2.1039 | | 0.0029 | 1.8110 | 457 to 494 |
| 3 ps | 2.1016 | −0.0023 | 0.0029 | 1.8105 | 173 to 190 |
| 4 ps | 2.1003 | −0.0036 | 0.0028 | 1.8097 | 131 to 154 |
| 5 ps | 2.0987 | −0.0052 | 0.0038 | 1.8096 | 111 to 133 |

Band 7 ran 1.5 MHz slower at 3 ps and 4.6 MHz slower at 5 ps than at 1 ps, and its deviation fell with the frequency. At 4 and 5 ps that fall is larger than the control run's 0.0029%, the fit's floor, so the bench takes 3 ps.

At 3 ps under `signoff sim` the bench read 2.102% and a control run of 0.0029% at tt (2.104% at 1 ps), 1.483% and 0.0005% at ss (1.485% in CI at 1 ps), and the bias ripple figures did not change. At ff it still gives no figure, since its control run reads 0.0529% (0.0526% at 1 ps) against 0.05%, with band 0 at 2.5211% and band 7 at 2.9332% (2.5215% and 2.9363% at 1 ps). The bench's CPU time fell from 1549 s to 643 s at tt, and took 721 s at ss and 892 s at ff.
