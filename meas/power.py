"""Average supply power over a window of a transient."""

import argparse
import math
import sys

import numpy as np

from meas.edges import read_wrdata


def window_mean(t, wave, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal, the window ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, wave)], wave[inside], [np.interp(stop, t, wave)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def average_power_mw(t, current, vdd, start, stop, sign=-1):
    """Mean of sign * vdd * current over [start, stop] in mW, by the trapezoidal rule.

    ngspice gives a voltage source's current as negative while the source
    delivers power, so the default sign of -1 turns i(vdd) into a positive
    power. Use sign=+1 for a current measured into the circuit. vdd is a
    number or a waveform on the same samples as the current.
    """
    t, current = np.asarray(t, float), np.asarray(current, float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("t and current need the same length, two samples or more")
    vdd = np.broadcast_to(np.asarray(vdd, float), t.shape) if np.ndim(vdd) == 0 else np.asarray(vdd, float)
    if vdd.shape != t.shape:
        raise ValueError("vdd is a number or a waveform on the current's samples")
    if sign not in (-1, 1):
        raise ValueError(f"sign is -1 or +1, not {sign!r}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current)) and np.all(np.isfinite(vdd))):
        raise ValueError("waveforms are not all finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"the window [{start!r}, {stop!r}] is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window [{start:g}, {stop:g}] s is outside the run [{t[0]:g}, {t[-1]:g}] s")

    return window_mean(t, sign * vdd * current, start, stop) * 1e3


def supply_power_mw(t, currents, vdd, start, stop):
    """Power drawn from each supply source and in all, in mW, over [start, stop].

    currents holds the ngspice currents of the supply sources, which are
    negative while a source delivers. A supply that takes power back, or
    delivers none, fails: it means a wrong sign or a wrong vector.
    Returns (total, [power of each supply]).
    """
    if len(currents) == 0:
        raise ValueError("no supply currents")
    each = [average_power_mw(t, current, vdd, start, stop) for current in currents]
    for index, value in enumerate(each):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"supply {index} gives {value:.4g} mW; it must draw a positive power")
    return float(sum(each)), each


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.power",
                                     description="Average power drawn from a supply over a window.")
    parser.add_argument("file", help="wrdata file holding the supply current")
    parser.add_argument("--column", type=int, default=0, help="vector of the current in the file, from 0")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window end in s")
    parser.add_argument("--sign", type=int, choices=(-1, 1), default=-1,
                        help="-1 for a source current (negative while delivering), +1 for a current into the circuit")
    args = parser.parse_args(argv)

    try:
        t, columns = read_wrdata(args.file)
        if not 0 <= args.column < len(columns):
            raise ValueError(f"{args.file}: no vector {args.column}")
        power = average_power_mw(t, columns[args.column], args.vdd, args.start, args.stop, args.sign)
        if not (math.isfinite(power) and power > 0):
            raise ValueError(f"the power is {power:.4g} mW; a supply must draw a positive power")
    except ValueError as error:
        print(f"meas.power: {error}", file=sys.stderr)
        return 1

    print(f"power_mw = {power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
