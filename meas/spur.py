"""Reference spur of the output clock from its edge times."""

import argparse
import math
import sys

import numpy as np

from meas.edges import crossings, read_wrdata


def window_edges(edges, start, stop, least):
    """The edges inside [start, stop), which must cover it with no edge missing or doubled."""
    t = edges[(edges >= start) & (edges < stop)]
    if t.size < least:
        raise ValueError(f"{t.size} edges in the window, too few")
    periods = np.diff(t)
    typical = np.median(periods)
    if np.any(np.abs(periods / typical - 1) > 0.5):
        raise ValueError("output periods vary by more than half, an edge is missing or doubled")
    if t[0] - start > 1.5 * typical or stop - t[-1] > 1.5 * typical:
        raise ValueError("the edges do not cover the window")
    return t, typical


def spur_lines_dbc(edges, f_ref, start, stop, harmonics=3, trend=1):
    """Sideband of each reference harmonic 1..harmonics in dBc, over [start, stop).

    The window is cut down to a whole number of reference periods. The edge
    times are fitted at once with a polynomial in the edge count (degree
    `trend`: 1 is the mean period, 2 adds a steady drift of the period, as in a
    loop still correcting) and a sinusoid at every harmonic. The phase
    amplitude A of a line is 2 pi TIE / T0, and for small phase modulation its
    sideband is A / 2.
    """
    edges = np.asarray(edges, float).ravel()
    for name, value in (("f_ref", f_ref), ("start", start), ("stop", stop)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number from 1, not {harmonics!r}")
    if trend not in (1, 2):
        raise ValueError(f"trend is 1 or 2, not {trend!r}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times are not all finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")

    # whole reference periods
    cycles = math.floor((stop - start) * f_ref + 1e-9)
    if cycles < 1:
        raise ValueError("the window is shorter than one reference period")
    stop = start + cycles / f_ref
    # a missing or doubled edge would show up as a large false spur
    t, typical = window_edges(edges, start, stop, 2 * (1 + trend + 2 * harmonics))
    if harmonics * f_ref >= 0.5 / typical:
        raise ValueError("the highest harmonic is above half the output frequency")

    # joint fit of line and sinusoids
    count = np.arange(t.size, dtype=float)
    columns = [count ** power for power in range(trend + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * f_ref * t
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(design, t - t[0], rcond=None)
    period = coefficients[1]
    sines = coefficients[trend + 1:]
    tie_amplitude = np.hypot(sines[0::2], sines[1::2])
    phase_amplitude = 2 * math.pi * tie_amplitude / period
    with np.errstate(divide="ignore"):
        return 20 * np.log10(phase_amplitude / 2)


def ref_spur_dbc(edges, f_ref, start, stop, harmonics=3, trend=1):
    """Largest reference-harmonic sideband of the clock, in dBc; a line that is not finite fails."""
    lines = spur_lines_dbc(edges, f_ref, start, stop, harmonics, trend)
    if not np.all(np.isfinite(lines)):
        raise ValueError("a spur line is not finite")
    return float(np.max(lines))


def near_tones_dbc(edges, f_ref, start, stop, span=1e6, harmonics=3):
    """Largest line within span of each reference harmonic 1..harmonics, in dBc, over [start, stop).

    Lines near a harmonic but not on it (a sigma-delta's idle tone a few
    hundred kHz off f_ref) count as the reference tone. The time error of the
    edges against their mean period is weighted by a Hann window and scanned
    over each band in quarter steps of the window's resolution, and the
    largest point is refined by a parabola through its neighbours in dB, so a
    line reads within 0.1 dB wherever it falls. The window must resolve the
    span four times over.
    """
    edges = np.asarray(edges, float).ravel()
    for name, value in (("f_ref", f_ref), ("start", start), ("stop", stop), ("span", span)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    if f_ref <= 0 or span <= 0:
        raise ValueError(f"f_ref and span must be positive, not {f_ref!r} and {span!r}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number from 1, not {harmonics!r}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times are not all finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    length = stop - start
    if length * span < 4:
        raise ValueError(f"a window of {length * 1e6:.3g} us does not resolve {span / 1e6:g} MHz")
    if span >= f_ref / 2:
        raise ValueError("the span reaches half way to the next harmonic")

    t, typical = window_edges(edges, start, stop, 16)
    if harmonics * f_ref + span >= 0.5 / typical:
        raise ValueError("the highest band is above half the output frequency")

    # time error against the mean period, windowed
    count = np.arange(t.size, dtype=float)
    slope, offset = np.polyfit(count, t, 1)
    error = t - (offset + slope * count)
    weight = np.sin(np.pi * (t - start) / length) ** 2
    weighted = weight * error / weight.sum()

    def level_db(first, step, points):
        # the scan's phasors by repeated rotation, which is exact and far cheaper than one exponential each
        term = weighted * np.exp(-2j * np.pi * first * t)
        turn = np.exp(-2j * np.pi * step * t)
        amplitude = np.empty(points)
        for index in range(points):
            amplitude[index] = 2 * abs(term.sum())
            term *= turn
        with np.errstate(divide="ignore"):
            return 20 * np.log10(math.pi * amplitude / slope)

    lines = []
    step = 1 / (4 * length)
    points = int(2 * span / step) + 1
    for harmonic in range(1, harmonics + 1):
        first = harmonic * f_ref - span
        found = level_db(first, step, points)
        best = int(np.argmax(found))
        if 0 < best < points - 1 and np.all(np.isfinite(found[best - 1:best + 2])):
            low, middle, high = found[best - 1:best + 2]
            curve = low - 2 * middle + high
            shift = 0.5 * (low - high) / curve if curve < 0 else 0.0
            lines.append(max(middle, float(level_db(first + (best + shift) * step, step, 1)[0])))
        else:
            lines.append(float(found[best]))
    return np.array(lines)


def near_tone_dbc(edges, f_ref, start, stop, span=1e6, harmonics=3):
    """The largest of near_tones_dbc, and the harmonic it lies at; a line that is not finite fails."""
    lines = near_tones_dbc(edges, f_ref, start, stop, span, harmonics)
    if not np.all(np.isfinite(lines)):
        raise ValueError("a tone is not finite")
    worst = int(np.argmax(lines))
    return float(lines[worst]), worst + 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.spur",
                                     description="Reference spur of an output clock over a settled window.")
    parser.add_argument("file", help="wrdata file holding the output clock")
    parser.add_argument("--column", type=int, default=0, help="vector of the clock in the file, from 0")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, the threshold is half of it")
    parser.add_argument("--f-ref", type=float, default=50e6, help="reference frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window end in s")
    parser.add_argument("--harmonics", type=int, default=3, help="reference harmonics to look at")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise ValueError(f"vdd must be positive, not {args.vdd!r}")
        t, columns = read_wrdata(args.file)
        if not 0 <= args.column < len(columns):
            raise ValueError(f"{args.file}: no vector {args.column}")
        edges = crossings(t, columns[args.column], args.vdd / 2, "rise")
        lines = spur_lines_dbc(edges, args.f_ref, args.start, args.stop, args.harmonics)
        if not np.all(np.isfinite(lines)):
            raise ValueError("a spur figure is not finite")
    except ValueError as error:
        print(f"meas.spur: {error}", file=sys.stderr)
        return 1

    print(f"spur_dbc = {np.max(lines):.6g}")
    for harmonic, line in enumerate(lines, start=1):
        print(f"spur_h{harmonic}_dbc = {line:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
