#!/usr/bin/env python3
"""Closed-loop bench of the PLL on transistors, at the corner that signoff sets."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import edges, lock, phase, power, spur  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
NDIV = 24
F_TARGET = NDIV * F_REF
STEP_AT = 0.2e-6
STEP = 200e-12
STOP = 3e-6
STEPS_PER_CYCLE = 50
REF_EDGE = 100e-12
FIRST_EDGE_AFTER = 40e-9

# base gains: Kp = 11/128 and Ki = 141/65536 (Kp/40) fine LSBs a code step
GAIN = (141 << 8) | 11
CTRL_ENABLE_MANUAL = 0x0003

# the logic plan's own figure, until the flow reports the synthesised logic's power
LOGIC_POWER_MW = 1.5

CONTROL_PINS = ["l_en", *(f"l_bt{k}" for k in range(7)), "l_bm0", "l_bm1", *(f"l_f{k}" for k in range(7)),
                *(f"l_d{k}" for k in range(3)), "l_load", "l_p0", "l_p1", "l_p2", "l_s0", "l_s1", "l_rst"]


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"pll_bench: run under signoff ({', '.join(missing)} not set)")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")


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


def includes(corner):
    spice = sorted((ROOT / "spice").glob("*.spice"))
    return [f'.include "{corner.header}"', f'.include "{corner.netlist}"', *(f'.include "{path}"' for path in spice)]


def run_spice(deck, folder, name):
    """Run one deck in the run folder; any ngspice error stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "aborted" in line
           or "Timestep too small" in line]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def frequency_deck(corner, band, fine, load, span):
    """The analog top free running at fixed codes, reference held low."""
    levels = control_levels(band, fine, load)
    lines = [f"* free-running DCO at band {band}, fine {fine}", *includes(corner),
             f".param vdd={corner.vdd}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vref REF_IN 0 0", "cload CLK_OUT VSS 200f",
             "xa VDD VSS REF_IN CLK_OUT ref_clk div_clk fclk late " + " ".join(f"q{k}" for k in range(16)) + " "
             + " ".join(CONTROL_PINS) + " pll_analog"]
    lines += [f"v{pin} {pin} 0 {{{levels[pin]}*vdd}}" for pin in CONTROL_PINS]
    tmax = 1 / F_TARGET / STEPS_PER_CYCLE
    lines += [".ic v(xa.ring0)=0 v(xa.ring1)={vdd}", ".option klu", ".control", "save v(clk_out)",
              f"tran {tmax:.4g} {span:.4g} 0 {tmax:.4g}", "wrdata freq.txt v(clk_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_frequency(corner, band, fine, load, span=30e-9):
    """Mean frequency over the second half of a free-running span."""
    run_spice(frequency_deck(corner, band, fine, load, span), corner.folder, f"freq_b{band}_f{fine}")
    t, (clock,) = edges.read_wrdata(corner.folder / "freq.txt")
    rise = edges.crossings(t, clock, corner.vdd / 2, "rise")
    rise = rise[rise > span / 2]
    if rise.size < 4:
        raise RuntimeError(f"the ring did not run at band {band}, fine {fine}")
    return (rise.size - 1) / (rise[-1] - rise[0])


def choose_codes(corner, load):
    """Band and fine preset that put the DCO on the target, found as band search and fine FLL will.

    The nominal loop corrects at most Kp x 8 fine LSBs while the TDC is saturated, so
    the preset must hold the frequency well inside half an LSB: the fine word is
    interpolated between two whole codes measured after the ring has settled.
    """
    low, high = 0, 31
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = measure_frequency(corner, middle, 64, load)
        if found[middle] < F_TARGET:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in found:
            found[band] = measure_frequency(corner, band, 64, load)
    band = min((low, high), key=lambda one: abs(found[one] - F_TARGET))

    settled = 100e-9
    code = 64
    for _ in range(4):
        f_low = measure_frequency(corner, band, code, load, settled)
        f_high = measure_frequency(corner, band, code + 1, load, settled)
        kf = f_high - f_low
        if kf <= 0:
            raise RuntimeError(f"the fine bank does not raise the frequency at band {band}, fine {code}")
        step = (F_TARGET - f_low) / kf
        if 0 <= step <= 1:
            break
        code = int(np.clip(code + np.floor(step), 0, 126))
    else:
        raise RuntimeError(f"no fine code brackets the target at band {band}")
    fine = code + step
    print(f"# band {band}: {found[band] / 1e9:.4f} GHz at fine 64; fine {code}: {f_low / 1e9:.5f} GHz, "
          f"Kf {kf / 1e6:.3f} MHz; fine preset {fine:.3f}")
    if not 16 <= fine <= 111:
        raise RuntimeError(f"fine preset {fine:.1f} falls outside the middle of the fine range at band {band}")
    return band, fine, kf


def loop_setup(corner, band, fine, load, ref_edges, stop, save):
    """The run-specific part of the loop deck: logic model, reference, initial state, analysis."""
    vdd = corner.vdd
    points = ["0 0"]
    for start in ref_edges:
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {vdd}", f"{start + T_REF / 2:.6e} {vdd}",
                   f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    tmax = 1 / F_TARGET / STEPS_PER_CYCLE
    lines = [
        '.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic"] delay=300p',
        "vref ref_src 0 pwl(", *(f"+ {row}" for row in rows), "+ )",
        "vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})",
        ".ic v(xa.ring0)=0 v(xa.ring1)={vdd}",
        ".control",
        "save " + " ".join(save),
        f"tran {tmax:.4g} {stop:.4g} 0 {tmax:.4g}",
        "wrdata loop.txt " + " ".join(save),
        ".endc",
    ]
    (corner.folder / "loop_setup.spice").write_text("\n".join(lines) + "\n")


def loop_deck(corner):
    body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    return "\n".join(["* lyse-tick closed loop", *includes(corner), f".param vdd={corner.vdd}", body, ".end"]) + "\n"


def compile_logic(corner, band, fine, load):
    fine_word = int(round(fine * 256)) & 0x7FFF
    parameters = {"CTRL_RESET": CTRL_ENABLE_MANUAL, "NDIV_RESET": NDIV, "BAND_RESET": band, "GAIN_RESET": GAIN,
                  "FINE_RESET": fine_word, "LOAD_RESET": load}
    command = ["iverilog", "-g2012", "-o", str(corner.folder / "loop_logic"), "-s", "pll_cosim",
               *(f"-Ppll_cosim.{name}={value}" for name, value in parameters.items()),
               *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")


def reference_edges(first, stop):
    count = int((stop - first) / T_REF) + 1
    starts = first + np.arange(count) * T_REF
    return np.where(starts >= STEP_AT, starts + STEP, starts)


def align(corner, band, fine, load):
    """First reference edge, placed on a divider edge so that the loop starts in lock."""
    span = 100e-9
    loop_setup(corner, band, fine, load, [5e-9], span, ["v(ref_src)", "v(ref_clk)", "v(div_clk)"])
    run_spice(loop_deck(corner), corner.folder, "align")
    t, (source, reference, divider) = edges.read_wrdata(corner.folder / "loop.txt")
    half = corner.vdd / 2
    buffer_delay = edges.crossings(t, reference, half, "rise")[0] - 5e-9
    div_rise = edges.crossings(t, divider, half, "rise")
    later = div_rise[div_rise > FIRST_EDGE_AFTER]
    if later.size < 2:
        raise RuntimeError("the divider gave no output in the alignment run")
    period = np.diff(later).mean()
    print(f"# reference buffer delay {buffer_delay * 1e12:.1f} ps, divider period {period * 1e9:.4f} ns")
    return later[0] - buffer_delay


def run_loop(corner):
    load = 1
    band, fine, kf = choose_codes(corner, load)
    compile_logic(corner, band, fine, load)
    first = align(corner, band, fine, load)

    save = ["v(ref_clk)", "v(div_clk)", "v(clk_out)", "i(vdd)", "v(lock)", "v(lol)",
            *(f"v(c{k})" for k in range(5)), *(f"v(err{k})" for k in range(4))]
    loop_setup(corner, band, fine, load, reference_edges(first, STOP), STOP, save)
    started = time.monotonic()
    run_spice(loop_deck(corner), corner.folder, "loop")
    minutes = (time.monotonic() - started) / 60
    report(corner, minutes)


def report(corner, minutes):
    t, waves = edges.read_wrdata(corner.folder / "loop.txt")
    reference, divider, clock, current, lock_v, lol_v, *bits = waves
    half = corner.vdd / 2
    ref_rise = edges.crossings(t, reference, half, "rise")
    ref_fall = edges.crossings(t, reference, half, "fall")
    div_rise = edges.crossings(t, divider, half, "rise")

    times, errors = phase.phase_errors(ref_rise, div_rise, T_REF)
    codes = lock.codes_from_bits(t, bits[:5], ref_fall[ref_fall < t[-1] - 1e-9], corner.vdd)
    error_code = lock.codes_from_bits(t, bits[5:], [t[-1] - 1e-9], corner.vdd, width=4)[0] & 0xF
    for index, (when, error) in enumerate(zip(times, errors)):
        print(f"cycle {index:4d}  t_us {when * 1e6:.4f}  phase_error_ps {error * 1e12:+8.1f}")
    locked, why = lock.locked(t, lock_v, lol_v, codes, corner.vdd)
    print(f"# locked: {why}; error code {error_code}")

    window = (STOP - 1e-6, STOP - 2 * T_REF)
    settle = phase.settling_time(times, errors, 30e-12, STEP_AT + T_REF)
    analog = power.average_power_mw(t, current, corner.vdd, *window)
    print(f"locked = {locked}")
    print(f"spur_dbc = {spur.ref_spur_dbc(edges.crossings(t, clock, half, 'rise'), F_REF, *window):.2f}")
    print(f"power_analog_mw = {analog:.3f}")
    print(f"power_mw = {analog + LOGIC_POWER_MW:.3f}")
    print(f"phase_error_final_ps = {errors[-1] * 1e12:.2f}")
    print(f"settling_us = {(settle - STEP_AT) * 1e6 if settle is not None else -1:.3f}")
    print(f"run_minutes = {minutes:.1f}")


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
