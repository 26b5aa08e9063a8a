import numpy as np


def phase_errors(ref_edges, div_edges, period):
    """Div edge minus its reference edge, with the reference cycle of each; a gap in the cycles is a slip."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < 2 or len(div_edges) < 2:
        raise ValueError("too few edges to pair reference and divider")
    index = np.rint((div_edges - ref_edges[0]) / period).astype(int)
    keep = (index >= 0) & (index < len(ref_edges))
    index, div_edges = index[keep], div_edges[keep]
    error = div_edges - ref_edges[index]
    return ref_edges[index], error, index
