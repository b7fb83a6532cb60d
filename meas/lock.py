"""Lock figure of the closed-loop run, from the flags and the TDC code."""

import argparse
import math
import sys

import numpy as np

from meas.edges import crossings, read_wrdata


def _waveform(t, v, name):
    v = np.asarray(v, float)
    if v.shape != t.shape:
        raise ValueError(f"{name} needs one value per time sample")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{name} is not all finite")
    return v


def _time_axis(t):
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time needs two samples or more")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("time must be finite and must not run backwards")
    return t


def codes_from_bits(t, bit_waves, sample_times, vdd, width=5):
    """Two's-complement codes of the bit waveforms (LSB first) at the sample times.

    A bit read within a quarter of the supply of the threshold is taken as
    caught in transition and fails, so sample away from the code updates.
    """
    t = _time_axis(t)
    if len(bit_waves) != width:
        raise ValueError(f"expected {width} bit waveforms, got {len(bit_waves)}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    sample_times = np.asarray(sample_times, float).ravel()
    if not np.all(np.isfinite(sample_times)):
        raise ValueError("sample times are not all finite")
    if sample_times.size and (sample_times.min() < t[0] or sample_times.max() > t[-1]):
        raise ValueError("a sample time is outside the run")

    codes = np.zeros(sample_times.size, dtype=int)
    for position, wave in enumerate(bit_waves):
        level = np.interp(sample_times, t, _waveform(t, wave, f"bit {position}"))
        unclear = np.abs(level - vdd / 2) < vdd / 4
        if np.any(unclear):
            raise ValueError(f"bit {position} is in transition at {sample_times[unclear][0] * 1e6:.6g} us")
        codes += (level > vdd / 2).astype(int) << position

    # sign bit
    codes[codes >= 1 << (width - 1)] -= 1 << width
    return [int(code) for code in codes]


def locked(t, lock_v, lol_v, codes, vdd, last=10):
    """(1, reason) when the run ends in lock, else (0, reason).

    In lock means the lock flag rose and stayed high to the end, the
    loss-of-lock flag was never high, and each of the last `last` TDC codes
    is within +-1.
    """
    t = _time_axis(t)
    lock_v = _waveform(t, lock_v, "lock flag")
    lol_v = _waveform(t, lol_v, "loss-of-lock flag")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a whole number from 1, not {last!r}")
    if any(isinstance(code, bool) or int(code) != code for code in codes):
        raise ValueError("TDC codes must be whole numbers")
    if len(codes) < last:
        raise ValueError(f"{len(codes)} TDC codes, the last {last} are needed")
    threshold = vdd / 2
    faults = []

    # lock flag
    rises = crossings(t, lock_v, threshold, "rise")
    falls = crossings(t, lock_v, threshold, "fall")
    if rises.size == 0:
        faults.append("the lock flag never rose")
    elif lock_v[-1] < threshold:
        faults.append(f"the lock flag fell at {falls[-1] * 1e6:.6g} us and stayed low")
    elif falls.size and falls[-1] > rises[0]:
        faults.append(f"the lock flag fell at {falls[falls > rises[0]][0] * 1e6:.6g} us")

    # loss of lock
    high = np.nonzero(lol_v >= threshold)[0]
    if high.size:
        faults.append(f"the loss-of-lock flag was high at {t[high[0]] * 1e6:.6g} us")

    # final TDC codes
    tail = [int(code) for code in codes[-last:]]
    wide = [code for code in tail if abs(code) > 1]
    if wide:
        faults.append(f"TDC code {wide[0]} in the last {last} reference cycles")

    if faults:
        return 0, "; ".join(faults)
    return 1, f"lock flag up at {rises[-1] * 1e6:.6g} us, last {last} codes {tail}"


def loop_locked(settled, miscounts_a, miscounts_b, correction_passes):
    """1 when the settling run ends in lock, both transistor runs count right and the correction passes."""
    if isinstance(settled, (bool, float)) or settled not in (0, 1):
        raise ValueError(f"the settling run's lock figure is 0 or 1, not {settled!r}")
    for name, value in (("run a", miscounts_a), ("run b", miscounts_b)):
        if isinstance(value, (bool, float)) or int(value) != value or value < 0:
            raise ValueError(f"{name}'s miscounts must be a whole number from 0, not {value!r}")
    if not isinstance(correction_passes, (bool, np.bool_)):
        raise ValueError("the correction's verdict must be True or False")
    return int(settled == 1 and miscounts_a == 0 and miscounts_b == 0 and bool(correction_passes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.lock",
                                     description="Lock figure of a loop run. The file holds the vectors "
                                                 "lock, lol, ref and the TDC code bits, LSB first.")
    parser.add_argument("file", help="wrdata file of lock, lol, ref, code0 .. code4")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, the threshold is half of it")
    parser.add_argument("--last", type=int, default=10, help="reference cycles whose code must be within +-1")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise ValueError(f"vdd must be positive, not {args.vdd!r}")
        t, columns = read_wrdata(args.file)
        if len(columns) != 8:
            raise ValueError(f"{args.file}: expected 8 vectors (lock, lol, ref, 5 code bits), got {len(columns)}")
        lock_v, lol_v, ref_v, *bits = columns

        # codes read halfway through each reference cycle, at the falling edge
        samples = crossings(t, ref_v, args.vdd / 2, "fall")
        codes = codes_from_bits(t, bits, samples, args.vdd)
        value, reason = locked(t, lock_v, lol_v, codes, args.vdd, args.last)
    except ValueError as error:
        print(f"meas.lock: {error}", file=sys.stderr)
        return 1

    print(f"locked = {value}")
    print(f"meas.lock: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
