"""Block measurements at the corner that set the loop model's parameters."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import divider as divider_meas  # noqa: E402
from meas import periods  # noqa: E402
from meas import tdc as tdc_meas  # noqa: E402
from meas.edges import crossings, read_wrdata  # noqa: E402
from benches.spicerun import includes, run_spice  # noqa: E402

TEMPS = (-40, 125)
BANDS = 32
FINE_TOP = 127
F_TARGET = 1.2e9
STEPS_PER_CYCLE = 50
TMAX = 1 / F_TARGET / STEPS_PER_CYCLE

# Code steps of the DCO sweep, in cycles of the ring. Every step is read over its periods
# after the first SETTLE_CYCLES: the cycle of the code change, and the next, which is up to
# 3 % off after a fine step down. From the third on, a band step is within 3e-4, which its
# one period resolves. The time grid leaves up to 4e-4 on single periods, so the curve
# steps read four. A quarter dither unit moves the ring by about 4e-4, so the dither steps
# read sixteen.
SETTLE_CYCLES = 2
STARTUP_CYCLES = 4
BAND_CYCLES = 3
CURVE_CYCLES = 6
DITHER_CYCLES = 18
# the curve sweep's first band holds this long after the start, as long as a walk of a few bands
CURVE_START_CYCLES = 16

# the fine curve and the dither units are read at the bands that band search picks for these
# outputs, at both temperature ends, so at the ends of every ramp
CURVE_TARGETS = (0.8e9, 1.0e9, 1.2e9)

# The logic drives every code pin through a kit buf_2, whose output holds 0.74 kOhm low and
# 2.4 kOhm high (tt, 27 C). The sweep puts a resistor of that order in its place, because
# the ring couples into the pins: held straight, the fine curve moved by up to 1 %.
PIN_RESISTANCE = 1.5e3
# the caldiv's clock input takes 6.5 fC a rising edge at 1.8 V, at both temperature ends
CALDIV_INPUT = 3.6e-15

# The fine curve is read at whole codes on both sides of every carry into the
# upper three bits, because the bank's frequency is not a sum of bit steps:
# those carries are where a sum of single-bit steps goes wrong by several LSB.
# Each dither unit is switched on alone at 64, against all three off, in every curve band. A
# unit's share of the mean fine step falls by a third from band 16 to band 31 at ss, so the model
# takes it linear in the band between curve bands, as it takes the curve.
CURVE_CODES = (0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 127)
DITHER_CODE = 64
DITHER_MASKS = (0b001, 0b010, 0b100)

DCO_PINS = ["en", *(f"bt{k}" for k in range(7)), "bm0", "bm1", *(f"f{k}" for k in range(7)), "d0", "d1", "d2"]
CODE_PINS = [*(f"bt{k}" for k in range(7)), "bm0", "bm1", *(f"f{k}" for k in range(7)), "d0", "d1", "d2"]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def band_bits(band):
    """Bank bits for a band: 31 - band units, thermometer first, then the binary parts."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    units = BANDS - 1 - band
    bits = {f"bt{k}": int(k < units % 8) for k in range(7)}
    bits["bm0"], bits["bm1"] = (units >> 3) & 1, (units >> 4) & 1
    return bits


def code_bits(band, fine, dither):
    if not 0 <= fine <= FINE_TOP:
        raise ValueError(f"fine code {fine} outside 0..{FINE_TOP}")
    bits = band_bits(band)
    bits.update({f"f{k}": (fine >> k) & 1 for k in range(7)})
    bits.update({f"d{k}": (dither >> k) & 1 for k in range(3)})
    return bits


def dco_schedule(curve_bands=(), bands=range(BANDS)):
    """(band, fine, dither units, cycles, role) of every step.

    The bands run in a snake over fine 0 and 127, so each step moves one bank.
    A curve band's codes rise (or fall) between its own two band steps,
    because a jump of many band units leaves a slow tail of about 1e-4 that
    would spoil the small steps, and a falling or rising run keeps every step
    small.
    """
    bands = list(bands)
    steps = []
    for index, band in enumerate(bands):
        fines = (0, FINE_TOP) if index % 2 == 0 else (FINE_TOP, 0)
        if band in curve_bands:
            curve = curve_steps(band)
            curve = curve if fines[0] == 0 else curve[::-1]
            steps += [(band, fines[0], 0, BAND_CYCLES, "band"), *curve, (band, fines[1], 0, BAND_CYCLES, "band")]
        else:
            steps += [(band, fine, 0, BAND_CYCLES, "band") for fine in fines]
    first = bands[0]
    steps[0] = (first, 0, 0, CURVE_START_CYCLES if first in curve_bands else STARTUP_CYCLES, "band")
    return steps


def curve_steps(band):
    """The curve codes of one band, rising, with each dither unit switched on alone at DITHER_CODE."""
    curve = []
    for fine in CURVE_CODES:
        if fine == DITHER_CODE:
            curve.append((band, fine, 0, DITHER_CYCLES, "curve"))
            curve += [(band, fine, mask, DITHER_CYCLES, "dither") for mask in DITHER_MASKS]
        else:
            curve.append((band, fine, 0, CURVE_CYCLES, "curve"))
    return curve


