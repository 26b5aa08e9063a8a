# Phase-domain model

The model steps the loop once per reference cycle on the block tables of one corner. It is run by the model bench (`python3 -m pumice.bench model`, under signoff, from pumice/model_bench.py), which measures the tables at that corner first, so every figure it prints comes from the model fed by schematic block runs of the same corner.

The model runs no simulation. It imports nothing from pumice/, neither the benches nor the runner, and tests/test_layering.py holds it to that. The bit-exact MASH reference (model/mash.py) and the phase-error reader (model/phase.py) live here, and the benches import them from the model. The oscillator table comes from pumice/oscillator.py and the other block tables from pumice/blocks.py. They reach the model as a `Blocks` (model/blocks.py).

## Loop

- The ring phase integrates the frequency that the oscillator table gives at the V-to-I's output. The table is interpolated through every point by a monotone cubic, never fitted, and the V-to-I follows vtune with a single pole that benches/vco_vtoi.sp measures at the corner: the ring's tail current i(Vreg) after a 50 mV step of vtune, averaged over each ring cycle, gives the mean delay tau of its rise (the levels taken over whole reference cycles), and the pole is 1 / (2 pi tau), which has the same phase lag at the loop's bandwidth (pumice/filter_bench.py). The step is run at the bottom, middle and top of the control range (0.15 to 0.20, 0.30 to 0.35 and 0.40 to 0.45 V) and the model takes the slowest pole. Each run fails unless the oscillator's reference had settled before the step and the current held within 1% of the step over the reference cycle before it and the last one.
- The divider fires when the ring phase reaches the next modulus, from the bit-exact MASH 1-1-1 (model/mash.py) or from an exact fractional ratio. As in the RTL, the MASH divides by n_int for its first three divisions, and a retune changes the moduli from the fourth division after it on.
- The PFD's flops are carried across cycles, so a slip shows as a missing pairing and a long UP or DN pulse. Its outputs follow the edges by the measured delay and skew and clear after the measured reset pulse. An edge that arrives before the clear is lost.
- The pump current is I_up(vctrl) or I_dn(vctrl) from the tables at the vctrl of the pulse's start, switched after the measured delay with linear edges of the measured 10 to 90% time.
- The filter is read from the corner's netlist of the loop_filter subcircuit (pumice/filter_bench.py), its expressions evaluated with the corner's parameters: R2 (vctrl to z), R3 (vctrl to vtune), the fixed capacitors from vctrl, z and vtune to vss, and each trim slice, a capacitor whose bottom plate a T-switch (two NMOS in series on one ctrim bit, with a PMOS holding their middle node at vdd while the bit is low) takes to vss. Each slice is a capacitor in series with its switch's resistance at the operating point, closed or open, from the filter's AC runs at the ctrim codes in use and their complements (so every switch is seen in both states). The AC runs print vtune per ampere at 0.2, 10 and 50 MHz, and a code whose model impedance differs by more than 2% stops the model bench before any loop figure. The filter and the V-to-I are advanced exactly by the matrix exponential over every interval in which the pump current is linear in time. vtune is sampled 32 times a cycle.

## Figures

| Figure | How |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | L(f) from the pump current at the locked vtune, the filter impedance, the local Kvco, the V-to-I pole, 1/N and half a cycle of delay, for every ratio 8.0 to 16.0 in 0.25 steps after start-up on the corner's tables, with three sets of count phases, and after retunes to both ends of the band |
| settle_us | exact division, 200 MHz steps both ways at 2.0, 3.0 and 4.0 GHz within one band, retuned in place; time until the 64-cycle average ring frequency stays within 20 ppm, measured at the end of the window. The time runs from the reference edge at which the divider takes the new ratio for its next division and the pump the new trim. The logic reaches its first division at a new word 26 to 45 reference cycles after the FREQ write and sets the trim at least 9 cycles before it (datasheet, Control logic), so a tile that times from the write adds that latency |
| settle_mash_us, settle_mash_first_us, mash_wander_ppm | the same steps with the MASH running. settle_mash_us is printed only when every step stays within 20 ppm, and settle_mash_first_us gives the worst first entry. mash_wander_ppm is the peak wander of the 64-cycle average in lock at N = 13.2 |
| spur_dbc | integer mode, at the integer ratio whose ring sidebands are worst at the corner in model/tables/ring_sidebands.csv (`make ring-sidebands`; no figure when the table's digest of the oscillator's netlist and deck is not the run's, or its highest level there is more than 1 dB off the run's own) and the trim code start-up chose there, worst of mismatch seeds 1 to 8: at fref and at 2 fref, the modulation index of vtune's tone in lock (Kvco Vk / (k fref), from vtune's 32 samples a cycle) and that of the ring's own FM, added in magnitude since their phases are not known, and printed as 20 log(beta / 2) with both parts (spur_vtune_dbc, spur_ring_dbc) and the harmonic. The ring's part is measured by pumice/oscillator.py at the spur channel's band and locked vtune with ref_clk at 50% and 45% duty, and the worse duty is taken |

Calibration is model/calibration.py, the control logic's own arithmetic, fed with counts of the table's frequency at the bias bench's tap voltages (quantised with a first-edge phase) and with the RC timer's count from the bias bench. The RC trim aims at 0.96 of nominal R C, because the settling tail follows C2's zero. RC_TARGET = 6717 is 96 times the replica timer's 69.97 cycles at tt with nominal R and C, so tt takes code 2 (R C 1.02 of nominal), ss code 0 (1.04) and ff code 5 (0.94). The control logic carries the same GAIN_K and RC_TARGET, and the logic, the model and every transistor bench take the same code. The model bench prints the count, the code and the R C after trim.

## Use from other benches

```python
from model import figures
from pumice import blocks
from model.linear import LoopGain
from model.phase_step import phase_step

found = blocks.measure(runner, corner, vtunes, table_ghz)     # PFD, pump timing, RC timer, taps, V-to-I, filter
blocks.measure_pumps(runner, found, [trim])                   # pump tables at the codes in use
gain, vtune = figures.loop_gain(found, ratio, calibration)    # gain(f) is complex L(f), f in Hz
times, errors = phase_step(found, band, trim, ctrim, vtune, n_int, frac, ref_advance_s=50e-12)
```

`phase_step` starts every filter node at vtune with the divider's edge on the reference edge at t = 0. From that edge on the reference arrives `ref_advance_s` earlier, so a positive step gives positive phase errors (divider edge less reference edge) and a rising vtune. It returns 200 ns of per-cycle errors, and `first_moduli` sets the divisions made before the MASH's first word reaches the divider.

## Tables for the logic's bench

`make tables` runs `python3 -m pumice.tables` at tt, ss, ff and ff_hot_high, the fast and hot crossing at high supply (ff models, 0.735 V, 110 °C, R and C 0.8), where the ring runs fastest (`TABLE_CORNERS=tt` for one), and writes model/tables/oscillator_CORNER.csv (vtune_v, band0_ghz to band7_ghz, vtune 0.10 to 0.50 V) and pump_CORNER.csv (vctrl_v, then up and dn in µA for trim codes 0 to 15). The first line of each names the generator and the commit of the cells. The reader also accepts the generator's former name, python3 -m model.tables, which the committed tables carry until they are next written. A corner whose table the bench refuses is reported and left out.
