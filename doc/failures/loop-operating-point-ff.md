# Loop operating point at ff: divider and ring have none

The ten-cycle check run at ff (0.735 V, -40 °C) finds no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail. We bisected it on short decks (loop bench deck at ff, 20 ps runs, schematic, band 5 at vtune 0.226 V):

| Deck | Operating point |
|---|---|
| every block on transistors, presets as .ic | fails |
| oscillator reference presets as .nodeset instead | fails |
| no .ic or .nodeset at all | fails |
| .nodeset on all 535 nodes from the tt operating point of the same deck | fails |
| itl1 = 1000, 50 gmin and 50 source steps | fails |
| rshunt = 1 Tohm, or gmin = 1e-10 | fails |
| oscillator behavioural, output buffer and divider on transistors | fails |
| divider behavioural, oscillator and output buffer on transistors | fails |
| oscillator and output buffer behavioural, divider on transistors | fails |
| oscillator, output buffer and divider behavioural (settling form) | converges |

So neither the TSPC divider nor the ring with its output buffer has a DC solution that ngspice finds at -40 °C, each on its own, and the presets are not the cause. The divider count bench met the same at ff and starts from a supply ramp (note "Divider count bench found no operating point at ff"). The loop's supply-ramp fallback also fails now: with the .ic presets held while vdd is 0 its operating point fails too, and a ramp with uic (no operating point) runs at a 2 ps step but the ring had not started 8 ns later, while at 6 ps it collapsed at the first reference edge.

The settling run (behavioural ring and divider) is not affected. The lasting fix belongs in the cells: a defined start state for the divider's dynamic nodes and the ring (the oscillator's start-up kick and its reference node's DC path in the design review's E1 and E5).

The settling half of the two-run form does lock at ff. Made outside signoff with the loop bench's settling deck (band 5 at vtune 0.226 V from the ff oscillator table, 3.3 GHz fractional channel, 2 ps step because the 5 ps run at ff collapses, schematic), it ended locked with a mean phase error of -7.95 ps moving 11.4 ps a window and vtune 0.2258 V moving 0.07 mV, for 1118 CPU seconds.

## Start from the settling form's operating point

A supply ramp is no start for the whole deck (note "Supply-ramp start of the whole deck at ff"): the
bias block's gate filters hold its outputs off for over 100 ns. The settling form of the same deck,
with the ring, output buffer and divider behavioural, does converge at ff (dynamic gmin stepping, with
the deck's own .ic presets), and it holds every node of the bias block, regulator, PFD, pump and filter.
Where the check run's lead-in or run proper has no operating point, the bench now:

- runs the settling form's transient operating point alone and writes every node (`start_deck`);
- keeps the nodes that the transistor deck shares with it, less those inside the ring, the output
  buffer and the divider, the nodes that they drive and the nodes the deck already presets
  (`start_conditions`, 161 nodes at ff);
- runs the transistor deck from those values with uic (`with_start`), so the ring, the buffer and the
  divider start with every node at 0 under a full supply, and the oscillator's hold keeps the ring
  still until the second or third reference edge, as from the operating point.

The time axis is that of the operating-point start, so the lead-in's timing and the reference's
hold-back are unchanged. The path is printed in the log, and tt and ss, whose operating points
converge, do not take it.

The loop bench at ff (`signoff sim signoff/pumice-tile.toml loop --corner ff`, schematic, commit
fdd18d6, preset band 4 at vtune 0.276 V) took this path for the lead-in and the check run (1 CPU s each
for the settling form's operating point). The lead-in put the reference at 3.876 ns, and the check run
counted all 8 divisions right, with PFD pulses of 7013 6111 2180 1611 1115 −654 139 876 850 702 ps. UP 8
of 8 moved the filter's charge their way, but only one DN pulse was wider than 25 ps, so the check fails
on "1 DN pulses, at least 2 needed" and loop.locked is 0 at ff (check runs 893 CPU s). The loop is still
pulling in from the start-up kick when the reference is held back (note "Check run's start-up kick at
ff"). The settling run locked at −10.1 ps and the model agreement read 15.74% (2651 CPU s, 1346 s wall
for the bench).

The settling form's start is not the same state as the operating point. At tt, where the operating
point converges, we ran the check run's lead-in both ways (schematic, outside signoff at commit
3e8b727, band 3 at vtune 0.347 V). From the operating point the ring started at 8.82 ns and the
divider's edges fell at 9.77, 14.07, 18.53 and 22.23 ns (aligned reference delay 2.380 ns). From the
settling form's operating point the ring started at 8.46 ns, the divider's output rose at 0.03 ns from
its start at 0, and its later edges fell at 9.36, 18.01 and 22.42 ns (2.212 ns). So the fallback moves
the first divisions, and its edge at 0.03 ns takes one of the two divisions that the lead-in leaves
out. It is taken only where the operating point fails, and at ff the lead-in showed no edge before
9 ns.