def curve_bands(low, high, targets=CURVE_TARGETS):
    """Bands of the fine curve: for each target and temperature end, the band whose range holds it nearest
    its middle, as band search leaves it.

    low and high hold the band tables at fine 0 and 127, one row an end.
    """
    found = set()
    for end in range(len(low)):
        for target in targets:
            inside = [band for band in range(BANDS) if low[end][band] <= target <= high[end][band]]
            if not inside:
                raise ValueError(f"no band reaches {target / 1e9:.3f} GHz at temperature end {end}")
            found.add(min(inside, key=lambda band: abs(target - (low[end][band] + high[end][band]) / 2)))
    return sorted(found)


def state_table(steps):
    """d_state table: one state a ring cycle, the step's code on the outputs.

    mark toggles at every step and done rises in the last state, which holds.
    """
    lines = ["* state " + " ".join(CODE_PINS) + " mark done  input  next"]
    state = 0
    for index, (band, fine, dither, cycles, _) in enumerate(steps):
        bits = code_bits(band, fine, dither)
        outputs = " ".join(f"{bits[pin]}s" for pin in CODE_PINS) + f" {index % 2}s 0s"
        for _ in range(cycles):
            lines.append(f"{state} {outputs} 0 -> {state + 1}")
            state += 1
    lines.append(f"{state} {outputs[:-5]} {len(steps) % 2}s 1s 0 -> {state}")
    return "\n".join(lines) + "\n"


def dco_circuit(corner, temp, title, pins="held", caldiv=True):
    """The DCO with its taps, output load and caldiv, inputs l_<pin> open.

    The prescaler's clock inputs are the caldiv bench's estimate: on a run at
    tt, 27 C, band 26, fine 64, the prescaler on transistors moved the ring by
    1e-4 of its frequency and took 44 % of the run time. With pins "held" each
    pin is joined to its l_<pin> node, for runs at one code, and with "driven"
    it is fed through PIN_RESISTANCE. Without caldiv, its clock input's
    capacitance stands in for it.
    """
    if pins not in ("held", "driven"):
        raise ValueError(f"pins must be held or driven, not {pins!r}")
    lines = [f"* {title} at {temp} C", *includes(corner), f".temp {temp}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "xdco VDD VSS " + " ".join(DCO_PINS) + " ring0 ring1 ring2 dco",
             "xtap VDD VSS ring0 ck ckb tapbuf",
             "xout VDD VSS ring1 CLK_OUT outbuf", "cload CLK_OUT VSS 200f"]
    lines += ["xcal VDD VSS ck fclk caldiv", "cfclk fclk VSS 10f"] if caldiv else [f"ccal ck VSS {CALDIV_INPUT:g}"]
    lines += ["cpre ck VSS 23f", "cpreb ckb VSS 23f", "ven l_en 0 {vdd}"]
    for pin in DCO_PINS:
        source = "l_en" if pin == "en" else f"l_{pin}"
        if pins == "driven":
            lines.append(f"r{pin}drive {pin} {source} {PIN_RESISTANCE:g}")
        else:
            lines.append(f"v{pin}held {pin} {source} 0")
    return lines


def code_sources(vdd, band, fine, dither=0):
    bits = code_bits(band, fine, dither)
    return [f"vl{pin} l_{pin} 0 {bits[pin] * vdd:g}" for pin in CODE_PINS]


def dco_deck(corner, temp, table, span, wave):
    """The DCO circuit with its codes stepped once a ring cycle.

    A d_state machine clocked by ck stands in for the logic, so every step
    lasts a whole number of ring cycles whatever the band. Its bridges would
    cut trtol to 1 and double the time points, so xtrtol keeps the default.
    The pins are driven through PIN_RESISTANCE, because the kit buffers took
    half of the run. The caldiv's input capacitance stands in for the caldiv,
    which took a quarter and moved no frequency by more than 2e-4 (1e-5 on average).
    """
    lines = dco_circuit(corner, temp, "DCO code sweep", pins="driven", caldiv=False)
    lines += ["vzero zero 0 0",
              ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)",
              ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
              f'.model stepper d_state(clk_delay=20p reset_delay=20p state_file="{table}" reset_state=0)',
              "aclock [ck zero] [g_ck g_zero] to_logic",
              "aseq [g_zero] g_ck g_zero [" + " ".join(f"o_{pin}" for pin in CODE_PINS) + " o_mark o_done] stepper",
              "aout [" + " ".join(f"o_{pin}" for pin in CODE_PINS) + " o_mark o_done] [" +
              " ".join(f"l_{pin}" for pin in CODE_PINS) + " mark done] from_logic",
              "rmark mark 0 1meg", "rdone done 0 1meg",
              ".ic v(ring0)=0 v(ring1)={vdd}", ".option klu bypass=1 xtrtol=7",
              ".control", "save v(ck) v(mark) v(done)", f"stop when v(done) > {corner.vdd / 2:g}",
              f"tran {TMAX:.4g} {span:.4g} 0 {TMAX:.4g} uic", f"wrdata {wave} v(ck) v(mark)",
              "rusage traniter tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_frequencies(t, clock, mark, vdd, steps):
    """Mean frequency of every step over its periods after SETTLE_CYCLES, from the clock's rising edges.

    A step starts at the clock edge that toggles the marker; it must hold
    exactly its number of cycles, or the sweep did not run as planned.
    """
    level = vdd / 2
    rise = crossings(t, clock, level, "rise")
    toggles = np.sort(np.concatenate([crossings(t, mark, level, "rise"), crossings(t, mark, level, "fall")]))
    if toggles.size != len(steps):
        raise ValueError(f"the sweep finished {toggles.size} steps of {len(steps)}")
    ends = np.searchsorted(rise, toggles) - 1
    found = []
    for index, (band, fine, dither, cycles, _) in enumerate(steps):
        whole = cycles - SETTLE_CYCLES
        if whole < 1:
            raise ValueError(f"step {index} (band {band}, fine {fine}) has no period after its {cycles} cycles settle")
        last = ends[index]
        # the first step also holds the start-up, from the first edge on
        first = ends[index - 1] if index > 0 else 0
        if last >= rise.size or last - first != (cycles if index > 0 else cycles - 1):
            raise ValueError(f"step {index} (band {band}, fine {fine}) did not hold {cycles} cycles")
        window = rise[last - whole:last + 1]
        found.append(whole / (window[-1] - window[0]))
    return np.array(found)


