# noise: step sensitivities read the reference loop's transient

The noise bench took the ring's sensitivity to vc_mid and ibias from 5 mV and 2% steps, each read over 30
cycles from 14 ns after the step. The ibias step moved the ring by -36 MHz in that window, which made the bias
block's share 11.9 ps at ss (noise bench on the cells of 38db7f7, model loop gain). By the end of the next
window the ring was back at its base frequency, so the figure was the oscillator reference loop's recovery,
not its response at the offsets that matter. The tail step, read in a window that still held that recovery,
gave 14.2 GHz/mA against 7.1 GHz/mA from a settled start.

The bias block now sits inside the tail run, where .noise carries its noise through the reference loop at
every offset, and its share is parted from the oscillator's element by element (0.86 ps at ss). The step
deck keeps vtune, vreg and a 5 uA tail step, and the tail step is refused unless the window before it reads
within a tenth of the step's effect of the base frequency.
