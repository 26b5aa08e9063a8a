# Transistor check run started with the oscillator's reference unsettled

The first ten-cycle run on transistors (loop bench at tt) started from the operating point, where the oscillator's switched-capacitor reference is far from its running value. The ring ran near 1.7 GHz for the first divisions, vtune climbed from 0.27 to 0.41 V, and the phase errors paired to the nearest reference edge had no useful sign (0% of cycles judged corrected). The division counts were right (16, 13, 13, 15, 11, 14 against the loaded words). The loop bench now reads the reference's settled node voltages from the corner's oscillator run and starts the loop with them as .ic, so the ring starts at the preset frequency.
