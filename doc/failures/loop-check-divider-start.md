# Check run started a cycle away from lock

Once the operating point converged again, the loop bench's ten-cycle transistor run at tt counted all nine divisions right but judged only 40% of the corrections to go the right way. The divider's first division from the operating point lasted 30.6 ring cycles (its state there is a DC solution of dynamic logic, and the modulator's word was still 0), and the next one carried the modulator's reset word, 16. Against a reference that ran from a fixed 0.6 ns, the divider fell 1.2 to 1.9 ns behind, more than a quarter of a cycle. The tri-state PFD then pumped up for most of each cycle, which was right for a divider that had lost a cycle, but paired to the nearest reference edge the errors read as early, so the direction check failed. In the rehearsal the divider's first division had happened to be regular, and .ic on the word bits showed the count of that first division changing with the word held at the operating point (30 counts with 0 or 16, 15 with 13).
The check run now finds the divider's first two edges by two short runs from the same operating point, the first with no reference and the second with a lone reference edge 100 ps ahead of the first divider edge, and puts that lone edge and the periodic reference 100 ps ahead of the first and second divider edges (pumice/bench.py, aligned_check). It is judged from the periodic reference's first edge on. The block swaps use the same start.
