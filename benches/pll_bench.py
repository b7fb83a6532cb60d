#!/usr/bin/env python3
"""Closed-loop bench of the PLL at the corner that signoff sets, in the specification's two-run form.

A 3 us loop on transistors takes over two hours a corner, so two runs serve in its
place: a settling run with a behavioural oscillator and dividers fitted to the
transistor DCO at the corner, the reference buffer and TDC on transistors, and ten
reference cycles with every analog block on transistors, started at the locked
codes with a known phase error. Each printed figure names its run.
"""

import argparse
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import edges, lock, periods, phase, power, spur  # noqa: E402
from benches.spicerun import Corner, includes, run_spice  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
NDIV = 24
F_TARGET = NDIV * F_REF
STEP_AT = 0.2e-6
STEP = 200e-12
STEPS_PER_CYCLE = 50
TMAX = 1 / F_TARGET / STEPS_PER_CYCLE
REF_EDGE = 100e-12

# settling run: the behavioural oscillator's edges are breakpoints, so the step
# only has to follow the reference buffer and the TDC
SETTLE_STOP = 3e-6
SETTLE_TMAX = 1e-9
SETTLE_FIRST_AFTER = 40e-9

# transistor run: ten reference cycles from the first divider edge after 20 ns,
# with the divider 100 ps late at the first reference edge. The logic's first two
# corrections reach the DCO 1.85 and 2.85 reference cycles after that edge, so
# the DCO is compared over cycles 2 to 4 with the same deck left without a reference.
CYCLES = 10
CYCLES_FIRST_AFTER = 20e-9
PHASE_ERROR0 = 100e-12
CORRECTION_CYCLES = (2, 4)

# a fine LSB near 1.2 GHz at tt, for the first guess of the fine code
KF_GUESS = 1.7e6

# div_clk is high for one prescaler period, 4 DCO cycles at N = 24 (S = 0)
PULSE_CYCLES = 4

# base gains: Kp = 11/128 and Ki = 141/65536 (Kp/40) fine LSBs a code step
GAIN = (141 << 8) | 11
CTRL_ENABLE_MANUAL = 0x0003

# the logic plan's own figure, until the flow reports the synthesised logic's power
LOGIC_POWER_MW = 1.5

CONTROL_PINS = ["l_en", *(f"l_bt{k}" for k in range(7)), "l_bm0", "l_bm1", *(f"l_f{k}" for k in range(7)),
                *(f"l_d{k}" for k in range(3)), "l_load", "l_p0", "l_p1", "l_p2", "l_s0", "l_s1", "l_rst"]


RING_IC = [".ic v(xa.ring0)=0 v(xa.ring1)={vdd}"]

# buffered nodes inside the analog top that each logic pin drives
CONTROL_NODES = {pin: {"l_en": "en", "l_load": "load_sel", "l_rst": "div_rst"}.get(pin, pin[2:]) for pin in CONTROL_PINS}


def control_levels(band, fine, load):
    """Pin levels (0/1) of the analog top's logic inputs, as the logic drives them."""
    units = 31 - band
    levels = {"l_en": 1, "l_load": load, "l_rst": 0}
    for k in range(7):
        levels[f"l_bt{k}"] = int(k < units % 8)
        levels[f"l_f{k}"] = (fine >> k) & 1
    levels["l_bm0"], levels["l_bm1"] = (units >> 3) & 1, (units >> 4) & 1
    for k in range(3):
        levels[f"l_d{k}"] = 0
    p, s = divmod(NDIV, 4)
    for k in range(3):
        levels[f"l_p{k}"] = (p >> k) & 1
    for k in range(2):
        levels[f"l_s{k}"] = (s >> k) & 1
    return levels


# Every deck starts from its sources and the ring's .ic (uic): the operating point of
# the dynamic latches and the bias does not converge at ff, -40 C, and from zero
# the bias's start-up runs as it does on the chip.