def fine_curve(steps, frequencies, band):
    """A curve band's share of f(127) - f(0) at each curve code, and each dither unit in mean LSBs of that range."""
    at = {}
    for (step_band, fine, dither, _, role), frequency in zip(steps, frequencies):
        if step_band == band and role in ("curve", "dither"):
            at[(fine, dither)] = frequency
    needed = [*((fine, 0) for fine in CURVE_CODES), *((DITHER_CODE, mask) for mask in DITHER_MASKS)]
    missing = [code for code in needed if code not in at]
    if missing:
        raise ValueError(f"the sweep has no step at band {band}, codes {missing}")
    if not all(math.isfinite(at[code]) for code in needed):
        raise ValueError(f"band {band} has a frequency that is not finite")
    curve = np.array([at[(fine, 0)] for fine in CURVE_CODES])
    rise = np.diff(curve)
    if np.any(rise <= 0):
        code = CURVE_CODES[int(np.argmin(rise))]
        raise ValueError(f"band {band} does not rise after fine {code}: {np.round(rise / 1e6, 3)} MHz")
    span = curve[-1] - curve[0]
    units = [(at[(DITHER_CODE, mask)] - at[(DITHER_CODE, 0)]) / (span / FINE_TOP) for mask in DITHER_MASKS]
    if min(units) <= 0:
        raise ValueError(f"a dither unit does not raise the frequency at band {band}: {np.round(units, 3)} LSB")
    return (curve - curve[0]) / span, units


def band_tables(steps, frequencies):
    """f at fine 0 and at fine 127 for every band, from the sweep's band steps."""
    table = {}
    for (band, fine, _, _, role), frequency in zip(steps, frequencies):
        if role == "band":
            table[(band, fine)] = frequency
    if len(table) != 2 * BANDS:
        raise ValueError(f"the sweep has {len(table)} band steps, {2 * BANDS} are needed")
    low = np.array([table[(band, 0)] for band in range(BANDS)])
    high = np.array([table[(band, FINE_TOP)] for band in range(BANDS)])
    if np.any(high <= low):
        bad = int(np.argmax(high <= low))
        raise ValueError(f"band {bad} is not faster at fine {FINE_TOP} than at fine 0")
    return low, high


