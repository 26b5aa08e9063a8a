# Check run judged against the nearest reference edge after a lost cycle

Once the operating point converged again, the loop bench's ten-cycle transistor run at tt counted all nine divisions right but judged only 40% of the corrections to go the right way. The divider's first division from the operating point lasted 30.6 ring cycles (its state there is a DC solution of dynamic logic, and the modulator's word was still 0), and the next one carried the modulator's reset word, 16. The divider fell 1.2 to 2.5 ns behind a reference that runs from 0.6 ns, that is, it lost a cycle. The tri-state PFD then pumped up in every cycle, which is the right way for a divider that is late, but the check paired each divider edge with the nearest reference edge and read most of those edges as early. In the rehearsal the first division had happened to be regular; with .ic on the word bits the count of that first division changed with the word held at the operating point (30 counts with 0 or 16, 15 with 13).

Two ways of starting the check run at the divider's own first edges were tried and dropped. A lone reference edge ahead of the first divider edge, made by a second pulse source in series with the reference's, broke the operating point again, also with that source held at 0 V. A single PWL source fixed that, but the periodic reference then started only after the divider's long first division, and for those 10 ns the oscillator's switched-capacitor reference, which runs on ref_clk, was not clocked: the ring fell from 3.3 to 1.6 GHz at a constant vtune (block swap stage 7).

The check now keeps the reference running from 0.6 ns and judges each cycle against the pulse that an ideal tri-state PFD makes from the same reference and divider edges (pumice/pulses.py, pfd_pulses and correction_sign): an UP pulse must raise the charge on C2 and a DN pulse lower it. Within half a cycle of lock this is the old test; beyond it, it follows the PFD's own pairing, so a divider that has lost a cycle must still be pulled back by UP pulses. tests/test_lock.py holds a lost-cycle record in which the nearest-edge pairing reads several edges as early and the PFD pulses are all UP.
