"""Figures from the model's run logs: lock time, ramp phase error, LOL events, loop response, jitter."""

import math

import numpy as np

T_REF = 20e-9

# column order of a cycle line: c cycle pad_ns stop_ns error_ps code lock lol error band load fine dither state temp
CYCLE_FIELDS = ("cycle", "pad_ns", "stop_ns", "error_ps", "code", "lock", "lol", "error", "band", "load", "fine",
                "dither", "state", "temp")
INTEGER_FIELDS = {"cycle", "code", "lock", "lol", "error", "band", "load", "fine", "dither"}


class ModelRunError(RuntimeError):
    """A model run that ended with an assertion, a time-out or a missing part."""


class Log:
    """One run's log: cycle table, marks, gain lines and edge lines."""

    def __init__(self, path):
        self.path = path
        self.run = None
        self.marks = {}
        self.gains = {}
        self.rising = {"r": [], "d": []}
        self.asserts = []
        self.timeout = None
        self.ended = False
        columns = {name: [] for name in CYCLE_FIELDS}
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise ModelRunError(f"no model log {path}: {error}") from None
        for number, line in enumerate(text.splitlines(), start=1):
            words = line.split()
            if not words:
                continue
            try:
                self._line(words, columns)
            except (ValueError, IndexError) as error:
                raise ModelRunError(f"{path}:{number}: garbled line {line!r} ({error})") from None
        self.cycles = {name: np.array(values, dtype=object if name == "state" else float)
                       for name, values in columns.items()}
        if self.asserts:
            raise ModelRunError(f"{path}: assertion {self.asserts[0]}")
        if self.timeout is not None:
            raise ModelRunError(f"{path}: simulated time limit reached at {self.timeout * 1e-3:.3f} us")
        if not self.ended:
            raise ModelRunError(f"{path}: the run stopped before its end")
        if self.run is None:
            raise ModelRunError(f"{path}: no run line")

    def _line(self, words, columns):
        kind = words[0]
        if kind == "c":
            if len(words) != len(CYCLE_FIELDS) + 1:
                raise ValueError(f"{len(words) - 1} fields, not {len(CYCLE_FIELDS)}")
            for name, word in zip(CYCLE_FIELDS, words[1:]):
                if name == "state":
                    columns[name].append(word)
                elif name in INTEGER_FIELDS:
                    columns[name].append(int(word))
                else:
                    number = float(word)
                    if name != "error_ps" and not math.isfinite(number):
                        raise ValueError(f"{name} is {word}")
                    columns[name].append(number)
        elif kind == "mark":
            self.marks.setdefault(words[1], []).append((int(words[2]), float(words[3]) * 1e-9, words[4:]))
        elif kind == "gain":
            self.gains[words[1]] = {name: float(word) for name, word in
                                    zip(("kp", "ki", "kf_hz", "f0_hz", "tdc_step_s", "temp"), words[2:8], strict=True)}
        elif kind in ("r", "d"):
            self.rising[kind].append(float(words[1]) * 1e-9)
        elif kind == "run":
            self.run = words[1:]
        elif kind == "assert":
            self.asserts.append(" ".join(words[1:]))
        elif kind == "timeout":
            self.timeout = float(words[1])
        elif kind == "end":
            self.ended = True
        else:
            raise ValueError(f"unknown line kind {kind!r}")

    def mark(self, name):
        """Cycle and time (s) of the one mark of that name."""
        found = self.marks.get(name, [])
        if len(found) != 1:
            raise ModelRunError(f"{self.path}: {len(found)} marks {name!r}, expected one")
        return found[0][0], found[0][1]

    def window(self, start, end):
        """Indices of the cycle lines between two marks."""
        first, _ = self.mark(start)
        last, _ = self.mark(end)
        cycles = self.cycles["cycle"]
        return np.nonzero((cycles >= first) & (cycles < last))[0]


