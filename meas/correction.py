"""The loop's answer to a divider step, from a run with the step (a) and its twin in lock (b)."""

import math

import numpy as np

# the correction must come within this share of the one the gains predict
TOLERANCE = 0.3


def _errors(errors, name):
    errors = np.asarray(errors, float).ravel()
    if errors.size < 2:
        raise ValueError(f"{name} needs two phase errors or more")
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"{name} phase errors are not all finite")
    return errors


def _codes(codes, name):
    if any(isinstance(code, (bool, np.bool_)) or not float(code).is_integer() for code in codes):
        raise ValueError(f"{name} codes must be whole numbers")
    return np.asarray(codes, float).ravel()


def step_response(errors_a, errors_b):
    """Phase error of (a) minus that of (b), cycle by cycle, over the cycles both runs have."""
    a, b = _errors(errors_a, "run a"), _errors(errors_b, "run b")
    count = min(a.size, b.size)
    return a[:count] - b[:count]


def frequency_change(errors_a, errors_b, period, f0, first, last):
    """Mean DCO frequency of (a) minus (b) between reference edges first and last, in Hz.

    Each divider period holds N DCO cycles, so a DCO faster by df moves the
    divider edge earlier by period df / f0 each reference cycle.
    """
    for name, value in (("period", period), ("f0", f0)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    response = step_response(errors_a, errors_b)
    if not (int(first) == first and int(last) == last and 0 <= first < last < response.size):
        raise ValueError(f"edges {first!r} to {last!r} are not inside the {response.size} cycles")
    return float(-f0 * (response[last] - response[first]) / ((last - first) * period))


def expected_change(kp, ki, frequency, word, codes_a, codes_b, first, last, delay):
    """Frequency change that the filter's gains predict between reference edges first and last, in Hz.

    codes_a and codes_b are the TDC codes of each reference edge from the
    first, and both runs start from the same fine word. The filter makes
    u = I - Kp c, rounded to 1/256 LSB, and then I = I - Ki c, and the word of
    edge j acts from edge j + delay to edge j + 1 + delay, delay in reference
    cycles. frequency(u) is the DCO at a fine word, whose fraction the dither
    makes: within a code its slope is that of the toggled quarter unit, and at
    a whole code it steps by the code's own step, so the change is worked out
    on the words and not on a single fine step.
    """
    for name, value in (("kp", kp), ("ki", ki), ("word", word)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or more, not {delay!r}")
    a, b = _codes(codes_a, "run a"), _codes(codes_b, "run b")
    count = min(a.size, b.size)
    if not (int(first) == first and int(last) == last and 0 <= first < last):
        raise ValueError(f"edges {first!r} to {last!r} are not a window")
    if last - delay > count:
        raise ValueError(f"{count} codes cannot cover the window to edge {last}")

    def words(codes):
        integral = word - ki * np.concatenate(([0.0], np.cumsum(codes[:count])[:-1]))
        return np.floor((integral - kp * codes[:count]) * 256 + 0.5) / 256

    change = np.array([frequency(one) - frequency(other) for one, other in zip(words(a), words(b))], float)
    if not np.all(np.isfinite(change)):
        raise ValueError("the DCO's frequency is not finite at a word of the runs")
    acts_from = np.arange(count) + delay
    overlap = np.clip(np.minimum(acts_from + 1, last) - np.maximum(acts_from, first), 0, None)
    return float(np.sum(overlap * change) / (last - first))


def judge(measured, expected, late=True, tolerance=TOLERANCE):
    """(right sign, within tolerance) of a measured correction against the expected one.

    A divider that starts late must be answered by a faster DCO, so the right
    sign is positive for late=True. A correction the gains predict as zero or
    of the wrong sign passes nothing.
    """
    for name, value in (("measured", measured), ("expected", expected)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} correction is not finite")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, not {tolerance!r}")
    wanted = 1 if late else -1
    right_sign = np.sign(measured) == wanted
    within = bool(np.sign(expected) == wanted and abs(measured / expected - 1) <= tolerance)
    return bool(right_sign), within


def correction_reached(response, last):
    """How far a step response has come back by reference edge last: its first value less its value there."""
    response = _errors(response, "the")
    if not (int(last) == last and 0 < last < response.size):
        raise ValueError(f"edge {last!r} is not inside the {response.size} cycles")
    return float(response[0] - response[int(last)])


def agreement_pct(response, model_response, last):
    """The model's correction by edge last against the transistors', as a percentage of the transistors'.

    A model with half or twice the loop gain reaches about 0.55 or 1.5 times
    the correction in ten cycles, so it misses by 45 % or more. The
    transistors' correction must have the right sign (the response falls) to
    be a yardstick at all.
    """
    transistors = correction_reached(response, last)
    model = correction_reached(model_response, last)
    if transistors <= 0:
        raise ValueError(f"the transistors' response did not fall by edge {last} ({transistors * 1e12:+.1f} ps)")
    return float(100 * abs(model - transistors) / transistors)
