#!/usr/bin/env python3
"""The loop's jitter budget: estimates from simulated sensitivities and device noise, not measured jitter."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
F_OUT = 1.2e9
BAND = (10e3, 25e6)
POINTS = 2000
CALDIV_RATIO = 8
CAVEAT = ("estimates from simulated sensitivities (charge kicks) and device noise (.noise), "
          "not measured random jitter")
TERMS = ("tdc_quantisation", "dco", "dither", "reference", "tdc_thermal")


# ---- loop transfer -----------------------------------------------------------------------------------------

def check_loop(loop):
    needed = ("ndiv", "kp", "ki", "kf_hz", "tdc_step_s", "delay_cycles")
    missing = [name for name in needed if name not in loop]
    if missing:
        raise ValueError(f"the loop lacks {', '.join(missing)}")
    for name in needed:
        value = loop[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"loop {name} is not a finite number: {value!r}")
    for name in ("ndiv", "kp", "kf_hz", "tdc_step_s"):
        if loop[name] <= 0:
            raise ValueError(f"loop {name} must be positive, not {loop[name]!r}")
    if loop["ki"] < 0 or loop["delay_cycles"] < 0:
        raise ValueError("loop ki and delay_cycles must not be negative")


def open_loop(loop, f):
    """L(z) on the unit circle at f: the phase error, through TDC, filter and DCO, back onto itself.

    The error e (s) is sampled each reference edge and read as e / D codes. The
    filter gives u = Kp c + Ki c / (z - 1) fine LSBs, which reach the DCO d
    cycles after the edge (d = n + phi), so the mean word over a cycle is
    phi u[k-n-1] + (1 - phi) u[k-n]. A word u moves the next divider edge by
    T Kf u / f0.
    """
    check_loop(loop)
    f0 = loop["ndiv"] * F_REF
    z = np.exp(2j * np.pi * np.asarray(f, float) * T_REF)
    whole, phi = divmod(loop["delay_cycles"], 1.0)
    delay = (phi * z ** -(whole + 1) + (1 - phi) * z ** -whole)
    filter_ = loop["kp"] + loop["ki"] / (z - 1)
    return T_REF * loop["kf_hz"] / (f0 * loop["tdc_step_s"]) * filter_ * delay / (z - 1)


def high_pass(loop, f):
    """|1 / (1 + L)|^2: what the loop leaves of noise that enters at the DCO."""
    return np.abs(1 / (1 + open_loop(loop, f))) ** 2


def low_pass(loop, f):
    """|L / (1 + L)|^2: what the output follows of noise on the reference edge or the TDC's reading."""
    gain = open_loop(loop, f)
    return np.abs(gain / (1 + gain)) ** 2


# ---- spectra, all one-sided, of the output's time error x (s^2/Hz) -----------------------------------------

def dco_spectrum(c_s, k_hz3, f):
    """White FM (rms jitter sqrt(c t) over a time t) and the 1/f^3 part k / f^3 of S_phi at F_OUT."""
    f = np.asarray(f, float)
    return c_s / (2 * np.pi ** 2 * f ** 2) + k_hz3 / f ** 3 / (2 * np.pi * F_OUT) ** 2


def sampled_white_spectrum(sigma_s, f):
    """A white sequence of rms sigma, one value a reference cycle."""
    return np.full_like(np.asarray(f, float), 2 * sigma_s ** 2 * T_REF)


def dither_spectrum(loop, unit_lsb, f):
    """First-order sigma-delta on the fine word at fclk, stepping by a unit of unit_lsb fine LSBs.

    Its frequency error is the quantisation error, shaped by (1 - z^-1) at fclk,
    times Kf; the time error is that, integrated.
    """
    f = np.asarray(f, float)
    f0 = loop["ndiv"] * F_REF
    f_clock = f0 / CALDIV_RATIO
    step = unit_lsb * loop["kf_hz"] / f0
    shaped = np.abs(1 - np.exp(-2j * np.pi * f / f_clock)) ** 2
    return step ** 2 / 12 * (2 / f_clock) * shaped / (2 * np.pi * f) ** 2


