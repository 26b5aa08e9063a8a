# Mismatch offsets moved by a cell added ahead of the pump

pumice/mismatch.py gave every FinFET line of the cells file a threshold offset taken from one generator seeded with the seed's number, in netlist order. A device's offset was therefore set by its position in the file, and any device added ahead of it moved it onto another draw. The oscillator's V-to-I buffer subcircuit (vtoi_buffer, 23 devices) comes ahead of the PFD and the pump in the netlist. In a CI run of that change on a branch that did not land (ff94eb8, schematic), seed 1 gave the pump and the PFD other offsets, and the integer bench changed as follows:

| Corner | static_phase_error, landed draws (CI run of 0ca0cde) | static_phase_error, trial |
|---|---|---|
| tt | 1.12 ps | 17.74 ps |
| ss | 1.36 ps | no figure |
| ff | 0.28 ps | no figure |

The limit is 25 ps. In the trial the quiet lead-in of the run near 0.16 V (seed 1) moved vtune by 2.3 mV in 24 ns. The pump and the PFD cells were the same as on the landed draws.

## Fix

Each offset is now drawn from a generator of its own, keyed by the seed, the name of the subcircuit that holds the line and the device's own name, both lower-cased (`np.random.default_rng([seed, crc32(subckt), crc32(device)])`). Lines outside any subcircuit take an empty subcircuit name. An offset no longer depends on any other cell, and a device keeps its offset when lines are added, removed or reordered elsewhere. A subcircuit instanced several times still carries one offset per netlist line, shared by its instances, so `make mismatch` flattens the divider first as before. Two FinFET lines of one name in one subcircuit are refused, since they would share a draw.

Every seeded figure moved onto new draws with this change. The CI run of e080b58 reads static_phase_error 2.85, 3.99 and 2.22 ps at tt, ss and ff, and vtune's tone at the worst of eight pump seeds −96.0, −90.8 and −98.5 dBc. The datasheet's mismatch section (PFD timing and divider counts, seeds 1 to 8) was made again by `make mismatch` on the keyed draws.

The spur figure itself is set by the ring's own sideband, 50 dB or more above vtune's tone, and the power row's run carries no offsets, so neither moved with the draws.

## Integer bench with keyed draws

`signoff sim signoff/pumice-tile.toml integer --corner tt` (then ss and ff) at 8f6a254, schematic netlists. The cells and benches are those of 0ca0cde, so the plan of ratio and band is the same and only the draws differ:

| Corner | Near 0.16 V, seed 1 | Near 0.30 V, seed 2 | Near 0.44 V, seed 3 | static_phase_error | Bench CPU, wall |
|---|---|---|---|---|---|
| tt | 0.11 ps | −3.15 ps | −0.52 ps | 3.148 ps | 1564 s, 1079 s |
| ss | −0.45 ps | −4.47 ps | −1.24 ps | 4.473 ps | 1000 s, 1040 s |
| ff | 0.10 ps | −1.52 ps | −1.17 ps | 1.519 ps | 1181 s, 1782 s |

Every static phase error run locked and took its figure. The power run, made at tt alone, read 0.8819 mW, as in the CI run of 0ca0cde, with its PFD pulses within 113 ps over the window. The wall times are long because other simulations held most of the machine's run slots.

## Why vtune moved in the lead-in

The integer bench draws its offsets on the settling form's cells file, from which the oscillator, the output buffer and the divider are taken out, so an extra draw ahead of the PFD can only come from a subcircuit that stays in that file. We emulated the trial on the landed netlist with the old sequential draws and extra normals taken right after the regulator's devices, where the oscillator stood, and reran the tt lead-in of the run near 0.16 V (seed 1, ratio 9, band 2, vtune 0.1706 V) outside signoff on the schematic netlists of 8f6a254. With 13 extra draws vtune moved 0.05 mV in 24 ns, with 23 it moved 1.1 mV, and on the landed draws −0.008 mV. The trial's own netlist was not at hand, so the 23-draw shift stands in for it and gives half of the trial's 2.3 mV. Under the 23-draw shift the PFD's operating point comes up with DN at vdd while both inputs are low, so the pump sinks from vctrl from time zero until the first divider edge resets the PFD at 4.3 ns. vctrl falls 2.4 mV in that time and vtune 1.6 mV, and vtune then rises to 1.1 mV above its start by 24 ns. The PFD's shifted offsets alone give 0.71 mV, the pump's alone 0.03 mV and both together 1.12 mV. Within the PFD, the DN flip-flop's offsets are needed (with them taken back to the landed draws vtune moves 0.015 mV) but are not enough on their own (−0.04 mV, and −0.04 mV with the UP flip-flop's as well), and leaving out the output stages or the reset chain still gives 0.71 to 1.02 mV. So the drift is not a static net current from one device. It is the state in which the PFD's latches come out of the operating point, which the offsets of several of its devices decide together. The run proper starts from an operating point of the same netlist, so it would begin with the same pulse, but it was not rerun under the shifted draws and the trial's 17.74 ps is not reproduced here. Keyed draws stop an unrelated cell from changing that state, but a seed can still start the PFD with DN or UP on. The bench gives no defined PFD state at the operating point, and none was tried here.