def _finite(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def lock_time(start, times, lock):
    """Seconds from start to the first cycle at or after it with LOCK high."""
    times = _finite(times, "times")
    lock = _finite(lock, "lock")
    if times.shape != lock.shape:
        raise ValueError("times and lock need the same length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if not set(np.unique(lock)) <= {0.0, 1.0}:
        raise ValueError("lock must be 0 or 1")
    after = np.nonzero((times >= start) & (lock == 1))[0]
    if after.size == 0:
        raise ValueError("LOCK never rose")
    return float(times[after[0]] - start)


def largest_phase_error(errors, start, stop, times, period=T_REF):
    """Largest |error| over [start, stop), every reference cycle of it present.

    A cycle with no divider edge within half a period (nan) has slipped, and
    counts as half a period, the least its error can be.
    """
    errors = np.asarray(errors, float)
    times = _finite(times, "times")
    if errors.shape != times.shape:
        raise ValueError("errors and times need the same length")
    if not stop > start:
        raise ValueError("the window is empty")
    if np.any(np.isinf(errors)):
        raise ValueError("an error is infinite")
    inside = (times >= start) & (times < stop)
    expected = (stop - start) / period
    if abs(inside.sum() - expected) > 1.5:
        raise ValueError(f"{inside.sum()} cycles in a window of {expected:.1f} reference periods")
    found = np.abs(errors[inside])
    return float(np.max(np.where(np.isnan(found), period / 2, found)))


def lol_events(lock, lol):
    """Times that LOCK fell or LOL rose (one event a cycle); the window must start in lock."""
    lock = _finite(lock, "lock")
    lol = _finite(lol, "lol")
    if lock.shape != lol.shape:
        raise ValueError("lock and lol need the same length")
    if not set(np.unique(np.concatenate([lock, lol]))) <= {0.0, 1.0}:
        raise ValueError("lock and lol must be 0 or 1")
    if lock[0] != 1 or lol[0] != 0:
        raise ValueError("the window does not start in lock")
    fell = (lock[:-1] == 1) & (lock[1:] == 0)
    rose = (lol[:-1] == 0) & (lol[1:] == 1)
    return int(np.count_nonzero(fell | rose))


def longest_run(flags):
    """Length of the longest run of consecutive true flags (0 or 1)."""
    flags = _finite(flags, "flags") if len(flags) else np.zeros(0)
    if not set(np.unique(flags)) <= {0.0, 1.0}:
        raise ValueError("flags must be 0 or 1")
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def tone_response(modulation, response, record, bins, skip=1):
    """Complex response at each tone bin, from whole records after the first `skip`.

    modulation is the reference phase (s) each cycle and response the divider's
    phase (s) against the unmodulated reference grid.
    """
    modulation = _finite(modulation, "modulation")
    response = _finite(response, "response")
    if modulation.shape != response.shape:
        raise ValueError("modulation and response need the same length")
    if record < 8 or modulation.size % record:
        raise ValueError(f"{modulation.size} cycles are not whole records of {record}")
    records = modulation.size // record - skip
    if records < 1:
        raise ValueError("no record left after the settling ones")
    bins = np.asarray(bins)
    if bins.ndim != 1 or bins.size == 0 or np.any(bins != np.round(bins)) or np.any(bins < 1) or \
            np.any(bins >= record / 2) or np.unique(bins).size != bins.size:
        raise ValueError("tone bins must be distinct whole bins inside the record's band")
    bins = bins.astype(int)
    kept = slice(skip * record, None)
    into = np.fft.rfft(modulation[kept].reshape(records, record), axis=1).sum(axis=0)[bins]
    out = np.fft.rfft(response[kept].reshape(records, record), axis=1).sum(axis=0)[bins]
    if np.any(np.abs(into) == 0):
        raise ValueError("a tone bin has no modulation")
    return out / into


def bandwidth(frequencies, gains_db):
    """-3 dB frequency and peaking (dB) of a closed-loop response sampled at rising frequencies.

    The -3 dB point is interpolated in log frequency where the response first
    falls through -3 dB; a response that starts below it or never reaches it fails.
    """
    frequencies = _finite(frequencies, "frequencies")
    gains_db = _finite(gains_db, "gains")
    if frequencies.shape != gains_db.shape or frequencies.size < 2:
        raise ValueError("frequencies and gains need the same length, two or more")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if gains_db[0] < -3:
        raise ValueError(f"the response is {gains_db[0]:.2f} dB at the lowest tone, below -3 dB")
    below = np.nonzero(gains_db < -3)[0]
    if below.size == 0:
        raise ValueError("the response never falls to -3 dB inside the tones")
    high = below[0]
    low = high - 1
    share = (-3 - gains_db[low]) / (gains_db[high] - gains_db[low])
    corner = math.exp(math.log(frequencies[low]) + share * (math.log(frequencies[high]) - math.log(frequencies[low])))
    return corner, float(np.max(gains_db))


def integrated_jitter(times, period, f_low, f_high):
    """rms (s) of a time error sampled once a period, integrated from f_low to f_high.

    The record is detrended (a constant frequency offset is no jitter) and
    windowed; the one-sided spectrum is summed over the bins inside the band.
    """
    times = _finite(times, "time errors")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    if not 0 < f_low < f_high <= 0.5 / period * (1 + 1e-9):
        raise ValueError(f"band {f_low} to {f_high} Hz does not fit the sampling")
    if times.size * period < 2 / f_low:
        raise ValueError(f"a record of {times.size} samples is shorter than two periods of {f_low} Hz")
    index = np.arange(times.size)
    times = times - np.polyval(np.polyfit(index, times, 1), index)
    window = np.hanning(times.size)
    spectrum = np.abs(np.fft.rfft(times * window)) ** 2 * 2 / (times.size * np.sum(window**2))
    if times.size % 2 == 0:
        spectrum[-1] /= 2
    frequency = np.fft.rfftfreq(times.size, period)
    inside = (frequency >= f_low) & (frequency <= f_high * (1 + 1e-9))
    return float(math.sqrt(spectrum[inside].sum()))


def worst_bandwidth(values, low, high):
    """The bandwidth nearest its limits, as a ratio to the nearer one."""
    values = _finite(values, "bandwidths")
    if np.any(values <= 0) or not 0 < low < high:
        raise ValueError("bandwidths and limits must be positive, limits in order")
    margin = np.minimum(values / low, high / values)
    return float(values[np.argmin(margin)])


def worst_ratio(values):
    """The ratio farthest from 1, either way."""
    values = _finite(values, "ratios")
    if np.any(values <= 0):
        raise ValueError("ratios must be positive")
    return float(values[np.argmax(np.abs(np.log(values)))])