def oscillator_deck(corner, band, segments, load, span):
    """The DCO with its tap, output buffer and divider loads, codes held by sources.

    segments is a list of (start time, fine code); the fine bits step between
    them, so that one start-up serves several codes.
    """
    levels = control_levels(band, segments[0][1], load)
    lines = [f"* DCO at band {band}, fine codes {[code for _, code in segments]}", *includes(corner),
             f".param vdd={corner.vdd}", "vdd VDD 0 {vdd}", "vss VSS 0 0", "cload CLK_OUT VSS 200f",
             "xbias VDD VSS nbias pbias bias_bm",
             "xdco VDD VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 ring0 ring1 ring2 dco",
             "xtap VDD VSS ring0 ck ckb tapbuf", "xout VDD VSS ring1 CLK_OUT outbuf", "xcal VDD VSS ck fclk caldiv",
             "xpre VDD VSS ck ckb mc load_sel nbias pclk prescaler",
             "xcnt VDD VSS pclk p0 p1 p2 s0 s1 div_rst mc div_clk pscount",
             "* the TDC's start input", "cstart div_clk VSS 10f"]
    for pin in CONTROL_PINS:
        node = CONTROL_NODES[pin]
        if pin.startswith("l_f") and len(segments) > 1:
            bit = int(pin[3:])
            level = [((code >> bit) & 1) * corner.vdd for _, code in segments]
            points = [f"0 {level[0]:g}"]
            for index, (start, _) in enumerate(segments[1:], start=1):
                points += [f"{start:.6e} {level[index - 1]:g}", f"{start + 20e-12:.6e} {level[index]:g}"]
            lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
        else:
            lines.append(f"v{node} {node} 0 {{{levels[pin]}*vdd}}")
    lines += [".ic v(ring0)=0 v(ring1)={vdd}", ".option klu", ".control", "save v(clk_out)",
              f"tran {TMAX:.4g} {span:.4g} 0 {TMAX:.4g} uic", "wrdata freq.txt v(clk_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_frequencies(corner, band, segments, load, span, name):
    """Mean frequency over the second half of each code's segment."""
    run_spice(oscillator_deck(corner, band, segments, load, span), corner.folder, name)
    t, (clock,) = edges.read_wrdata(corner.folder / "freq.txt")
    rise = edges.crossings(t, clock, corner.vdd / 2, "rise")
    ends = [start for start, _ in segments[1:]] + [span]
    found = []
    for (start, code), end in zip(segments, ends):
        window = rise[(rise > (start + end) / 2) & (rise < end)]
        if window.size < 4:
            raise RuntimeError(f"the ring did not run at band {band}, fine {code}")
        found.append((window.size - 1) / (window[-1] - window[0]))
    return found


def fit_oscillator(corner, load):
    """Band and a fine-code fit around the target, on transistors at the corner.

    The band is searched as band search will, at mid fine. Then the two whole
    codes that bracket the target are measured in one run, because the binary
    fine bank's step varies from code to code and the preset must sit within a
    small part of a step. Their line f = f_at + Kf (code - code_at) sets the
    behavioural oscillator of the settling run and the fine preset of both runs.
    """
    low, high = 0, 31
    found = {}

    def at_mid(band):
        if band not in found:
            found[band] = oscillator_frequencies(corner, band, [(0, 64)], load, 24e-9, f"band{band}")[0]
        return found[band]

    while high - low > 1:
        middle = (low + high) // 2
        if at_mid(middle) < F_TARGET:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda one: abs(at_mid(one) - F_TARGET))

    # first guess from the nominal step, then the bracketing pair
    code = int(np.clip(np.floor(64 + (F_TARGET - at_mid(band)) / KF_GUESS), 0, 126))
    for _ in range(4):
        f_low, f_high = oscillator_frequencies(corner, band, [(0, code), (60e-9, code + 1)], load, 100e-9,
                                               f"fine{code}")
        kf = f_high - f_low
        if kf <= 0:
            raise RuntimeError(f"the fine bank does not raise the frequency at band {band}, fine {code}")
        step = (F_TARGET - f_low) / kf
        if 0 <= step <= 1:
            break
        code = int(np.clip(code + np.floor(step), 0, 126))
    else:
        raise RuntimeError(f"no pair of fine codes brackets the target at band {band}")
    preset = code + step
    print(f"# fit: band {band} ({at_mid(band) / 1e9:.4f} GHz at fine 64); fine {code}: {f_low / 1e9:.5f} GHz, "
          f"Kf {kf / 1e6:.3f} MHz; fine preset {preset:.3f}")
    if not 16 <= preset <= 111:
        raise RuntimeError(f"fine preset {preset:.1f} falls outside the middle of the fine range at band {band}")
    return Fit(band, preset, f_low, code, kf)


class Fit:
    """f = f_at + kf (code - code_at) at one band, and the fine preset that puts f on the target."""

    def __init__(self, band, preset, f_at, code_at, kf):
        self.band, self.preset, self.f_at, self.code_at, self.kf = band, preset, f_at, code_at, kf

    def shifted(self, offset):
        f_at = self.f_at + offset
        return Fit(self.band, self.code_at + (F_TARGET - f_at) / self.kf, f_at, self.code_at, self.kf)


