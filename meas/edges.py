"""Threshold crossings of sampled waveforms, and the ngspice wrdata reader."""

import numpy as np


def read_wrdata(path):
    """Time and value columns of an ngspice `wrdata` file.

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns. Returns (t, [v1, ..., vk]).
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a wrdata table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected pairs of time and value columns, got {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds values that are not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return t, [data[:, k] for k in range(1, data.shape[1], 2)]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("t and v need the same length, two samples or more")
    # a sample exactly at the level belongs to the far side
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
