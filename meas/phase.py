"""Phase error of the divider against the reference, cycle by cycle."""

import argparse
import math
import sys

import numpy as np

from meas.edges import crossings, read_wrdata


def _edge_times(edges, name):
    edges = np.asarray(edges, float).ravel()
    if edges.size == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges are not all finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must rise in time")
    return edges


def phase_errors(ref_edges, div_edges, period):
    """Divider edge minus reference edge for every reference edge, in seconds.

    Each reference edge is paired with the nearest divider edge within half a
    period, so a positive error means the divider is late. Returns
    (reference edge times, errors).
    """
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    ref = _edge_times(ref_edges, "reference")
    div = _edge_times(div_edges, "divider")

    # nearest divider edge
    index = np.searchsorted(div, ref)
    before = div[np.clip(index - 1, 0, div.size - 1)]
    after = div[np.clip(index, 0, div.size - 1)]
    nearest = np.where(after - ref < ref - before, after, before)
    error = nearest - ref

    # reference edges outside the divider run are dropped, a gap inside it is not
    paired = np.abs(error) <= period / 2
    outside = (ref < div[0]) | (ref > div[-1])
    lost = ~paired & ~outside
    if np.any(lost):
        raise ValueError(f"no divider edge within half a period of the reference edge at {ref[lost][0] * 1e6:.6g} us")
    if not np.any(paired):
        raise ValueError("no reference edge has a divider edge within half a period")
    if np.any(np.diff(nearest[paired]) == 0):
        raise ValueError("a divider edge pairs with two reference edges")
    return ref[paired], error[paired]


def settling_time(times, errors, band, after):
    """First time at or past `after` from which |error| stays within band to the end, or None."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError("times and errors need the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("times and errors must be finite")
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band must be positive, not {band!r}")
    if not math.isfinite(after):
        raise ValueError(f"after must be finite, not {after!r}")

    late = np.nonzero(times >= after)[0]
    if late.size == 0:
        return None
    outside = late[np.abs(errors[late]) > band]
    if outside.size == 0:
        return float(times[late[0]])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def mean_frequency(edges, start, stop):
    """Mean frequency of a clock from its rising edges inside [start, stop].

    Counts the whole periods between the first and last edge in the window,
    so the answer does not depend on where the window cuts a period.
    """
    edges = _edge_times(edges, "clock")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"the window [{start!r}, {stop!r}] is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} clock edges in the window, three or more are needed")
    if edges[0] > start or edges[-1] < stop:
        raise ValueError("the clock edges do not cover the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.phase",
                                     description="Phase error of the divider (second vector) against the reference (first vector).")
    parser.add_argument("file", help="wrdata file holding the reference and divider clocks")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, the threshold is half of it")
    parser.add_argument("--period", type=float, default=20e-9, help="reference period in s")
    parser.add_argument("--band", type=float, required=True, help="settling band in s")
    parser.add_argument("--after", type=float, default=0.0, help="settling is sought from this time on, in s")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise ValueError(f"vdd must be positive, not {args.vdd!r}")
        t, columns = read_wrdata(args.file)
        if len(columns) < 2:
            raise ValueError(f"{args.file}: needs the reference and divider vectors")
        ref = crossings(t, columns[0], args.vdd / 2, "rise")
        div = crossings(t, columns[1], args.vdd / 2, "rise")
        times, errors = phase_errors(ref, div, args.period)
        settled = settling_time(times, errors, args.band, args.after)
        if settled is None:
            raise ValueError(f"the phase error never stays within {args.band * 1e12:g} ps")
        tail = errors[times >= settled]
        figures = {
            "cycles": times.size,
            "phase_error_final_ps": errors[-1] * 1e12,
            "phase_error_settled_rms_ps": math.sqrt(np.mean(tail ** 2)) * 1e12,
            "phase_error_settled_max_ps": np.max(np.abs(tail)) * 1e12,
            "settling_us": settled * 1e6,
        }
        if not all(math.isfinite(value) for value in figures.values()):
            raise ValueError("a figure is not finite")
    except ValueError as error:
        print(f"meas.phase: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