def reference_delay(corner):
    """Reference pad to the TDC's stop input: the reference buffer loaded by the TDC."""
    lines = ["* reference buffer delay", *includes(corner), f".param vdd={corner.vdd}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vzero zero 0 0",
             f"vref ref_src 0 pwl(0 0 3n 0 {3e-9 + REF_EDGE:.4g} {{vdd}})", "rsrc ref_src REF_IN 50",
             "cpad REF_IN VSS 1p", "xrefbuf VDD VSS REF_IN ref_clk refbuf",
             "xtdc VDD VSS zero ref_clk " + " ".join(f"q{k}" for k in range(16)) + " late tdc",
             ".control", "save v(ref_clk)", "tran 5p 7n 0 5p uic", "wrdata refdelay.txt v(ref_clk)", ".endc", ".end"]
    run_spice("\n".join(lines) + "\n", corner.folder, "refdelay")
    t, (reference,) = edges.read_wrdata(corner.folder / "refdelay.txt")
    rise = edges.crossings(t, reference, corner.vdd / 2, "rise")
    rise = rise[rise > 3e-9]
    if rise.size != 1:
        raise RuntimeError(f"the reference buffer gave {rise.size} edges for one")
    return rise[0] - 3e-9


def reference_source(vdd, edge_times):
    points = ["0 0"]
    for start in edge_times:
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {vdd}", f"{start + T_REF / 2:.6e} {vdd}",
                   f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
    points.append("1 0")
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return ["vref ref_src 0 pwl(", *(f"+ {row}" for row in rows), "+ )"]


def setup_file(corner, name, edge_times, stop, tmax, save, extra=()):
    """The run-specific part of a loop deck: logic model, reference, initial state, analysis."""
    lines = [
        '.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic"] delay=300p',
        *reference_source(corner.vdd, edge_times),
        "vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})",
        *extra,
        ".control",
        "save " + " ".join(save),
        f"tran {tmax:.4g} {stop:.4g} 0 {tmax:.4g} uic",
        "wrdata loop.txt " + " ".join(save),
        ".endc",
    ]
    (corner.folder / name).write_text("\n".join(lines) + "\n")


def deck(corner, bench, extra=()):
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    return "\n".join([f"* lyse-tick {bench}", *includes(corner), *extra, f".param vdd={corner.vdd}", body,
                      ".end"]) + "\n"


