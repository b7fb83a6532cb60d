"""Miscounts of the static /8 over the caldiv bench's frequency sweep."""

import argparse
import math
import os
import sys

import numpy as np

from meas.divider import window_periods
from meas.edges import crossings, read_wrdata

RATIO = 8
PLAN = "caldiv_plan.txt"

# the row's range: the sweep must start at 0.2 GHz or below and reach
# SWEEP_TOP_GHZ, which the DCO bench holds above the fastest band
SWEEP_LOW_GHZ = 0.2
SWEEP_TOP_GHZ = 2.4


def read_plan(folder):
    """Input frequencies in GHz, as the bench wrote them, in its own spelling."""
    path = os.path.join(folder, PLAN)
    try:
        with open(path) as stream:
            words = stream.read().split()
    except OSError as error:
        raise ValueError(f"{path}: no plan ({error.strerror})") from None
    if not words:
        raise ValueError(f"{path}: the plan is empty")
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: {word!r} is not a frequency") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{path}: {word!r} is not a frequency")
    if len(set(words)) != len(words):
        raise ValueError(f"{path}: a frequency appears twice")
    return words


def count(t, ck, fclk, f_ghz):
    """(wrong periods, periods judged, measured input GHz) of one run.

    The first fclk period is start-up and is not judged, because the divider
    has no reset. Every later period must be 8 input cycles, up to the end of
    the run, so an fclk that stops part-way counts each period it missed.
    """
    t = np.asarray(t, float)
    ck, fclk = np.asarray(ck, float), np.asarray(fclk, float)
    low, high = ck.min(), ck.max()
    if high - low < 0.5:
        raise ValueError(f"the input swings only {high - low:.3g} V")
    level = (low + high) / 2
    inputs = crossings(t, ck, level, "rise")
    if inputs.size < 4 * RATIO:
        raise ValueError(f"{inputs.size} input cycles, {4 * RATIO} or more are needed")

    measured = 1e-9 * (inputs.size - 1) / (inputs[-1] - inputs[0])
    if abs(measured / f_ghz - 1) > 0.03:
        raise ValueError(f"the input runs at {measured:.4g} GHz, the plan says {f_ghz:.4g} GHz")

    outputs = crossings(t, fclk, level, "rise")
    wrong, judged = window_periods(inputs, outputs, RATIO, inputs[0], inputs[-1], skip=1)
    return wrong, judged, measured


def measure(folder):
    """Figures of a caldiv bench run folder; a plan short of the row's range fails."""
    words = read_plan(folder)
    planned = [float(word) for word in words]
    if min(planned) > SWEEP_LOW_GHZ or max(planned) < SWEEP_TOP_GHZ:
        raise ValueError(f"the plan spans {min(planned):.4g} to {max(planned):.4g} GHz, "
                         f"not {SWEEP_LOW_GHZ} to {SWEEP_TOP_GHZ} GHz")
    miscounts, judged, seen = 0, 0, []
    for word in words:
        path = os.path.join(folder, f"caldiv_{word}.txt")
        t, columns = read_wrdata(path)
        if len(columns) != 2:
            raise ValueError(f"{path}: expected 2 vectors (ck, fclk), got {len(columns)}")
        try:
            wrong, periods, measured = count(t, columns[0], columns[1], float(word))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        miscounts += wrong
        judged += periods
        seen.append(measured)
    return {"miscounts": miscounts, "periods": judged,
            "fin_min_ghz": min(seen), "fin_max_ghz": max(seen)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.caldiv",
                                     description="Wrong fclk periods of the static /8 in a caldiv run folder.")
    parser.add_argument("folder", help="run folder holding caldiv_plan.txt and caldiv_<GHz>.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except ValueError as error:
        print(f"meas.caldiv: {error}", file=sys.stderr)
        return 1
    print(f"miscounts = {figures['miscounts']}")
    print(f"periods = {figures['periods']}")
    print(f"fin_min_ghz = {figures['fin_min_ghz']:.4f}")
    print(f"fin_max_ghz = {figures['fin_max_ghz']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