def run_parallel(jobs):
    """Run (deck, name) pairs in the run folder, two ngspice at a time, in order of the list."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_spice, deck, folder, name) for deck, folder, name in jobs]
        return [future.result() for future in futures]


def sweep_decks(corner, name, steps, temps=TEMPS):
    """One code sweep deck at each temperature end, run side by side; the frequency of every step at each end."""
    # the slowest band at the slowest corner runs at about 0.38 GHz; the run stops when the sweep ends
    span = sum(step[3] for step in steps) * 3.5e-9
    jobs = []
    for temp in temps:
        table = f"{name}_states_{temp}.txt"
        (corner.folder / table).write_text(state_table(steps))
        jobs.append((dco_deck(corner, temp, table, span, f"{name}_{temp}.txt"), corner.folder, f"{name}_{temp}"))
    run_parallel(jobs)
    found = []
    for temp in temps:
        path = corner.folder / f"{name}_{temp}.txt"
        t, columns = read_wrdata(path)
        if len(columns) != 2:
            raise ValueError(f"{path}: expected v(ck) and v(mark)")
        found.append(step_frequencies(t, *columns, corner.vdd, steps))
    return found


def measure_dco(corner, temps=TEMPS):
    """Band tables from a sweep of every band, then the fine curve and dither units at the curve bands.

    The second sweep walks the snake from the lowest curve band to the highest,
    so every curve band is reached one bank step at a time. temps are the
    temperature ends measured, each with its own row.
    """
    steps = dco_schedule()
    tables = [band_tables(steps, frequencies) for frequencies in sweep_decks(corner, "dco_sweep", steps, temps)]
    chosen = curve_bands([low for low, _ in tables], [high for _, high in tables])
    steps = dco_schedule(chosen, range(chosen[0], chosen[-1] + 1))
    curves = sweep_decks(corner, "dco_curves", steps, temps)
    found = {"f_fine0_hz": [low.tolist() for low, _ in tables], "f_fine127_hz": [high.tolist() for _, high in tables],
             "curve_bands": chosen, "fine_codes": list(CURVE_CODES), "fine_curve": [], "dither_lsb": []}
    for frequencies in curves:
        read = [fine_curve(steps, frequencies, band) for band in chosen]
        found["fine_curve"].append([curve.tolist() for curve, _ in read])
        found["dither_lsb"].append([[float(unit) for unit in units] for _, units in read])
    return found


# ---- divider and caldiv windows ---------------------------------------------------------------------------

# N = 23 (P = 5, S = 3), so that mc switches in every divider period
GLIDE_N = 23
# each load's glides start inside its band: R_lo's lower edge lies near or above 1 GHz at tt and ff
GLIDE_START = {0: 1.0e9, 1: 1.7e9}
GLIDE_RESET = 4e-9
GLIDE_HOLD = 30e-9
# ln f per input cycle, 10 % of frequency a prescaler period
GLIDE_RATE = 0.02
GLIDE_ENDS = {"up": 2.9e9, "down": 0.3e9}
GLIDE_STEPS_PER_CYCLE = 20
GLIDE_MAX_STEP = 25e-12
LOADS = {0: "hi", 1: "lo"}
CALDIV_RATIO = 8


def glide_span(way, start):
    """Run length and largest time step of a glide from start to its end."""
    end = GLIDE_ENDS[way]
    beta = GLIDE_RATE if way == "up" else -GLIDE_RATE
    span = GLIDE_HOLD + (1 - start / end) / (beta * start)
    # 20 steps a cycle at the top of the up glide. A dynamic latch's verdict moves with the time
    # step, so no glide takes a step over GLIDE_MAX_STEP: R_lo's hold near its lower edge read
    # 0.62 to 0.93 GHz at 100 ps in the divider bench.
    step = min(1 / (GLIDE_STEPS_PER_CYCLE * (end if way == "up" else start)), GLIDE_MAX_STEP)
    return span, step, beta


def divider_deck(corner, temp):
    """Tap buffer, prescaler, P/S counters at N = 23, caldiv and bias, from a gliding tap source.

    Every glide starts at 1 GHz after a reset of the counters. The bias has its
    own supply from t = 0 and the rest ramps up in the first nanosecond, so the
    operating point holds the bias settled and the dynamic latches off.
    """
    p, s = divmod(GLIDE_N, 4)
    levels = {"p0": p & 1, "p1": (p >> 1) & 1, "p2": (p >> 2) & 1, "s0": s & 1, "s1": (s >> 1) & 1}
    lines = [f"* divider and caldiv glides at {temp} C", *includes(corner), f".temp {temp}",
             f".param lsel=0 f0={GLIDE_START[0]:g} t1={GLIDE_HOLD:g} beta=0",
             "vdd VDD 0 pwl(0 0 1n {vdd})", "vss VSS 0 0", "vbias VDDB 0 {vdd}",
             "* tap: 80 ps edges at any frequency, behind the ring node's drive",
             ".func flocal(t) {t < t1 ? f0 : f0 / (1 - beta*f0*(t - t1))}",
             ".func phase(t) {t < t1 ? f0*t : f0*t1 + (beta == 0 ? f0*(t - t1) : -ln(1 - beta*f0*(t - t1))/beta)}",
             "bsrc src 0 V = {vdd}/2 * (1 + tanh(2.2 / (2*pi*80e-12) / flocal(time) * sin(2*pi*phase(time))))",
             "rtap src tap 500",
             "xtap VDD VSS tap ck ckb tapbuf",
             "xbias VDDB VSS nbias pbias bias_bm",
             "xpre VDD VSS ck ckb mc load_sel nbias pclk prescaler",
             "xcnt VDD VSS pclk p0 p1 p2 s0 s1 rst mc div_clk pscount",
             "* the TDC's start input and the logic's clock root (estimates)",
             "cstart div_clk VSS 10f",
             "xcal VDD VSS ck fclk caldiv", "cfclk fclk VSS 10f"]
    for pin, level in levels.items():
        lines += [f"v{pin} l_{pin} 0 {level * corner.vdd:g}", f"xb{pin} l_{pin} VSS VSS VDD VDD {pin} sky130_fd_sc_hd__buf_2"]
    lines += ["vload l_load 0 {vdd*lsel}", "xbload l_load VSS VSS VDD VDD load_sel sky130_fd_sc_hd__buf_2",
              f"vrst l_rst 0 pwl(0 {{vdd}} {GLIDE_RESET:g} {{vdd}} {GLIDE_RESET + 50e-12:g} 0)",
              "xbrst l_rst VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2",
              ".option klu", ".control"]
    for load, name in LOADS.items():
        for way in GLIDE_ENDS:
            span, step, beta = glide_span(way, GLIDE_START[load])
            lines += [f"alterparam lsel = {load}", f"alterparam f0 = {GLIDE_START[load]:g}", f"alterparam beta = {beta:g}", "reset",
                      f"tran {step:.4g} {span:.4g} 0 {step:.4g}",
                      f"wrdata glide_{temp}_{name}_{way}.txt v(tap) v(pclk) v(div_clk) v(mc)",
                      f"wrdata caldiv_{temp}_{name}_{way}.txt v(tap) v(fclk)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_right(inputs, bounds, wrong):
    """Input frequency at the end of the last right period before the first wrong one, None if there is none."""
    good = np.arange(wrong.size) if not wrong.any() else np.arange(np.argmax(wrong))
    if good.size == 0:
        return None
    inside = inputs[(inputs >= bounds[good[-1]]) & (inputs < bounds[good[-1] + 1])]
    return float(1 / (inside[-1] - inside[-2]))


def caldiv_edge(path, after):
    """Furthest input frequency from the glide's start over which every caldiv period holds 8 cycles.

    The first fclk period is the divider's start-up and is not judged. None
    when no period after it is right.
    """
    t, columns = read_wrdata(path)
    if len(columns) != 2:
        raise ValueError(f"{path}: expected v(tap) and v(fclk), got {len(columns)} columns")
    tap, fclk = columns
    level = 0.5 * (tap.max() + tap.min())
    if tap.max() - tap.min() < 0.5 * level:
        raise ValueError(f"{path}: the tap clock does not swing")
    inputs = crossings(t, tap, level, "rise")
    outputs = crossings(t, fclk, level, "rise")
    outputs = outputs[(outputs > after) & (outputs <= inputs[-1])][1:]
    if outputs.size < 2 or inputs.size < 2:
        return None
    return last_right(inputs, outputs, periods.phase_cycles(inputs, outputs) != CALDIV_RATIO)


def prescaler_edge(path, after):
    """Furthest input frequency from the glide's start over which the prescaler divides by 4 + mc.

    The pclk periods are judged as in meas.divider.band_edge (pclk_periods). None
    when no period is right.
    """
    inputs, first, pclk, wrong = divider_meas.pclk_periods(path, after)
    if first is None or pclk.size < 2:
        return None
    return last_right(inputs, pclk, wrong)


def window(low, high, what, starts):
    if low is None or high is None:
        raise ValueError(f"{what}: no right period after the start in one of the glides")
    if not all(low < start < high for start in starts):
        raise ValueError(f"{what}: the window {low / 1e9:.3f} to {high / 1e9:.3f} GHz does not hold the glides' start")
    return low, high


def measure_dividers(corner):
    run_parallel([(divider_deck(corner, temp), corner.folder, f"glides_{temp}") for temp in TEMPS])
    divider = {name: {"fmin_hz": [], "fmax_hz": []} for name in LOADS.values()}
    caldiv = {"fmin_hz": [], "fmax_hz": []}
    for temp in TEMPS:
        lowest, highest = [], []
        for load, name in LOADS.items():
            found = {}
            for way in GLIDE_ENDS:
                found[way] = prescaler_edge(corner.folder / f"glide_{temp}_{name}_{way}.txt", GLIDE_RESET)
                ends = caldiv_edge(corner.folder / f"caldiv_{temp}_{name}_{way}.txt", GLIDE_RESET)
                (lowest if way == "down" else highest).append(ends)
            low, high = window(found["down"], found["up"], f"prescaler, load {name}, {temp} C", [GLIDE_START[load]])
            divider[name]["fmin_hz"].append(low)
            divider[name]["fmax_hz"].append(high)
        if None in lowest or None in highest:
            raise ValueError(f"caldiv: no right period after the start in a glide at {temp} C")
        low, high = window(max(lowest), min(highest), f"caldiv, {temp} C", GLIDE_START.values())
        caldiv["fmin_hz"].append(low)
        caldiv["fmax_hz"].append(high)
    return divider, caldiv


# ---- TDC and reference buffer -----------------------------------------------------------------------------

T_REF = 20e-9
REF_EDGE = 100e-12
FIRST_REF = 11e-9
TDC_BITS = 16
# The line's step comes from the probe's taps, as the TDC bench takes it; on the TDC's first cut it agreed
# with the thresholds of a whole code sweep within 0.3 % (tt, both ends). The thresholds come from a
# search: a first sweep every half step from -9 to +9 steps brackets each bit, and each round then
# halves the brackets that are still wider than its aim, all sixteen to a quarter step and the middle
# eight (codes -4 to +4, where the loop works) to an eighth. The first sweep also holds one long pulse
# 7 steps early and pulses from 19 steps down to 11.5.
COARSE_SPAN = 9.0
COARSE_SPACING = 0.5
ROUNDS = ((range(16), 0.25), (range(4, 12), 0.125))
MIDDLE_BITS = range(4, 12)
PULSE_PHASE_STEPS = -7
PULSE_STEPS = (19, 16.5, 14, 11.5)
LONG_PULSE = 3.333e-9
READ_AFTER = 15e-9
# points of a round closer than this (in steps) serve as one
MERGE_STEPS = 0.02
# The sweep runs with bypass: against the probe's options it read the same bits at tt and
# ff, both ends, its offset within 0.005 LSB, in 75 % of the time. The probe keeps them,
# because bypass moved the reference delay by 0.6 ps, which shifts every pulse of the sweep.
# A charge tolerance of 3e-16 moved the line's step by 0.18 ps and flipped a bit at ff, 125 C.
PROBE_OPTIONS = "chgtol=1e-16"
SWEEP_OPTIONS = "chgtol=1e-16 bypass=1"


def tdc_frame(corner, temp, title, options, header=None):
    """The TDC as the loop sees it: reference pad and buffer on stop, div_clk from a kit buffer on start.

    header, when given, takes the place of the corner's own (a mismatch sample).
    """
    lines = includes(corner)
    if header is not None:
        lines = [f'.include "{header}"', *lines[1:]]
    return [f"* {title} at {temp} C", *lines, f".temp {temp}",
            "vsupply VDD 0 {vdd}", "vss VSS 0 0",
            "* reference: 50 ohm into the 1 pF pad; the source starts high, so the arbiter starts clear",
            f"vrefsrc refsrc 0 pulse({{vdd}} 0 1n {REF_EDGE:g} {REF_EDGE:g} {T_REF / 2 - REF_EDGE:g} {T_REF:g})",
            "rref refsrc pad 50", "cpad pad VSS 1p",
            "xref VDD VSS pad ref_clk refbuf", "* logic clock root", "cclk ref_clk VSS 20f",
            "* divider output stage", "rdiv divsrc diva 100",
            "xdrv diva VSS VSS VDD VDD div_clk sky130_fd_sc_hd__buf_2",
            "xtdc VDD VSS div_clk ref_clk " + " ".join(f"q{k}" for k in range(TDC_BITS)) + " late tdc",
            "* logic inputs: flop D pin and route",
            *(f"cq{k} q{k} VSS 4f" for k in range(TDC_BITS)), "clate late VSS 4f",
            "* the flops' hold nodes carry a few fC, far below the default charge tolerance",
            f".option klu {options}"]


def divider_source(vdd, pulses):
    """PWL of the divider source: (rise time, width) pulses with 60 ps edges."""
    points = ["0 0"]
    for start, width in pulses:
        points += [f"{start:.6e} 0", f"{start + 60e-12:.6e} {vdd:g}", f"{start + width:.6e} {vdd:g}",
                   f"{start + width + 60e-12:.6e} 0"]
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return ["vdivsrc divsrc 0 pwl(", *(f"+ {row}" for row in rows), "+ )"]


def tdc_probe_deck(corner, temp, name, header=None):
    """One divider pulse 1 ns before the second reference edge: line step, driver latency, reference delay."""
    ref_edge = FIRST_REF + T_REF
    lines = tdc_frame(corner, temp, "TDC probe", PROBE_OPTIONS, header)
    lines += divider_source(corner.vdd, [(ref_edge - 1e-9, LONG_PULSE)])
    lines += [".control", "save v(ref_clk) v(div_clk) v(xtdc.n1) v(xtdc.n13)",
              f"tran 20p {ref_edge + 5e-9:.4g} 0 1n",
              f"wrdata {name}.txt v(ref_clk) v(div_clk) v(xtdc.n1) v(xtdc.n13)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_figures(path, vdd):
    """(line step, divider driver latency, reference delay) from the probe run.

    The step is the time from tap 1 to tap 13 crossing mid supply, over 12, as
    the TDC bench takes it. Both delays run from the start of their source's edge.
    """
    t, columns = read_wrdata(path)
    if len(columns) != 4:
        raise ValueError(f"{path}: expected ref_clk, div_clk, n1 and n13, got {len(columns)} columns")
    reference, divider, tap1, tap13 = columns
    level = vdd / 2
    ref_rise = crossings(t, reference, level, "rise")
    div_rise = crossings(t, divider, level, "rise")
    ref_edge = FIRST_REF + T_REF
    div_start = ref_edge - 1e-9
    if ref_rise.size != 2 or div_rise.size != 1:
        raise ValueError(f"{path}: expected two reference edges and one divider edge, got {ref_rise.size} and {div_rise.size}")
    # odd taps rise on a rising start
    one = crossings(t, tap1, level, "rise")
    thirteen = crossings(t, tap13, level, "rise")
    one, thirteen = one[one > div_start], thirteen[thirteen > div_start]
    if one.size < 1 or thirteen.size < 1 or thirteen[0] <= one[0]:
        raise ValueError(f"{path}: the start edge did not run down the line")
    step = (thirteen[0] - one[0]) / 12
    return step, div_rise[0] - div_start, ref_rise[1] - ref_edge


def sweep_plan(step, pulses=True):
    """(phase at the ports, width) of every cycle of the first sweep: the half-step points, then the pulse sweep."""
    count = int(round(2 * COARSE_SPAN / COARSE_SPACING)) + 1
    plan = [((-COARSE_SPAN + k * COARSE_SPACING) * step, LONG_PULSE) for k in range(count)]
    if pulses:
        plan.append((PULSE_PHASE_STEPS * step, LONG_PULSE))
        plan += [(PULSE_PHASE_STEPS * step, width * step) for width in PULSE_STEPS]
    return plan


def next_round(phase, bits, wanted, aim, step):
    """Phases that halve every bracket of the wanted bits still wider than aim steps, merged where they meet.

    A bit whose split lies at an end of the points has no bracket, and fails.
    """
    order = np.argsort(phase, kind="stable")
    phase, bits = np.asarray(phase)[order], np.asarray(bits)[order]
    found = []
    for k, split in zip(range(TDC_BITS), tdc_meas.splits(bits)):
        if k not in wanted:
            continue
        if split == 0 or split == phase.size:
            raise ValueError(f"bit {k} does not fall inside the sweep")
        low, high = phase[split - 1], phase[split]
        if high - low > aim * step * (1 + 1e-6):
            found.append(0.5 * (low + high))
    merged = []
    for point in sorted(found):
        if not merged or point - merged[-1] > MERGE_STEPS * step:
            merged.append(point)
    return merged


def tdc_sweep_deck(corner, temp, plan, latency, delay, name, header=None):
    """One divider pulse a reference cycle, placed by the probe's latency and delay; cycle 0 is left idle."""
    pulses = [(FIRST_REF + (index + 1) * T_REF + delay + phase - latency, width)
              for index, (phase, width) in enumerate(plan)]
    stop = FIRST_REF + (len(plan) + 1) * T_REF + READ_AFTER + 1e-9
    save = ["v(ref_clk)", "v(div_clk)", *(f"v(q{k})" for k in range(TDC_BITS)), "v(late)"]
    lines = tdc_frame(corner, temp, "TDC sweep", SWEEP_OPTIONS, header) + divider_source(corner.vdd, pulses)
    lines += [".control", "save " + " ".join(save), f"tran 20p {stop:.4g} 0 1n",
              f"wrdata {name}.txt " + " ".join(save), "rusage traniter tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_readings(path, vdd, cycles):
    """(phase, high time, bits, late) of every cycle after the idle one, each read 15 ns after its reference edge."""
    t, columns = read_wrdata(path)
    if len(columns) != TDC_BITS + 3:
        raise ValueError(f"{path}: expected ref_clk, div_clk, {TDC_BITS} bits and late, got {len(columns)} columns")
    reference, divider, *outputs = columns
    level = vdd / 2
    ref_rise = crossings(t, reference, level, "rise")
    div_rise = crossings(t, divider, level, "rise")
    div_fall = crossings(t, divider, level, "fall")
    if ref_rise.size < cycles + 1 or div_rise.size != cycles or div_fall.size != cycles:
        raise ValueError(f"{path}: {ref_rise.size} reference and {div_rise.size} divider edges for {cycles} cycles")
    edges = ref_rise[1:cycles + 1]
    if t[-1] < edges[-1] + READ_AFTER:
        raise ValueError(f"{path}: the run ends before the last reading")
    phase = div_rise - edges
    if np.any(np.abs(phase) > T_REF / 4):
        raise ValueError(f"{path}: a divider edge is not next to its reference edge")
    levels = np.array([np.interp(edges + READ_AFTER, t, wave) for wave in outputs]).T
    bits = (levels > level).astype(int)
    return phase, div_fall - div_rise, bits[:, :TDC_BITS], bits[:, TDC_BITS]


def mid_offset(thresholds, step):
    """Mid-code offset in steps: the mean of the middle bits' thresholds, which must fall from bit to bit."""
    if step <= 0:
        raise ValueError("the step must be positive")
    middle = np.asarray(thresholds, float)[list(MIDDLE_BITS)]
    if not np.all(np.isfinite(middle)) or np.any(np.diff(middle) >= 0):
        raise ValueError("the middle thresholds are out of order")
    return float(middle.mean() / step)


def search_thresholds(phase, bits):
    """Each bit's threshold, midway in its bracket, from every point of the search; they must fall bit by bit."""
    order = np.argsort(phase, kind="stable")
    phase, bits = np.asarray(phase)[order], np.asarray(bits)[order]
    splits = tdc_meas.splits(bits)
    if np.any(splits == 0) or np.any(splits == phase.size):
        raise ValueError("a bit does not fall inside the sweep")
    found = tdc_meas.thresholds(phase, bits)
    if np.any(np.diff(found) >= 0):
        raise ValueError("the thresholds are out of order")
    return found


def least_pulse(width, bits, reference):
    """Least high time from which every longer pulse reads the reference bits."""
    order = np.argsort(width)[::-1]
    width, right = width[order], np.all(bits[order] == reference, axis=1)
    if not right[0]:
        raise ValueError("the longest pulse of the sweep already reads wrong")
    if right.all():
        raise ValueError(f"every pulse down to {width[-1] * 1e12:.0f} ps reads right; the sweep is too short")
    return float(width[np.argmin(right) - 1])


def threshold_search(corner, temp, name, header=None, pulses=True):
    """Probe, first sweep and halving rounds at one temperature, one ngspice run after another.

    Returns the step, the reference buffer's delay, the sixteen thresholds,
    the mid-code offset, the least pulse (with pulses) and the points read.
    """
    run_spice(tdc_probe_deck(corner, temp, f"{name}_probe", header), corner.folder, f"{name}_probe")
    step, latency, delay = probe_figures(corner.folder / f"{name}_probe.txt", corner.vdd)
    plan = sweep_plan(step, pulses)
    run_spice(tdc_sweep_deck(corner, temp, plan, latency, delay, f"{name}_sweep", header), corner.folder, f"{name}_sweep")
    phase, high, bits, _ = sweep_readings(corner.folder / f"{name}_sweep.txt", corner.vdd, len(plan))
    count = len(sweep_plan(step, False))
    found = {"step_s": step, "delay_s": delay}
    if pulses:
        found["pulse_s"] = least_pulse(high[count + 1:], bits[count + 1:], bits[count])
    phase, bits = phase[:count], bits[:count]
    for index, (wanted, aim) in enumerate(ROUNDS, start=1):
        points = next_round(phase, bits, wanted, aim, step)
        if not points:
            continue
        plan = [(point, LONG_PULSE) for point in points]
        label = f"{name}_round{index}"
        run_spice(tdc_sweep_deck(corner, temp, plan, latency, delay, label, header), corner.folder, label)
        more_phase, _, more_bits, _ = sweep_readings(corner.folder / f"{label}.txt", corner.vdd, len(plan))
        phase, bits = np.concatenate([phase, more_phase]), np.concatenate([bits, more_bits])
    thresholds = search_thresholds(phase, bits)
    found.update(thresholds_s=thresholds.tolist(), offset_lsb=mid_offset(thresholds, step), points=int(phase.size))
    return found


def kit_section(path, name):
    """The cards of a section of the kit's model library, with whole paths, the sections it calls written out."""
    path = pathlib.Path(path)
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise ValueError(f"{path}: no section {name}")
    lines = []
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f'.include "{path.parent / words[1]}"')
        elif line.startswith("."):
            lines.append(line)
    return lines


