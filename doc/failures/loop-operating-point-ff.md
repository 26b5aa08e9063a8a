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

lock_corners stays open at ff for the check run. The settling run (behavioural ring and divider) is not affected. The fix belongs in the cells: a defined start state for the divider's dynamic nodes and the ring (the oscillator's start-up kick and its reference node's DC path in the design review's E1 and E5).

The settling half of the two-run form does lock at ff. Made outside signoff with the loop bench's settling deck (band 5 at vtune 0.226 V from the ff oscillator table, 3.3 GHz fractional channel, 2 ps step because the 5 ps run at ff collapses, schematic), it ended locked with a mean phase error of -7.95 ps moving 11.4 ps a window and vtune 0.2258 V moving 0.07 mV, for 1118 CPU seconds.
