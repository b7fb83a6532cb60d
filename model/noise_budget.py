#!/usr/bin/env python3
"""DCO noise and the loop's jitter budget: estimates from simulated sensitivities and device noise, not measured jitter."""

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


def spectra(params, loop, end):
    """Output spectra by source at one temperature end (0 or 1), after the loop."""
    f = band_grid()
    noise = field(params, "noise")
    c = pair(field(noise, "dco_white_c_s"), "noise.dco_white_c_s")[end]
    k = pair(field(noise, "dco_flicker_hz3"), "noise.dco_flicker_hz3")[end]
    units = pair_of(field(params, "dco", "dither_lsb"), "dco.dither_lsb")[end]
    reference = field(noise, "ref_jitter_s")
    thermal = field(noise, "tdc_jitter_s")
    for name, value in (("noise.ref_jitter_s", reference), ("noise.tdc_jitter_s", thermal)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {value!r}, not a jitter")
    if len(units) != 6 or not all(isinstance(unit, (int, float)) and math.isfinite(unit) for unit in units):
        raise ValueError(f"dco.dither_lsb holds {units!r}, not three unit sizes at each of two bands")
    if c <= 0 or k < 0 or min(units) <= 0:
        raise ValueError("the DCO's noise and dither units must be positive")
    # the sigma-delta toggles one quarter unit, d0 or d1, whichever the fraction's pair picks, in
    # whichever band the loop sits
    unit = max(units[0], units[1], units[3], units[4])
    high, low = high_pass(loop, f), low_pass(loop, f)
    return f, {
        "dco": dco_spectrum(c, k, f) * high,
        "dither": dither_spectrum(loop, unit, f) * high,
        "reference": sampled_white_spectrum(reference, f) * low,
        "tdc_thermal": sampled_white_spectrum(thermal, f) * low,
    }


def budget(params, loop):
    """rms jitter terms in ps by source, 10 kHz to 25 MHz, and their root sum of squares.

    TDC quantisation is taken at its worst case D / sqrt(12), because noise below
    D leaves the loop resting inside one code. The other terms are the output's
    time error by source through the loop. Without loop["temp_c"] both
    temperature ends are worked out and the end with the larger total is kept.
    """
    check_loop(loop)
    ends = [0, 1]
    if "temp_c" in loop:
        temps = pair(field(params, "temps"), "temps")
        ends = [int(abs(loop["temp_c"] - temps[1]) < abs(loop["temp_c"] - temps[0]))]
    worst = None
    for end in ends:
        f, by_source = spectra(params, loop, end)
        terms = {"tdc_quantisation": loop["tdc_step_s"] / math.sqrt(12) * 1e12}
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


# ---- DCO: impulse sensitivity from charge kicks ------------------------------------------------------------

RING_NODES = ("ring0", "ring1", "ring2")
KICKS_PER_NODE = 12
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 5e-12
KICK_SPACING = 2
WARMUP_CYCLES = 14
BIAS_POINTS = 24
NOISE_FREQUENCY = 1e6


def kick_plan(rise):
    """(node, time, phase, cycle) of every kick, from the unkicked run's ring0 rising edges.

    The nodes take turns, and each node's kicks step through the cycle in equal
    parts, one kick every other cycle, so the ring has a whole cycle to settle
    before the edge that reads the kick.
    """
    count = KICKS_PER_NODE * len(RING_NODES)
    last = WARMUP_CYCLES + KICK_SPACING * count
    if rise.size <= last + 1:
        raise ValueError(f"the unkicked run has {rise.size} ring edges, {last + 2} are needed")
    plan = []
    for index in range(count):
        node = index % len(RING_NODES)
        phase = (index // len(RING_NODES) + 0.5) / KICKS_PER_NODE
        cycle = WARMUP_CYCLES + KICK_SPACING * index
        plan.append((node, rise[cycle] + phase * (rise[cycle + 1] - rise[cycle]), phase, cycle))
    return plan


def kick_sources(plan, sign):
    """Triangular current pulses into the ring nodes, sign times KICK_CHARGE each."""
    peak = sign * KICK_CHARGE / KICK_HALF_WIDTH
    lines = []
    for node, name in enumerate(RING_NODES):
        points = ["0 0"]
        for kicked, time, _, _ in plan:
            if kicked == node:
                points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {peak:.6g}", f"{time + KICK_HALF_WIDTH:.6e} 0"]
        rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
        lines += [f"ikick{node} 0 {name} pwl(", *(f"+ {row}" for row in rows), "+ )"]
    return lines


def kick_responses(plan, plus_rise, minus_rise):
    """Time shift per charge (s/C) of every kick, from a run with positive kicks and its twin with negative ones.

    The change in the two runs' edge-time difference across a kick is twice its
    shift. Both runs carry the same breakpoints, so the time grid's own error
    drops out, and so does the response's even-order part.
    """
    count = min(plus_rise.size, minus_rise.size)
    last = max(cycle for *_, cycle in plan) + KICK_SPACING
    if count <= last:
        raise ValueError(f"the kicked runs have {count} ring edges, {last + 1} are needed")
    difference = plus_rise[:count] - minus_rise[:count]
    period = np.median(np.diff(plus_rise))
    responses = []
    for node, _, phase, cycle in plan:
        shift = (difference[cycle + KICK_SPACING] - difference[cycle]) / 2
        if not abs(shift) < 0.25 * period:
            raise ValueError(f"a kick at node {RING_NODES[node]}, phase {phase:.3f} moved the ring by {shift * 1e12:.2f} ps")
        responses.append((node, phase, shift / KICK_CHARGE))
    return responses


def sensitivity(responses, node, phases):
    """A node's impulse sensitivity at the given phases, interpolated around the cycle."""
    points = sorted((phase, value) for kicked, phase, value in responses if kicked == node)
    if len(points) < 8:
        raise ValueError(f"only {len(points)} kicks at {RING_NODES[node]}")
    at, value = np.array(points).T
    return np.interp(np.asarray(phases) % 1.0, at, value, period=1.0)


# ---- DCO: device noise at the cycle's bias points and the phase noise ---------------------------------------

def read_device_noise(path, unreadable=None):
    """{device: (white, flicker)} in A^2/Hz at NOISE_FREQUENCY from a printed noise plot.

    The kit's models give NaN for the channel noise of a device held fully on
    with no drain voltage (the ring's footers at ff, -40 C). ngspice leaves such
    a generator out of the device's total, so it is left out here too, and its
    name goes to unreadable. A total or a 1/f generator that is not a number fails.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    values = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or not words[0].strip().startswith("onoise."):
            continue
        try:
            values[words[0].strip()[len("onoise."):]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}: cannot read {line!r}") from None
    # a device's generators are listed under its own name, which carries its total
    totals = {name for name in values if name.rsplit(".", 1)[0] not in values}
    if not totals:
        raise ValueError(f"{path}: no device noise found")
    found = {}
    for name in totals:
        total, flicker = values[name], values.get(name + ".1overf", 0.0)
        for part, value in (("", total), (".1overf", flicker)):
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}: {name}{part} = {value}")
        found[name] = (max(total ** 2 - flicker ** 2, 0.0), flicker ** 2)
    if unreadable is not None:
        unreadable.update(name for name, value in values.items() if not math.isfinite(value))
    return found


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


# ---- ngspice runs ------------------------------------------------------------------------------------------

def choose_code(params, end, target=F_OUT):
    """Band and fine code that put the DCO nearest the target at a temperature end, by the measured tables.

    Among the bands whose fine range holds the target, the one where it sits
    nearest mid range wins, as band search would leave it.
    """
    low = np.array(pair_of(field(params, "dco", "f_fine0_hz"), "dco.f_fine0_hz")[end], float)
    high = np.array(pair_of(field(params, "dco", "f_fine127_hz"), "dco.f_fine127_hz")[end], float)
    curve = pair_of(field(params, "dco", "fine_curve"), "dco.fine_curve")[end]
    shares = np.array(model_params.fine_shares(field(params, "dco", "fine_codes"), curve))
    inside = [band for band in range(low.size) if low[band] <= target <= high[band]]
    if not inside:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz at temperature end {end}")
    band = min(inside, key=lambda one: abs((target - low[one]) / (high[one] - low[one]) - 0.5))
    share = (target - low[band]) / (high[band] - low[band])
    return band, int(np.argmin(np.abs(shares - share)))


def pair_of(value, name):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(row, list) for row in value)):
        raise ValueError(f"{name} must hold a table at each temperature end")
    return value


def ring_deck(corner, temp, band, fine, span, wave, kicks=()):
    from benches import blockfit
    lines = blockfit.dco_circuit(corner, temp, "DCO impulse sensitivity")
    lines += blockfit.code_sources(corner.vdd, band, fine, 0)
    lines += list(kicks)
    step = blockfit.TMAX
    lines += [".ic v(ring0)=0 v(ring1)={vdd}", ".option klu", ".control", "save v(ring0) v(ring1) v(ring2)",
              f"tran {step:.4g} {span:.4g} 0 {step:.4g} uic", f"wrdata {wave} v(ring0) v(ring1) v(ring2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, temp, band, fine, points, prefix):
    """Ring nodes held at each bias point; the current noise into each held node, device by device.

    KLU stays off, because it breaks .noise. The caldiv sits behind the tap
    buffer and adds nothing to the held nodes' noise (c and k agreed to 1e-4 at
    tt), but its flops took half the run in operating points, so its input
    capacitance stands in.
    """
    from benches import blockfit
    lines = blockfit.dco_circuit(corner, temp, "DCO device noise", caldiv=False)
    lines += blockfit.code_sources(corner.vdd, band, fine, 0)
    for node, name in enumerate(RING_NODES):
        lines += [f"vhold{node} {name} 0 dc {points[0][node]:.6f}", f"hsense{node} sense{node} 0 vhold{node} 1"]
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k", ".control"]
    for index, levels in enumerate(points):
        lines += [f"alter vhold{node} dc = {level:.6f}" for node, level in enumerate(levels)]
        for node in range(len(RING_NODES)):
            lines += [f"noise v(sense{node}) vnin lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1", "setplot noise1",
                      f"print all > {prefix}_{index}_{node}.txt", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_edges(path, vdd):
    from meas.edges import crossings, read_wrdata
    t, columns = read_wrdata(path)
    if len(columns) != len(RING_NODES):
        raise ValueError(f"{path}: expected the three ring nodes, got {len(columns)} columns")
    return t, columns, crossings(t, columns[0], vdd / 2, "rise")


def dco_noise_runs(corner, params):
    """c and k at each temperature end, with the frequency and codes of the runs.

    An unkicked run places the kicks and gives the bias points; the kicked
    twins and the noise runs follow, two at a time.
    """
    from benches import blockfit
    found = []
    codes = [choose_code(params, end) for end in (0, 1)]
    span = (WARMUP_CYCLES + KICK_SPACING * KICKS_PER_NODE * len(RING_NODES) + 4) / F_OUT * 1.05
    temps = field(params, "temps")
    blockfit.run_parallel([(ring_deck(corner, temp, band, fine, span, f"ring_free_{temp}.txt"), corner.folder,
                            f"ring_free_{temp}") for temp, (band, fine) in zip(temps, codes)])
    plans, frees, points = [], [], []
    for temp in temps:
        t, columns, rise = ring_edges(corner.folder / f"ring_free_{temp}.txt", corner.vdd)
        plans.append(kick_plan(rise))
        frees.append(rise)
        # bias points through one late cycle, from its ring0 rising edge
        cycle = WARMUP_CYCLES - 2
        times = rise[cycle] + np.arange(BIAS_POINTS) / BIAS_POINTS * (rise[cycle + 1] - rise[cycle])
        points.append([[float(np.interp(when, t, wave)) for wave in columns] for when in times])
    jobs = [(ring_deck(corner, temp, band, fine, span, f"ring_{name}_{temp}.txt", kick_sources(plan, sign)), corner.folder,
             f"ring_{name}_{temp}") for temp, (band, fine), plan in zip(temps, codes, plans)
            for name, sign in (("plus", 1), ("minus", -1))]
    jobs += [(noise_deck(corner, temp, band, fine, point, f"ring_noise_{temp}"), corner.folder, f"ring_noise_{temp}")
             for temp, (band, fine), point in zip(temps, codes, points)]
    blockfit.run_parallel(jobs)
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    for temp, (band, fine), plan, free in zip(temps, codes, plans, frees):
        _, _, plus = ring_edges(corner.folder / f"ring_plus_{temp}.txt", corner.vdd)
        _, _, minus = ring_edges(corner.folder / f"ring_minus_{temp}.txt", corner.vdd)
        responses = kick_responses(plan, plus, minus)
        sensitivities = {node: sensitivity(responses, node, phases) for node in range(len(RING_NODES))}
        unreadable = set()
        devices = {node: [read_device_noise(corner.folder / f"ring_noise_{temp}_{index}_{node}.txt", unreadable)
                          for index in range(BIAS_POINTS)] for node in range(len(RING_NODES))}
        c, k = dco_noise(phases, sensitivities, devices)
        window = free[WARMUP_CYCLES - 10:WARMUP_CYCLES]
        frequency = (window.size - 1) / (window[-1] - window[0])
        found.append({"c": c, "k": k, "band": band, "fine": fine, "f_hz": frequency, "responses": responses,
                      "unreadable_generators": sorted(unreadable)})
    return found


def dco_phase_noise_dbc(c, k, f):
    """L(f) of the free-running DCO at F_OUT."""
    return phase_noise_dbc(dco_spectrum(c, k, f))


# ---- reference buffer and TDC line: thermal jitter of their edges -------------------------------------------

# Stages an edge crosses: the TDC's three splitter stages and eight line stages to mid code, the
# eight replica stages and the sampling clock's driver on the stop side, and the divider's output
# flop (two stages). The reference buffer is a Schmitt stage and an inverter.
TDC_STAGES = 3 + 8 + 8 + 1 + 2
REFBUF_STAGES = 2
EDGE_CASES = ("rise", "fall")


def edge_deck(corner, temp, prefix):
    """A TDC line stage and the reference buffer, each output held at mid supply with its input at a rail.

    The held node's current is the charging current of the edge, and its noise
    is what moves the edge while the node charges.
    """
    lines = [f"* edge noise at {temp} C", *includes_of(corner), f".temp {temp}",
             "vsupply VDD 0 {vdd}", "vss VSS 0 0", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
             "vinline inline 0 dc 0", "xline VDD VSS inline line tdc_inv", "xlinenext VDD VSS line linenext tdc_inv",
             "vholdline line 0 dc {vdd/2}", "hsenseline senseline 0 vholdline 1",
             "vinref pad 0 dc 0", "xref VDD VSS pad ref refbuf", "xrefnext VDD VSS ref refnext tdc_inv",
             "cclk ref VSS 20f", "vholdref ref 0 dc {vdd/2}", "hsenseref senseref 0 vholdref 1", ".control"]
    for case in EDGE_CASES:
        # an inverting stage charges its output when the input sits low
        level = 0 if case == "rise" else corner.vdd
        lines += [f"alter vinline dc = {level:g}", f"alter vinref dc = {corner.vdd - level:g}", "op",
                  f"print i(vholdline) i(vholdref) > {prefix}_{case}_current.txt", "destroy all"]
        for node in ("line", "ref"):
            lines += [f"noise v(sense{node}) vnin lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1", "setplot noise1",
                      f"print all > {prefix}_{case}_{node}.txt", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def includes_of(corner):
    from benches.spicerun import includes
    return includes(corner)


def read_currents(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    found = {}
    for line in text.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[0] == "i" and words[2] == "=":
            found[words[1]] = float(words[3])
    if set(found) != {"vholdline", "vholdref"} or not all(math.isfinite(value) and value != 0 for value in found.values()):
        raise ValueError(f"{path}: expected the held nodes' currents, found {found}")
    return found


def stage_jitter(white_a2_hz, current_a, delay_s):
    """rms time error of one edge: white current noise gathered as charge over the stage delay, over the charging current."""
    if white_a2_hz < 0 or current_a == 0 or delay_s <= 0:
        raise ValueError("a stage needs noise, a charging current and a delay")
    return math.sqrt(white_a2_hz * delay_s / 2) / abs(current_a)


def edge_jitter(corner, params, unreadable=None):
    """rms thermal jitter of the reference edge after refbuf and of one TDC sample, the worse temperature end."""
    from benches import blockfit
    temps = field(params, "temps")
    steps = pair(field(params, "tdc", "step_s"), "tdc.step_s")
    delays = pair(field(params, "refbuf_delay_s"), "refbuf_delay_s")
    blockfit.run_parallel([(edge_deck(corner, temp, f"edge_noise_{temp}"), corner.folder, f"edge_noise_{temp}")
                           for temp in temps])
    reference, tdc = [], []
    for temp, step, delay in zip(temps, steps, delays):
        line_variance, ref_variance = [], []
        for case in EDGE_CASES:
            prefix = corner.folder / f"edge_noise_{temp}_{case}"
            current = read_currents(f"{prefix}_current.txt")
            line = sum(white for white, _ in read_device_noise(f"{prefix}_line.txt", unreadable).values())
            ref = sum(white for white, _ in read_device_noise(f"{prefix}_ref.txt", unreadable).values())
            line_variance.append(stage_jitter(line, current["vholdline"], step) ** 2)
            ref_variance.append(stage_jitter(ref, current["vholdref"], delay / REFBUF_STAGES) ** 2)
        tdc.append(math.sqrt(TDC_STAGES * np.mean(line_variance)))
        reference.append(math.sqrt(REFBUF_STAGES * np.mean(ref_variance)))
    return max(reference), max(tdc)


def noise_params(corner, params=None):
    """The "noise" block of the model parameters at the corner, from charge kicks and .noise.

    params are the corner's measured block parameters (read from the run folder's
    model_params.json when not given); they choose the codes for 1.2 GHz and
    give the TDC step and the reference buffer's delay.
    """
    if params is None:
        path = pathlib.Path(corner.folder) / "model_params.json"
        try:
            params = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: no measured parameters ({error})") from None
    rings = dco_noise_runs(corner, params)
    unreadable = set()
    reference, tdc = edge_jitter(corner, params, unreadable)
    for ring in rings:
        if not (ring["c"] > 0 and ring["k"] > 0):
            raise ValueError("the DCO's noise came out empty")
        ring["l_1mhz_dbc"] = float(dco_phase_noise_dbc(ring["c"], ring["k"], 1e6))
    details = {"caveat": CAVEAT, "temps": field(params, "temps"), "ring_runs": rings,
               "edge_unreadable_generators": sorted(unreadable), "ref_jitter_s": reference, "tdc_jitter_s": tdc}
    (pathlib.Path(corner.folder) / "dco_noise.json").write_text(json.dumps(details, indent=1) + "\n")
    return {"dco_white_c_s": [ring["c"] for ring in rings], "dco_flicker_hz3": [ring["k"] for ring in rings],
            "ref_jitter_s": reference, "tdc_jitter_s": tdc}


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
    parser = argparse.ArgumentParser(description="DCO noise from charge kicks and .noise, and the loop's jitter budget.")
    parser.add_argument("params", nargs="?", help="model parameters with their noise block (JSON); "
                        "without it, the corner that signoff sets is measured")
    parser.add_argument("--plot", help="draw the phase noise by source to this PNG")
    args = parser.parse_args(argv)
    try:
        if args.params:
            params = json.loads(pathlib.Path(args.params).read_text())
            run = args.params
        else:
            from benches import blockfit
            from benches.spicerun import Corner
            corner = Corner()
            path = corner.folder / "model_params.json"
            params = json.loads(path.read_text()) if path.exists() else blockfit.measure(corner)
            started = blockfit.cpu_seconds()
            params["noise"] = noise_params(corner, params)
            print(f"noise_minutes = {(blockfit.cpu_seconds() - started) / 60:.2f}")
            path.write_text(json.dumps(params, indent=1) + "\n")
            details = json.loads((corner.folder / "dco_noise.json").read_text())
            for temp, ring in zip(details["temps"], details["ring_runs"]):
                print(f"dco_l_1mhz_dbc_{temp} = {ring['l_1mhz_dbc']:.2f}")
            run = f"{path}"
        ends = [0, 1]
        terms = [report(params, design_loop(params, end)) for end in ends]
        if args.plot:
            end = max(ends, key=lambda one: terms[one]["total"])
            corner = params.get("corner", "?")
            draw(params, design_loop(params, end), args.plot,
                 f"{corner}, {field(params, 'temps')[end]} C, design loop gain (estimate, {pathlib.Path(run).name})")
    except (OSError, ValueError, KeyError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
