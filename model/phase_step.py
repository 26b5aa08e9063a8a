import numpy as np

from model.loop import TREF, ExactDivider, Loop, MashDivider
from model.oscillator import Band

DURATION = 200e-9


def phase_step(blocks, band, trim, ctrim, vtune, n_int, frac, ref_advance_s, duration_s=DURATION,
               with_mash=True, seed=None, first_moduli=()):
    """The model's response to a reference phase step, from the start a transistor run uses.

    The loop starts with every filter node and the V-to-I at vtune, the divider's edge on the reference
    edge at t = 0, and the MASH from reset (or an exact divider by n_int + frac/65536). From the reference
    edge at t = 0 on, the reference arrives ref_advance_s earlier, so a positive step makes the divider
    late and the pump pulls up. Returns each reference edge's time and the phase error at it (divider edge
    less reference edge, in seconds), over duration_s. band is a band number of blocks.oscillator, or a
    Band made from the run's own oscillator table. first_moduli are divisions made before the MASH's
    first word reaches the divider (the reset word 16 and the pipeline of the run being matched).
    """
    ratio = n_int + frac / 65536
    divider = MashDivider(n_int, frac, first_moduli=first_moduli) if with_mash else ExactDivider(ratio)
    ring = band if isinstance(band, Band) else blocks.oscillator.band(band)
    loop = Loop(ring, blocks.pump(trim, seed), blocks.switching,
                blocks.loop_filter(ctrim), divider, vtune)
    loop.advance_reference(ref_advance_s)
    # one cycle beyond, so the divider edge paired with the last reference edge is in
    loop.run(int(np.ceil(duration_s / TREF)) + 1)
    when, error = loop.phase_errors()
    keep = when <= duration_s * (1 + 1e-9)
    return when[keep], error[keep]