def compile_logic(corner, fit, load):
    fine_word = int(round(fit.preset * 256)) & 0x7FFF
    parameters = {"CTRL_RESET": CTRL_ENABLE_MANUAL, "NDIV_RESET": NDIV, "BAND_RESET": fit.band, "GAIN_RESET": GAIN,
                  "FINE_RESET": fine_word, "LOAD_RESET": load}
    command = ["iverilog", "-g2012", "-o", str(corner.folder / "loop_logic"), "-s", "pll_cosim",
               *(f"-Ppll_cosim.{name}={value}" for name, value in parameters.items()),
               *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")


def first_divider_edge(t, divider, vdd, after):
    """First divider edge past `after` that starts a full period, and the median period.

    The counters start in any state, so their first pulse can come early.
    """
    rise = edges.crossings(t, divider, vdd / 2, "rise")
    if rise.size < 2:
        raise RuntimeError("the divider gave fewer than two edges in the alignment run")
    period = float(np.median(np.diff(rise)))
    full = rise[:-1][np.abs(np.diff(rise) - T_REF) < 0.01 * T_REF]
    later = full[full > after]
    if later.size < 1:
        raise RuntimeError(f"the divider gave no full period after {after * 1e9:.0f} ns in the alignment run")
    return later[0], period


def whole_deck_offset(corner, fit, load):
    """How far the whole transistor deck, reference held low, runs from the fit at its preset.

    The fit comes from the oscillator deck, whose time steps are mostly the
    largest allowed. In the whole deck the logic's events cut the steps shorter,
    and at 50 steps a cycle the trapezoidal rule's frequency error changes by
    about 0.1 %, more than half a fine LSB. Both runs take the fit shifted by the
    difference, so that they start on the frequency that the whole deck makes.
    """
    compile_logic(corner, fit, load)
    window = (CYCLES_FIRST_AFTER, CYCLES_FIRST_AFTER + 2 * T_REF)
    setup_file(corner, "loop_setup.spice", [], window[1] + 1e-9, TMAX, ["v(clk_out)"], RING_IC)
    run_spice(deck(corner, "loop.sp"), corner.folder, "whole_free")
    t, (clock,) = edges.read_wrdata(corner.folder / "loop.txt")
    made = phase.mean_frequency(edges.crossings(t, clock, corner.vdd / 2, "rise"), *window)
    return made - F_TARGET


# ---- settling run: behavioural oscillator and dividers ----------------------------------------------------

def settling_run(corner, fit, delay):
    osc = (f"xosc VSS f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 div_o fclk osc_model vdd={corner.vdd} f_at={fit.f_at:.9g} "
           f"code_at={fit.code_at} kf={fit.kf:.6g} ndiv={NDIV} width={PULSE_CYCLES}")
    model = [f'.include "{ROOT / "benches" / "osc_model.spice"}"']
    save = ["v(ref_clk)", "v(div_clk)", "v(lock)", "v(lol)", *(f"v(c{k})" for k in range(5)),
            *(f"v(err{k})" for k in range(4))]
    tmax = SETTLE_TMAX

    # divider phase with the reference held low
    setup_file(corner, "settle_setup.spice", [], 80e-9, tmax, ["v(div_clk)"], [osc])
    run_spice(deck(corner, "settle.sp", model), corner.folder, "settle_align")
    t, (divider,) = edges.read_wrdata(corner.folder / "loop.txt")
    edge, period = first_divider_edge(t, divider, corner.vdd, SETTLE_FIRST_AFTER)
    print(f"# settling run: divider period {period * 1e9:.4f} ns in the alignment run")

    first = edge - delay
    edge_times = stepped_edges(first, SETTLE_STOP)
    setup_file(corner, "settle_setup.spice", edge_times, SETTLE_STOP, tmax, save, [osc])
    started = time.monotonic()
    run_spice(deck(corner, "settle.sp", model), corner.folder, "settle")
    minutes = (time.monotonic() - started) / 60

    t, (reference, divider, lock_v, lol_v, *bits) = edges.read_wrdata(corner.folder / "loop.txt")
    half = corner.vdd / 2
    times, errors = phase.phase_errors(edges.crossings(t, reference, half, "rise"),
                                       edges.crossings(t, divider, half, "rise"), T_REF)
    ref_fall = edges.crossings(t, reference, half, "fall")
    codes = lock.codes_from_bits(t, bits[:5], ref_fall[ref_fall < t[-1] - 1e-9], corner.vdd)
    error_code = lock.codes_from_bits(t, bits[5:], [t[-1] - 1e-9], corner.vdd, width=4)[0] & 0xF
    for index, (when, error) in enumerate(zip(times, errors)):
        print(f"settle cycle {index:4d}  t_us {when * 1e6:.4f}  phase_error_ps {error * 1e12:+8.1f}")
    locked, why = lock.locked(t, lock_v, lol_v, codes, corner.vdd)
    settle = phase.settling_time(times, errors, 30e-12, STEP_AT + T_REF)
    print(f"# settling run: {why}; error code {error_code}")
    return {"settle_locked": locked, "settle_error_code": error_code,
            "settle_phase_error_final_ps": errors[-1] * 1e12,
            "settle_us": (settle - STEP_AT) * 1e6 if settle is not None else -1.0,
            "settle_minutes": minutes}


def stepped_edges(first, stop):
    count = int((stop - first) / T_REF) + 1
    starts = first + np.arange(count) * T_REF
    return np.where(starts >= STEP_AT, starts + STEP, starts)


# ---- ten reference cycles on transistors ------------------------------------------------------------------

def transistor_run(corner, fit, delay):
    save = ["v(ref_clk)", "v(div_clk)", "v(clk_out)", "i(vdd)", *(f"v(c{k})" for k in range(5))]
    ring = RING_IC
    half = corner.vdd / 2

    # the same deck with the reference held low: the divider's phase, and the DCO
    # as it runs without any correction
    span = CYCLES_FIRST_AFTER + (1 + CORRECTION_CYCLES[1]) * T_REF + 2e-9
    setup_file(corner, "loop_setup.spice", [], span, TMAX, ["v(div_clk)", "v(clk_out)"], ring)
    run_spice(deck(corner, "loop.sp"), corner.folder, "cycles_align")
    t, (divider, clock) = edges.read_wrdata(corner.folder / "loop.txt")
    edge, period = first_divider_edge(t, divider, corner.vdd, CYCLES_FIRST_AFTER)
    free_rise = edges.crossings(t, clock, half, "rise")
    print(f"# transistor run: divider period {period * 1e9:.4f} ns in the alignment run")

    # the divider starts late by PHASE_ERROR0
    first = edge - delay - PHASE_ERROR0
    stop = first + CYCLES * T_REF + 2e-9
    setup_file(corner, "loop_setup.spice", first + np.arange(CYCLES + 1) * T_REF, stop, TMAX, save, ring)
    started = time.monotonic()
    run_spice(deck(corner, "loop.sp"), corner.folder, "cycles")
    minutes = (time.monotonic() - started) / 60

    t, (reference, divider, clock, current, *bits) = edges.read_wrdata(corner.folder / "loop.txt")
    ref_rise = edges.crossings(t, reference, half, "rise")
    div_rise = edges.crossings(t, divider, half, "rise")
    clock_rise = edges.crossings(t, clock, half, "rise")
    times, errors = phase.phase_errors(ref_rise, div_rise, T_REF)
    ref_fall = edges.crossings(t, reference, half, "fall")
    codes = lock.codes_from_bits(t, bits, ref_fall[ref_fall < t[-1] - 1e-9], corner.vdd)
    for index, (when, error) in enumerate(zip(times, errors)):
        code = f"{codes[index]:+d}" if index < len(codes) else "."
        print(f"cycle {index:4d}  t_us {when * 1e6:.4f}  phase_error_ps {error * 1e12:+8.1f}  code {code}")

    # every divider period from the one the first reference edge meets counts N
    # cycles of the output; the counter's first pulse after the start can come early
    t0 = ref_rise[0]
    inside = div_rise[(div_rise > t0 - T_REF / 4) & (div_rise < clock_rise[-1])]
    count_errors = periods.wrong_periods(clock_rise, inside, NDIV)

    # the logic's correction: the divider starts late, so the DCO must run faster
    # than it does with no reference
    window = (t0 + CORRECTION_CYCLES[0] * T_REF, t0 + CORRECTION_CYCLES[1] * T_REF)
    free = phase.mean_frequency(free_rise, *window)
    corrected = phase.mean_frequency(clock_rise, *window)
    change = corrected - free
    right_sign = int(change != 0 and np.sign(change) == np.sign(errors[0]))
    print(f"# transistor run: phase error {errors[0] * 1e12:+.1f} ps at the first edge; over cycles "
          f"{CORRECTION_CYCLES[0]} to {CORRECTION_CYCLES[1]} the DCO ran at {corrected / 1e9:.6f} GHz, "
          f"{free / 1e9:.6f} GHz with no reference")

    settled = (t0 + 2 * T_REF, t0 + CYCLES * T_REF)
    return {"count_errors": count_errors, "correction_right_sign": right_sign,
            "correction_mhz": change / 1e6,
            "spur_dbc": spur.ref_spur_dbc(clock_rise, F_REF, *settled, trend=2),
            "power_analog_mw": power.average_power_mw(t, current, corner.vdd, *settled),
            "cycles_minutes": minutes}


def run_loop(corner):
    started = time.monotonic()
    load = 1
    fit = fit_oscillator(corner, load)
    offset = whole_deck_offset(corner, fit, load)
    fit = fit.shifted(offset)
    print(f"# the whole deck ran {offset / 1e6:+.3f} MHz from the fit; fine preset {fit.preset:.3f}")
    compile_logic(corner, fit, load)
    delay = reference_delay(corner)
    print(f"# reference buffer delay {delay * 1e12:.1f} ps")
    settled = settling_run(corner, fit, delay)
    cycles = transistor_run(corner, fit, delay)

    locked = int(settled["settle_locked"] == 1 and cycles["count_errors"] == 0 and cycles["correction_right_sign"])
    print(f"locked = {locked}")
    for name in ("settle_locked", "settle_error_code"):
        print(f"{name} = {settled[name]}")
    print(f"settle_phase_error_final_ps = {settled['settle_phase_error_final_ps']:.2f}")
    print(f"settle_us = {settled['settle_us']:.3f}")
    print(f"count_errors = {cycles['count_errors']}")
    print(f"correction_right_sign = {cycles['correction_right_sign']}")
    print(f"correction_mhz = {cycles['correction_mhz']:.4f}")
    print(f"spur_dbc = {cycles['spur_dbc']:.2f}")
    print(f"power_analog_mw = {cycles['power_analog_mw']:.3f}")
    print(f"power_mw = {cycles['power_analog_mw'] + LOGIC_POWER_MW:.3f}")
    print(f"settle_minutes = {settled['settle_minutes']:.1f}")
    print(f"cycles_minutes = {cycles['cycles_minutes']:.1f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    args = parser.parse_args()
    corner = Corner()
    try:
        if args.bench == "loop":
            run_loop(corner)
    except (RuntimeError, ValueError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
