# Operating point refused the oscillator reference preset

On a new machine the loop bench's ten-cycle transistor run at tt found no operating point (gmin and source stepping both failed) when it was started with .ic on all five nodes of the oscillator's switched-capacitor reference: xs, the amplifier output g, and the filter nodes f1 to f3. The fallback supply ramp then started the ring from nothing; its first divider edge came 18 ns late, vtune ran to 0.40 V and only 17% of the cycles were corrected the right way, so the check failed. The same deck had converged in the rehearsal with presets that differed by a few millivolts.
With the switches frozen at the operating point, the reference amplifier's DC loop wants g near vdd, so forcing both its input (xs) and its output (g) over-constrains it. Left without g, or without xs, the operating point converged. A 10 ns run with xs, f1, f2 and f3 preset and g left to the operating point started the ring at 3.3 GHz and held it, with g at 0.313 V against 0.297 V settled; leaving xs free instead let it charge to vdd and the ring slowed to 2.2 GHz within 10 ns. The loop and integer benches now preset xs, f1, f2 and f3 only.
