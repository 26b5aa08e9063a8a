# Doubled wire loads: runs that gave no figure

`make wireload` runs every bench with wireload = 2 (run A at a45b2ae; reruns B at ss and C at tt at 2a29594, and D at ff at 8dcc53d, all on 2026-12-23, schematic). Five runs gave no figure or a different verdict at first. Their causes are the benches', except where said.

- **PFD deck at ss (model and loop benches, run A).** The PFD delay deck aborted on a last time step of 2.5e-24 s, because its stop lay on the 2 ps step grid. That voided the whole model bench at ss and the loop bench's agreement at ss. The deck now stops half a picosecond off the grid (note "PFD sweep point stopped on its last time step"), and run B gave every model figure at ss and the agreement.
- **Loop check run at tt (run A).** The transistor check run's 24 ns lead-in showed three divider edges, since its first two divisions ran 9.8 and 7.9 ns from the divider's operating-point state and the modulator's reset word. The bench needs two edges after the first two to align the reference. The lead-in now runs again for 32 ns when it shows fewer than four edges. With that, run C reached the check run proper, which still fails: its first pulses are 7.7 and 7.6 ns UP from the same long divisions, the loop is still pulling in when the reference is held back, and no DN pulse appears. So lock_typical and lock_corners read 0 at tt with doubled loads, while the settling run locks (−15.6 ps). This is the same failure as at ff with normal loads. The check run's start, with the oscillator answering the held-back reference through its current path, is carried by the pending lock_corners row.
- **Power run at tt (run A).** The integer bench's 4.0 GHz transistor run, released into lock after its forced lead-in, still showed PFD pulses of 311 to 383 ps in its averaging window, over the bench's 200 ps bound. So the bench printed no power figure. The doubled loads add a few µW of C V² f against 0.88 mW. The run's fixed length is the limit, as in note "Power run at 4.0 GHz still pulling in".
- **Filter noise deck at ff (model bench, run A).** The jitter estimate's filter .noise deck found no operating point (trouble with node ctrim0), so ff had no jitter figure at wireload 2, and signoff voided the whole model bench at ff for the ngspice failure it printed (note "Noise estimate at tt and ff voided the model bench"). The open trim slices' plates are held only by off devices. A `.nodeset` of them gave NaN; a noiseless 1 TΩ from each plate to vdd repaired the deck (that note). The model bench now makes its noise estimate at ss alone, as in CI, and run D (`make wireload` at 8dcc53d, model bench at ff) gave every model row its figure at ff with doubled loads.
- **Supply bench at ff.** This one gains a figure at wireload 2. The control run reads 0.0386% against its 0.05% bound, where it reads 0.0526% with normal loads, so the bench gives 2.997% at ff.