def integrate(f, spectrum):
    """rms of a one-sided spectrum over the grid f, trapezoidal in log f."""
    f, spectrum = np.asarray(f, float), np.asarray(spectrum, float)
    if f.size < 2 or f.shape != spectrum.shape or np.any(np.diff(f) <= 0):
        raise ValueError("the grid must rise and match the spectrum")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("the spectrum must be finite and not negative")
    weight = spectrum * f
    return math.sqrt(np.sum(0.5 * (weight[1:] + weight[:-1]) * np.diff(np.log(f))))


def band_grid():
    return np.geomspace(*BAND, POINTS)


# ---- the budget ---------------------------------------------------------------------------------------------

def pair(value, name):
    if not (isinstance(value, list) and len(value) == 2):
        raise ValueError(f"{name} must hold a value at each temperature end")
    for item in value:
        if not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ValueError(f"{name} holds {item!r}, not a finite number")
    return value


def field(params, *path):
    value = params
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"the parameters lack {'.'.join(path)}")
        value = value[key]
    return value


def dither_unit(params, loop, end):
    """The unit that the dither toggles, in LSBs at a temperature end, in the band for N f_ref.

    The sigma-delta toggles one quarter unit, d0 or d1, whichever the
    fraction's pair of levels picks, so the larger of the two is taken.
    """
    normal = model_params.normalise(params)
    table = field(normal, "dco", "dither_lsb")
    if not (isinstance(table, list) and len(table) == 2):
        raise ValueError("dco.dither_lsb must hold a value at each temperature end")
    rows = table[end]
    bands = field(normal, "dco", "curve_bands")
    if not isinstance(rows, list) or not isinstance(bands, list) or len(rows) != len(bands) or not all(
            isinstance(row, list) and len(row) == model_params.DITHER_UNITS
            and all(isinstance(unit, (int, float)) and math.isfinite(unit) and unit > 0 for unit in row) for row in rows):
        raise ValueError("dco.dither_lsb must hold three positive units for each curve band")
    if len(rows) == 1:
        units = rows[0]
    else:
        band, _ = choose_code(params, end, loop["ndiv"] * F_REF)
        units = model_params.band_units(params, band, end)
    return max(units[0], units[1])


def spectra(params, loop, end):
    """Output spectra by source at one temperature end (0 or 1), after the loop."""
    f = band_grid()
    noise = field(params, "noise")
    c = pair(field(noise, "dco_white_c_s"), "noise.dco_white_c_s")[end]
    k = pair(field(noise, "dco_flicker_hz3"), "noise.dco_flicker_hz3")[end]
    unit = dither_unit(params, loop, end)
    reference = field(noise, "ref_jitter_s")
    thermal = field(noise, "tdc_jitter_s")
    for name, value in (("noise.ref_jitter_s", reference), ("noise.tdc_jitter_s", thermal)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {value!r}, not a jitter")
    if c <= 0 or k < 0 or unit <= 0:
        raise ValueError("the DCO's noise and dither units must be positive")
    high, low = high_pass(loop, f), low_pass(loop, f)
    return f, {
        "dco": dco_spectrum(c, k, f) * high,
        "dither": dither_spectrum(loop, unit, f) * high,
        "reference": sampled_white_spectrum(reference, f) * low,
        "tdc_thermal": sampled_white_spectrum(thermal, f) * low,
    }


def centre_bin(params, end):
    """Width (s) of code 0 at a temperature end: between the thresholds of bits 8 and 7, or D on an ideal line."""
    tdc = field(model_params.normalise(params), "tdc")
    thresholds = field(tdc, "thresholds_s")[end]
    width = thresholds[7] - thresholds[8]
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"code 0 is {width!r} s wide at end {end}")
    return width


