"""Coarse-band coverage of the DCO from its band table (band, f at fine 0, f at fine 127)."""

import sys

import numpy as np

from meas.caldiv import SWEEP_TOP_GHZ

WINDOW_HZ = (0.8e9, 1.2e9)
FINE_STEPS = 127


def read_bands(path):
    """Rows of (band, f_fine0, f_fine127) in Hz, sorted by band.

    Bands must run 0..N-1 with none missing, and the fine bank must raise the
    frequency in every band.
    """
    rows = []
    try:
        with open(path) as table:
            for number, line in enumerate(table, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                fields = text.split()
                if len(fields) != 3:
                    raise ValueError(f"{path}:{number}: expected band and two frequencies, got {len(fields)} fields")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
                rows.append(values)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    if len(rows) < 2:
        raise ValueError(f"{path}: needs two bands or more, found {len(rows)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds values that are not finite")
    bands = data[:, 0]
    if np.any(bands != np.round(bands)):
        raise ValueError(f"{path}: band numbers must be whole")
    data = data[np.argsort(bands, kind="stable")]
    if not np.array_equal(data[:, 0], np.arange(len(data))):
        raise ValueError(f"{path}: bands must run 0..{len(data) - 1} once each")
    if np.any(data[:, 1:] <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    if np.any(data[:, 2] <= data[:, 1]):
        bad = int(data[np.argmax(data[:, 2] <= data[:, 1]), 0])
        raise ValueError(f"{path}: band {bad} is not faster at fine {FINE_STEPS} than at fine 0")
    return data


def figures(data, window=WINDOW_HZ):
    """Coverage figures of a band table; see the module's command line for names."""
    low, high = data[:, 1], data[:, 2]
    result = {
        "f_lowest_ghz": low.min() / 1e9,
        "f_highest_ghz": high.max() / 1e9,
    }

    # the caldiv bench's sweep must reach the fastest band, so this stays under 1
    result["f_highest_over_caldiv_top"] = result["f_highest_ghz"] / SWEEP_TOP_GHZ

    # a pair counts when either band reaches into the window, so a gap at
    # either edge of the window shows as negative overlap
    reaches = (high >= window[0]) & (low <= window[1])
    overlaps, steps, ratios = [], [], []
    for band in range(len(data) - 1):
        if not (reaches[band] or reaches[band + 1]):
            continue
        lo_a, hi_a = low[band], high[band]
        lo_b, hi_b = low[band + 1], high[band + 1]
        narrower = min(hi_a - lo_a, hi_b - lo_b)
        overlaps.append((min(hi_a, hi_b) - max(lo_a, lo_b)) / narrower)
        step_hz = max(abs(lo_b - lo_a), abs(hi_b - hi_a))
        steps.append(max(abs(lo_b / lo_a - 1), abs(hi_b / hi_a - 1)))
        ratios.append(narrower / step_hz if step_hz > 0 else np.inf)
    if overlaps:
        result["overlap_min_pct"] = 100 * min(overlaps)
        result["band_step_max_pct"] = 100 * max(steps)
        result["fine_to_step_min"] = min(ratios)

    # mean fine step of the bands whose mid-range lies nearest 1.2 and 1.0 GHz
    middle = 0.5 * (low + high)
    for name, target in (("kf_mhz", 1.2e9), ("kf_1g0_mhz", 1.0e9)):
        band = int(np.argmin(abs(middle - target)))
        result[name] = (high[band] - low[band]) / FINE_STEPS / 1e6
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.bands BANDS_TXT", file=sys.stderr)
        return 2
    try:
        data = read_bands(argv[1])
    except ValueError as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    result = figures(data)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "overlap_min_pct" not in result:
        print("bands: no band reaches into 0.8 to 1.2 GHz, so overlap has no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
