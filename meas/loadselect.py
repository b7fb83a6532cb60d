"""Load select as the logic runs it: the test bands and the rule that picks the divider load."""

import math

import numpy as np

# load select's probe frequencies, and the divide ratio N = 4P + 3 it counts at
PROBE_HZ = (0.65e9, 1.0e9, 1.45e9)
LOADS = {0: "R_hi", 1: "R_lo"}


def nearest_band(frequencies, target):
    """Index of the band whose frequency is nearest the target (the lower band on a tie)."""
    frequencies = np.asarray(frequencies, float).ravel()
    if frequencies.size == 0:
        raise ValueError("no band frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("band frequencies must be finite and positive")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"the target must be positive, not {target!r}")
    return int(np.argmin(np.abs(frequencies - target)))


def probe_bands(frequencies):
    """The bands nearest each probe frequency, in the order of PROBE_HZ."""
    return [nearest_band(frequencies, target) for target in PROBE_HZ]


def pick_load(passes):
    """The load that counts right at every probe band, R_hi (0) when both do, None when neither does.

    passes maps each load (0, 1) to one True or False for each probe band.
    R_lo's results may be None when R_hi passes at every band, since R_hi then
    wins whatever R_lo does.
    """
    if sorted(passes) != sorted(LOADS):
        raise ValueError(f"results are needed for loads {sorted(LOADS)}, got {sorted(passes)}")
    for load, results in passes.items():
        if results is None and load != 0:
            continue
        results = list(results) if results is not None else []
        if len(results) != len(PROBE_HZ):
            raise ValueError(f"load {load} has {len(results)} results for {len(PROBE_HZ)} probe bands")
        if any(not isinstance(result, (bool, np.bool_)) for result in results):
            raise ValueError(f"load {load}: each result must be True or False")
    if all(passes[0]):
        return 0
    if passes[1] is None:
        raise ValueError("R_lo must be tried when R_hi fails a probe band")
    return 1 if all(passes[1]) else None