def mismatch_header(corner, seed):
    """A header for mismatch sample `seed` at the corner, drawn as the sign-off draws one: the kit's
    mismatch section of the corner's process and `.option seed`, with the corner's temperature, supply and
    options. Written to the run folder; returns its path."""
    if corner.name not in ("tt", "ss", "ff"):
        raise ValueError(f"no mismatch section for corner {corner.name!r}")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* {corner.name}, mismatch sample {seed}", *kit_section(kit, f"{corner.name}_mm")]
    options = [line for line in corner.header.read_text().splitlines() if line.startswith((".option", ".temp", ".param vdd"))]
    if not any(re.search(r"\bseed=\d+", line) for line in options):
        raise ValueError(f"{corner.header}: no .option seed to replace")
    lines += [re.sub(r"\bseed=\d+", f"seed={seed}", line) for line in options]
    path = corner.folder / f"header_mm{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


MISMATCH_RECORD = ROOT / "benches" / "tdc_mismatch.json"
MISMATCH_TEMP = 27


def recorded_sample(path=MISMATCH_RECORD):
    """The mismatch sample that the TDC sweep over the fixed seeds recorded as worst for the jitter."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
        seed = record["worst"]["seed"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no recorded worst mismatch sample ({error})") from None
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"{path}: the recorded sample {seed!r} is not a seed")
    return seed, record


def measure_tdc(corner, mismatch_seed=None, temps=TEMPS):
    """The TDC at the temperature ends temps, and with mismatch_seed one mismatch sample at MISMATCH_TEMP.

    The searches run two at a time, each its own chain of ngspice runs.
    """
    searches = [(temp, f"tdc_{temp}", None, True) for temp in temps]
    if mismatch_seed is not None:
        searches.append((MISMATCH_TEMP, f"tdc_mm{mismatch_seed}", mismatch_header(corner, mismatch_seed), False))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(threshold_search, corner, *search) for search in searches]
        results = [job.result() for job in jobs]
    ends = results[:len(temps)]
    found = {name: [result[name] for result in ends] for name in ("step_s", "offset_lsb", "pulse_s", "thresholds_s")}
    delays = [result["delay_s"] for result in ends]
    mismatch = None
    if mismatch_seed is not None:
        mismatch = dict(results[-1], seed=mismatch_seed, temp=MISMATCH_TEMP)
    return found, delays, mismatch


# ---- all of it ----------------------------------------------------------------------------------------------

def check_params(params):
    """Every number finite and positive where it must be; raises on the first that is not."""
    def walk(value, name):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{name}.{key}" if name else key)
        elif isinstance(value, list):
            for index, item in enumerate(value):
                walk(item, f"{name}[{index}]")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    walk(params, "")
    if min(params["refbuf_delay_s"]) <= 0:
        raise ValueError("refbuf_delay_s must be positive")
    tdc = params["tdc"]
    if min(tdc["step_s"]) <= 0 or min(tdc["pulse_s"]) <= 0:
        raise ValueError("the TDC step and least pulse must be positive")


def measure(corner, mismatch=None):
    """The model's block parameters at both temperature ends; writes model_params.json in the run folder.

    At tt the TDC is also measured on the mismatch sample recorded as worst for
    the jitter (or the seed given), at MISMATCH_TEMP, in "tdc_mismatch". The CPU
    minutes of each part are left in measure.minutes.
    """
    if mismatch is None and corner.name == "tt":
        mismatch, _ = recorded_sample()
    if mismatch is False:
        mismatch = None
    started = cpu_seconds()
    dco = measure_dco(corner)
    dco_minutes = (cpu_seconds() - started) / 60
    divider, caldiv = measure_dividers(corner)
    divider_minutes = (cpu_seconds() - started) / 60 - dco_minutes
    tdc, delays, sample = measure_tdc(corner, mismatch)
    params = {"corner": corner.name, "vdd": corner.vdd, "temps": list(TEMPS), "refbuf_delay_s": delays,
              "dco": dco, "caldiv": caldiv, "divider": divider, "tdc": tdc}
    if sample is not None:
        params["tdc_mismatch"] = sample
    check_params(params)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    minutes = (cpu_seconds() - started) / 60
    measure.minutes = {"dco": dco_minutes, "dividers": divider_minutes,
                       "tdc": minutes - dco_minutes - divider_minutes, "total": minutes}
    return params


def main():
    from benches.spicerun import Corner
    corner = Corner()
    try:
        params = measure(corner)
    except (RuntimeError, ValueError) as error:
        print(f"blockfit: {error}", file=sys.stderr)
        return 1
    for temp, delay in zip(TEMPS, params["refbuf_delay_s"]):
        print(f"refbuf_delay_ps_{temp} = {delay * 1e12:.2f}")
    for name, minutes in measure.minutes.items():
        print(f"measure_{name}_minutes = {minutes:.2f}")
    print(f"# parameters in {corner.folder / 'model_params.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
