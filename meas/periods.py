"""Division checks: output periods measured in input cycles, and means over whole periods."""

import numpy as np

from meas.power import window_mean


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


def phase_cycles(in_edges, out_edges):
    """Input cycles in each output period, from the input's phase at the output edges.

    A divider's output lags its input by its delay, which can lie within a few
    picoseconds of a whole input period and drift across it (after reset, or
    along a glide), so that plain counting between output edges reads one
    period a cycle long where none is. Here each output edge gets the input's
    phase at that time (its edge index, interpolated between input edges), and
    a period's count is the rounded difference. A fixed delay drops out, and
    on a glide the delay moves the count by the change of frequency over one
    delay, a small fraction of a cycle.
    """
    in_edges, out_edges = np.sort(np.asarray(in_edges, float)), np.asarray(out_edges, float)
    if out_edges.size < 2:
        raise ValueError("need two output edges or more")
    if np.any(np.diff(out_edges) <= 0):
        raise ValueError("output edges must rise in time")
    if in_edges.size < 2 or in_edges[0] > out_edges[0] or in_edges[-1] < out_edges[-1]:
        raise ValueError("input edges must span the output edges")
    phase = np.interp(out_edges, in_edges, np.arange(in_edges.size))
    return np.rint(np.diff(phase)).astype(int)


def wrong_periods(in_edges, out_edges, ratio):
    """How many output periods do not span exactly `ratio` input cycles."""
    if ratio < 1 or int(ratio) != ratio:
        raise ValueError(f"ratio must be a whole number, not {ratio!r}")
    return int(np.count_nonzero(cycles_per_period(in_edges, out_edges) != ratio))


def window_miscounts(in_edges, out_edges, ratio, start, stop):
    """Output periods inside [start, stop] that are wrong or missing.

    A divider that runs right puts an output edge every `ratio` input edges, so
    a window of n input edges holds at least n // ratio - 1 whole output
    periods. Each period short of that counts as a miscount beside every
    period of the wrong length, so an output that stops part-way fails.
    Returns (miscounts, whole periods seen).
    """
    if ratio < 1 or int(ratio) != ratio:
        raise ValueError(f"ratio must be a whole number, not {ratio!r}")
    in_edges, out_edges = np.asarray(in_edges, float).ravel(), np.asarray(out_edges, float).ravel()
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"the window [{start!r}, {stop!r}] is empty")
    if not (np.all(np.isfinite(in_edges)) and np.all(np.isfinite(out_edges))):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(in_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise ValueError("edges must rise in time")
    if in_edges.size == 0 or in_edges[0] > start or in_edges[-1] < stop:
        raise ValueError("input edges must span the window")

    inputs = np.count_nonzero((in_edges >= start) & (in_edges <= stop))
    expected = max(inputs // int(ratio) - 1, 0)
    outs = out_edges[(out_edges >= start) & (out_edges <= stop)]
    seen = cycles_per_period(in_edges, outs) if outs.size >= 2 else np.zeros(0, int)
    wrong = int(np.count_nonzero(seen != ratio))
    return wrong + max(expected - seen.size, 0), int(seen.size)


def counts_right(in_edges, out_edges, ratio, start, stop, least=2):
    """True when the window holds at least `least` whole periods and none is wrong or missing."""
    miscounts, seen = window_miscounts(in_edges, out_edges, ratio, start, stop)
    return miscounts == 0 and seen >= least


def mean_over_periods(t, wave, edges, stop, count):
    """Time average of a sampled waveform over the last `count` whole periods of `edges` that end by `stop`.

    A ripple at the rate of the edges averages out, so a slow drift of the
    waveform shows under it.
    """
    t, wave, edges = (np.asarray(values, float).ravel() for values in (t, wave, edges))
    if t.size < 2 or wave.shape != t.shape:
        raise ValueError("t and wave need the same length, two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave)) and np.all(np.isfinite(edges))):
        raise ValueError("times, values and edges must be finite")
    if np.any(np.diff(t) < 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("time and edges must rise")
    if count < 1 or int(count) != count:
        raise ValueError(f"count must be a whole number from 1, not {count!r}")
    ends = edges[edges <= stop]
    if ends.size < count + 1:
        raise ValueError(f"{max(ends.size - 1, 0)} whole periods end by {stop:g} s, {count} are needed")
    start, end = ends[-int(count) - 1], ends[-1]
    if start < t[0] or end > t[-1]:
        raise ValueError("the periods lie outside the waveform")
    return window_mean(t, wave, start, end)
