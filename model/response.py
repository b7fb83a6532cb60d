"""The loop's response to reference phase modulation: tone sets sized from the error transfer, and their figures."""

import pathlib

import numpy as np

from model import measure, noise_budget

T_REF = 20e-9
F_REF = 1 / T_REF

# prime bins of a 2048-cycle record (24.4 kHz a bin), 0.12 to 4 MHz
RECORD = 2048
BINS = (5, 7, 11, 13, 17, 19, 23, 29, 31, 37, 41, 47, 53, 59, 67, 73, 83, 97, 113, 131, 163)
# the first record of a run settles and is not read
RECORDS = 5

# The error that the TDC reads is the modulation through 1 / (1 + L). Every
# tone set keeps its error within PEAK_STEPS of zero at every loop gain and
# latency here, which leaves half a step to the quantiser inside +-4 D.
PEAK_STEPS = 3.5
GAINS = (0.5, 0.7, 1.0, 1.3, 1.7)
DELAYS = (1.1, 1.5, 2.0)
DESIGN_GAIN = 0.085
KI_RATIO = 1 / 40
CLIPPING_ROUNDS = 100


def error_transfer(frequencies, gain, delay):
    """1 / (1 + L) at the design's normalised gain times `gain`, with Ki = Kp / 40 and a latency of `delay` cycles."""
    if not (gain > 0 and delay >= 0):
        raise ValueError("the gain must be positive and the delay not negative")
    # a loop whose T Kf / (f0 D) is one, so that Kp is the normalised gain itself
    loop = {"ndiv": 1, "kp": DESIGN_GAIN * gain, "ki": DESIGN_GAIN * gain * KI_RATIO, "kf_hz": F_REF / T_REF,
            "tdc_step_s": 1.0, "delay_cycles": delay}
    return 1 / (1 + noise_budget.open_loop(loop, frequencies))


def tone_frequencies(bins=BINS, record=RECORD):
    return np.asarray(bins, float) * F_REF / record


def error_wave(amplitudes, phases, transfer, bins=BINS, record=RECORD):
    """The error, one value a cycle over one record, of tones of these amplitudes and phases through `transfer`."""
    amplitudes, phases, transfer = (np.asarray(value) for value in (amplitudes, phases, transfer))
    if not (amplitudes.shape == phases.shape == transfer.shape == (len(bins),)):
        raise ValueError(f"{len(bins)} tones need as many amplitudes, phases and transfer values")
    spectrum = np.zeros(record, complex)
    spectrum[list(bins)] = amplitudes * transfer * np.exp(1j * phases)
    return record * np.fft.ifft(spectrum).real


def worst_peak(amplitudes, phases, bins=BINS, record=RECORD):
    """Largest |error| over the loop gains and latencies of the design range."""
    frequencies = tone_frequencies(bins, record)
    return max(np.max(np.abs(error_wave(amplitudes, phases, error_transfer(frequencies, gain, delay), bins, record)))
               for gain in GAINS for delay in DELAYS)


def tone_set(seed, peak_steps=PEAK_STEPS, bins=BINS, record=RECORD):
    """Equal tones (in TDC steps) and their phases, one set for each seed.

    The phases start at random from the seed, and clipping rounds on the
    design-gain error lower its crest. The amplitude is then what brings the
    worst error over the design range to peak_steps.
    """
    if not peak_steps > 0:
        raise ValueError("the peak must be positive")
    frequencies = tone_frequencies(bins, record)
    nominal = error_transfer(frequencies, 1.0, 1.5)
    ones = np.ones(len(bins))
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    best, best_peak = phases, worst_peak(ones, phases, bins, record)
    for _ in range(CLIPPING_ROUNDS):
        wave = error_wave(ones, phases, nominal, bins, record)
        limit = 0.9 * np.max(np.abs(wave))
        phases = np.angle(np.fft.rfft(np.clip(wave, -limit, limit))[list(bins)]) - np.angle(nominal)
        peak = worst_peak(ones, phases, bins, record)
        if peak < best_peak:
            best, best_peak = phases, peak
    return np.full(len(bins), peak_steps / best_peak), np.mod(best, 2 * np.pi)


def write_tones(path, amplitudes_steps, phases, step_s, bins=BINS):
    """Tone file of the testbench: bin, amplitude (ns) and phase a line."""
    if not step_s > 0:
        raise ValueError("the TDC step must be positive")
    lines = [f"{bin_} {amplitude * step_s * 1e9:.6g} {phase:.9f}" for bin_, amplitude, phase in zip(bins, amplitudes_steps, phases)]
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_tones(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: not a tone file")
    return table[:, 0], table[:, 1] * 1e-9, table[:, 2]


def modulation(tones_file, cycles, record=RECORD):
    """The reference phase (s) each cycle from the start of the modulation, as the testbench applies it."""
    bins, amplitudes, phases = read_tones(tones_file)
    index = np.arange(cycles)[:, None]
    return np.sum(amplitudes * np.cos(2 * np.pi * bins * index / record + phases), axis=1)


def window_check(log, rows):
    """Saturated codes and cycles with LOCK low in a response window; either fails the measurement."""
    saturated = int(np.count_nonzero(np.abs(log.cycles["code"][rows]) >= 8))
    unlocked = int(np.count_nonzero(log.cycles["lock"][rows] != 1))
    return saturated, unlocked, int(np.max(np.abs(log.cycles["code"][rows])))


def figures(responses, bins=BINS, record=RECORD):
    """-3 dB bandwidth (Hz) and peaking (dB) of the mean of complex responses from several realisations."""
    responses = np.asarray(responses)
    if responses.ndim != 2 or responses.shape[1] != len(bins) or responses.shape[0] < 1:
        raise ValueError(f"expected one or more responses of {len(bins)} tones")
    if not np.all(np.isfinite(responses)):
        raise ValueError("a response is not finite")
    gains_db = 20 * np.log10(np.abs(responses.mean(axis=0)))
    bandwidth, peaking = measure.bandwidth(tone_frequencies(bins, record), gains_db)
    return bandwidth, peaking, gains_db
