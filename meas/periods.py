"""Division checks: output periods measured in input cycles."""

import numpy as np


def cycles_per_period(in_edges, out_edges):
    """Input edges that fall inside each output period, [out[k], out[k+1])."""
    in_edges, out_edges = np.sort(np.asarray(in_edges, float)), np.asarray(out_edges, float)
    if out_edges.size < 2:
        raise ValueError("need two output edges or more")
    if np.any(np.diff(out_edges) <= 0):
        raise ValueError("output edges must rise in time")
    if in_edges.size == 0 or in_edges[0] > out_edges[0] or in_edges[-1] < out_edges[-1]:
        raise ValueError("input edges must span the output edges")
    index = np.searchsorted(in_edges, out_edges, side="left")
    return np.diff(index)


def wrong_periods(in_edges, out_edges, ratio):
    """How many output periods do not span exactly `ratio` input cycles."""
    if ratio < 1 or int(ratio) != ratio:
        raise ValueError(f"ratio must be a whole number, not {ratio!r}")
    return int(np.count_nonzero(cycles_per_period(in_edges, out_edges) != ratio))