def budget(params, loop):
    """rms jitter terms in ps by source, 10 kHz to 25 MHz, and their root sum of squares.

    TDC quantisation is taken at its worst case, the width of code 0 over
    sqrt(12), because noise below D leaves the loop resting inside that code.
    The other terms are the output's time error by source through the loop.
    Without loop["temp_c"] both temperature ends are worked out and the end
    with the larger total is kept.
    """
    check_loop(loop)
    ends = [0, 1]
    if "temp_c" in loop:
        temps = pair(field(params, "temps"), "temps")
        ends = [int(abs(loop["temp_c"] - temps[1]) < abs(loop["temp_c"] - temps[0]))]
    worst = None
    for end in ends:
        f, by_source = spectra(params, loop, end)
        terms = {"tdc_quantisation": centre_bin(params, end) / math.sqrt(12) * 1e12}
        terms.update({name: integrate(f, spectrum) * 1e12 for name, spectrum in by_source.items()})
        terms = {name: terms[name] for name in TERMS}
        terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        terms["temp_c"] = field(params, "temps")[end]
        if worst is None or terms["total"] > worst["total"]:
            worst = terms
    return worst


def phase_noise_dbc(spectrum_x, f0=F_OUT):
    """L(f) in dBc/Hz of the output at f0 from a one-sided time-error spectrum."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(spectrum_x) / 2)


# ---- DCO and edge noise: the equations ----------------------------------------------------------------------

# frequency at which .noise reads the device noise
NOISE_FREQUENCY = 1e6


def dco_noise(phases, sensitivities, devices):
    """White-FM c (s) and 1/f^3 coefficient k (rad^2 Hz^2 at F_OUT) from the sensitivities and device noise.

    sensitivities[node] holds h (s/C) at each phase, devices[node] a list, one
    per phase, of {device: (white, flicker)} PSDs of the current into that node
    (A^2/Hz at NOISE_FREQUENCY). White noise adds over the cycle as h^2 S, so
    c = mean(sum h^2 S_white) / 2. Each device's flicker moves slowly against
    the cycle, so it acts through the cycle mean of h sqrt(S_flicker f), and
    k = F_OUT^2 times the sum of those squares.
    """
    phases = np.asarray(phases, float)
    if phases.size < 8 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise ValueError("the bias points must rise through one cycle")
    white = 0.0
    flicker = {}
    for node, h in sensitivities.items():
        h = np.asarray(h, float)
        if h.shape != phases.shape or len(devices[node]) != phases.size:
            raise ValueError(f"node {node}: sensitivities and noise points do not match the phases")
        for index, point in enumerate(devices[node]):
            white += h[index] ** 2 * sum(value for value, _ in point.values()) / phases.size
            for name, (_, value) in point.items():
                flicker[(node, name)] = flicker.get((node, name), 0.0) + \
                    h[index] * math.sqrt(value * NOISE_FREQUENCY) / phases.size
    c = white / 2
    k = F_OUT ** 2 * sum(value ** 2 for value in flicker.values())
    return c, k


def dco_phase_noise_dbc(c, k, f):
    """L(f) of the free-running DCO at F_OUT."""
    return phase_noise_dbc(dco_spectrum(c, k, f))


def stage_jitter(white_a2_hz, current_a, delay_s):
    """rms time error of one edge: white current noise gathered as charge over the stage delay, over the charging current."""
    if white_a2_hz < 0 or current_a == 0 or delay_s <= 0:
        raise ValueError("a stage needs noise, a charging current and a delay")
    return math.sqrt(white_a2_hz * delay_s / 2) / abs(current_a)


def choose_code(params, end, target=F_OUT):
    """Band and fine code that put the DCO nearest the target at a temperature end, by the measured tables.

    Among the bands whose fine range holds the target, the one where it sits
    nearest mid range wins, as band search would leave it.
    """
    low = np.array(pair_of(field(params, "dco", "f_fine0_hz"), "dco.f_fine0_hz")[end], float)
    high = np.array(pair_of(field(params, "dco", "f_fine127_hz"), "dco.f_fine127_hz")[end], float)
    inside = [band for band in range(low.size) if low[band] <= target <= high[band]]
    if not inside:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz at temperature end {end}")
    band = min(inside, key=lambda one: abs((target - low[one]) / (high[one] - low[one]) - 0.5))
    curve = model_params.band_curve(params, band, end)
    shares = np.array(model_params.fine_shares(field(params, "dco", "fine_codes"), curve))
    share = (target - low[band]) / (high[band] - low[band])
    return band, int(np.argmin(np.abs(shares - share)))


def pair_of(value, name):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(row, list) for row in value)):
        raise ValueError(f"{name} must hold a table at each temperature end")
    return value


# ---- running alone -------------------------------------------------------------------------------------------

# the loop's design point: normalised gain a = Kp Kf / (f0 f_ref D) after gain calibration, Ki = Kp / 40,
# and the delay from the reference edge to the DCO at N = 24
DESIGN_GAIN = 0.085
DESIGN_KI_RATIO = 1 / 40
DESIGN_DELAY = 1.5


def design_loop(params, end, ndiv=24):
    """The loop at its design gain at a temperature end, with the fine LSB of the band that makes 1.2 GHz."""
    band, _ = choose_code(params, end)
    low = field(params, "dco", "f_fine0_hz")[end][band]
    high = field(params, "dco", "f_fine127_hz")[end][band]
    kf = (high - low) / 127
    step = pair(field(params, "tdc", "step_s"), "tdc.step_s")[end]
    kp = DESIGN_GAIN * ndiv * F_REF * F_REF * step / kf
    return {"ndiv": ndiv, "kp": kp, "ki": kp * DESIGN_KI_RATIO, "kf_hz": kf, "tdc_step_s": step,
            "delay_cycles": DESIGN_DELAY, "temp_c": field(params, "temps")[end]}


def draw(params, loop, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    end = field(params, "temps").index(loop["temp_c"])
    f, by_source = spectra(params, loop, end)
    noise = field(params, "noise")
    quantisation = sampled_white_spectrum(loop["tdc_step_s"] / math.sqrt(12), f) * low_pass(loop, f)
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(f, phase_noise_dbc(dco_spectrum(noise["dco_white_c_s"][end], noise["dco_flicker_hz3"][end], f)),
                  "k--", linewidth=1, label="DCO free-running")
    for name, spectrum in by_source.items():
        axes.semilogx(f, phase_noise_dbc(spectrum), linewidth=1.2, label=name.replace("_", " "))
    axes.semilogx(f, phase_noise_dbc(quantisation), ":", linewidth=1.2, label="TDC quantisation, if white")
    axes.set_xlabel("offset from 1.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def report(params, loop):
    terms = budget(params, loop)
    print(f"# jitter 10 kHz to 25 MHz at {terms['temp_c']} C: {CAVEAT}")
    for name in (*TERMS, "total"):
        print(f"budget_{name}_ps = {terms[name]:.3f}")
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop's jitter budget at its design gain, by source.")
    parser.add_argument("params", help="model parameters with their noise block (JSON), as the model bench writes them")
    parser.add_argument("--plot", help="draw the phase noise by source to this PNG")
    args = parser.parse_args(argv)
    try:
        params = json.loads(pathlib.Path(args.params).read_text())
        ends = [0, 1]
        terms = [report(params, design_loop(params, end)) for end in ends]
        if args.plot:
            end = max(ends, key=lambda one: terms[one]["total"])
            corner = params.get("corner", "?")
            draw(params, design_loop(params, end), args.plot,
                 f"{corner}, {field(params, 'temps')[end]} C, design loop gain (estimate, {pathlib.Path(args.params).name})")
    except (OSError, ValueError, KeyError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
