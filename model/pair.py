"""The model's answer to the loop bench's transistor pair: the divider late by a step (a) and in lock (b)."""

import math
import pathlib

import numpy as np

from meas import phase
from model import run, spur
from model.measure import ModelRunError

T_REF = 20e-9


def lock_word(params, band, ndiv, temp):
    """The fine word, in 1/256 LSB, at which the model's DCO runs at N f_ref in a band.

    The fraction is found on the dither's mean, which is not monotonic where
    the half unit takes over from the two quarters, so the lowest fraction
    that reaches the target is taken.
    """
    target = ndiv * spur.F_REF
    code = spur.lock_code(params, band, target, temp)
    for fraction in range(spur.FRACTIONS):
        if spur.word_frequency(params, band, code + (fraction + 1) / spur.FRACTIONS, temp) > target:
            return code * spur.FRACTIONS + fraction
    return code * spur.FRACTIONS + spur.FRACTIONS - 1


def step_pair(params, band, gain, ndiv, step_s, cycles, folder, fraction=None):
    """Phase errors (s) at cycles + 1 reference edges, with the divider step_s late at the first (a) and in lock (b).

    The model runs at the corner's temperature on its own parameters, noise
    off, in manual mode at the band and GAIN register given, at its own lock
    word, or with a fraction (in 1/256) at the word with that fraction just
    below the target and the DCO moved by the few hundred kHz that put it on
    the target, as the spur sweep places it. The logic waits in LOCK_WAIT with
    the TDC held at code 0, then the reference is held low; a first run finds
    the divider's edges, and each run of the pair places the reference
    against them.
    """
    for name, value in (("step_s", step_s), ("cycles", cycles), ("band", band), ("gain", gain), ("ndiv", ndiv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    if not (0 <= band < 32 and 16 <= ndiv <= 24 and 0 < gain < 1 << 16 and int(cycles) == cycles >= 1):
        raise ValueError(f"band {band}, N {ndiv}, GAIN {gain} or {cycles} cycles out of range")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = run.corner_temp(params)
    delay = float(spur.at_temp(params, "refbuf_delay_s", temp))
    params_file = run.write_params(params, folder, noise=False)
    binary = run.build(folder)
    word, offset = lock_word(params, band, ndiv, temp), 0.0
    if fraction is not None:
        word = spur.lock_code(params, band, ndiv * spur.F_REF, temp) * spur.FRACTIONS + int(fraction)
        offset = ndiv * spur.F_REF - spur.word_frequency(params, band, word / spur.FRACTIONS, temp)
    registers = [("params", params_file), ("mode", "step"), ("ndiv", ndiv), ("noise", 0), ("temp", temp),
                 ("band", band), ("load", 0), ("gain", gain), ("fine", word), ("offset_hz", f"{offset:.6f}"),
                 ("step_cycles", cycles + 1)]
    span_us = (cycles + 40) * T_REF * 1e6

    # the divider's edges with the reference held low
    aligned = run.run_model(binary, folder, "step_align", [*registers, ("first_ns", 0)], span_us)
    _, held = aligned.mark("held")
    edges = np.array(aligned.rising["d"])
    usable = edges[edges - delay - step_s > held + 1.5 * T_REF]
    if usable.size == 0:
        raise ModelRunError("no divider edge after the reference was held")
    edge = usable[0]

    errors = []
    for name, late in (("step_a", step_s), ("step_b", 0.0)):
        first = edge - delay - late
        log = run.run_model(binary, folder, name, [*registers, ("first_ns", f"{first * 1e9:.6f}")], span_us)
        _, started = log.mark("step")
        reference = np.array(log.rising["r"])
        reference = reference[reference > started]
        _, error = phase.phase_errors(reference, np.array(log.rising["d"]), T_REF)
        if error.size < cycles + 1:
            raise ModelRunError(f"run {name}: {error.size} paired cycles, not {cycles + 1}")
        errors.append(error[:cycles + 1])
    return errors[0], errors[1]
