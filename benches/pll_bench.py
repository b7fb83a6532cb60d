#!/usr/bin/env python3
"""Closed-loop bench of the PLL at the corner that signoff sets, in the specification's two-run form."""

import argparse
import concurrent.futures
import contextlib
import json
import multiprocessing
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import correction, edges, loadselect, lock, periods, phase, power, spur  # noqa: E402
from benches import blockfit, noise  # noqa: E402
from benches.spicerun import Corner, includes, run_spice  # noqa: E402
from model import noise_budget, pair as model_pair, params as model_params, run as model_run, spur as model_spur  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
# N of every run; the pair subcommand sets another (set_ndiv)
NDIV = 24
F_TARGET = NDIV * F_REF
STEPS_PER_CYCLE = 50
TMAX = 1 / F_TARGET / STEPS_PER_CYCLE

# ngspice runs at once, the bench's own included
WORKERS = 3
REF_EDGE = 100e-12
FINE_MID = 64

# settling run: the behavioural oscillator's edges are breakpoints, so the step
# only has to follow the reference buffer and the TDC
SETTLE_STOP = 3e-6
SETTLE_TMAX = 1e-9
SETTLE_FIRST_AFTER = 40e-9
SETTLE_STEP_AT = 0.2e-6
SETTLE_STEP = 200e-12

# The settling run ends this long after the lock flag rises, or at SETTLE_STOP without it. The lock
# flag needs 64 cycles within +-1 code first, and the run then shows it held for 20 more.
SETTLE_HOLD = 20 * 20e-9

# transistor pair: ten reference cycles each, (a) with the divider 100 ps late
CYCLES = 10
PHASE_STEP = 100e-12
CORRECTION_EDGES = (2, 10)

# base gains of the design, a = Kp Kf / (f0 f_ref D)
GAIN_A = 0.085
KI_RATIO = 40

# load select counts at N = 4P + 3
SELECT_P, SELECT_S = 5, 3

# A dynamic latch's verdict moves with the time step, so every run that judges the divider keeps
# its step below 30 ps. At 50 points a cycle the probe at 0.65 GHz would take 31 ps.
LATCH_STEP = 29e-12

# band sweep: each band is held this long
SWEEP_HOLD = 6e-9

# fit run: the lower code until FIT_SWITCH, measured from FIT_SETTLE after the start, then the
# lower code with the dither units on until FIT_DITHER_END, and the upper code, each measured
# from CODE_SETTLE after its switch; later runs start from a snapshot of the upper code taken
# SNAPSHOT_LEAD before a divider edge. The dither step reads over about 24 periods, within 2 %.
FIT_SWITCH = 65e-9
FIT_DITHER_END = 90e-9
FIT_SPAN = 131e-9
FIT_SETTLE = 40e-9
CODE_SETTLE = 5e-9
SNAPSHOT_LEAD = 16e-9
FIT_TRIES = 6
BIAS_PERIODS = 4

# The logic's reset synchronisers let go on the second edge of their clock after rst_n rises at
# 1 ns. SNAPSHOT_LEAD leaves the fclk domain and its dither running before the first reference
# edge, and this reference pulse makes the first reference edge the one the filter takes first.
RELEASE_PULSE = (3e-9, 8e-9)

# TDC line: the reference edge, the divider source's edge, and how far the divider edge leads the
# reference edge when D is measured. In lock the two arrive together and the stop fires half a line
# later, so the taps that decide a code are crossed with the flops armed. With the divider edge
# 2.75 ns after the reference, the flops holding, the line read 28.2 ps at tt; with the two edges
# together, taps 9 to 13 cross as the flops fire, and it read 29.3 ps; the TDC bench reads 30.4 ps.
LINE_REF_AT = 3e-9
LINE_DIV_EDGE = 60e-12
LINE_LEAD = 0.8e-9

# the free run measures the DCO over this long from its divider edge
FREE_WINDOW = 10e-9

# a fine LSB near 1.2 GHz at tt, for the first guess of the fine code
KF_GUESS = 1.7e6

# div_clk is high for one prescaler period, 4 DCO cycles (5 in a swallow)
PULSE_CYCLES = 4

CTRL_ENABLE_MANUAL = 0x0003

# the logic plan's own figure, until the flow reports the synthesised logic's power, and the half
# width of the triangle in which the logic draws it at each reference edge
LOGIC_POWER_MW = 1.5
LOGIC_PULSE = 1e-9
VDD_NOMINAL = 1.8

CONTROL_PINS = ["l_en", *(f"l_bt{k}" for k in range(7)), "l_bm0", "l_bm1", *(f"l_f{k}" for k in range(7)),
                *(f"l_d{k}" for k in range(3)), "l_load", "l_p0", "l_p1", "l_p2", "l_s0", "l_s1", "l_rst"]

# buffered nodes inside the analog top that each logic pin drives
CONTROL_NODES = {pin: {"l_en": "en", "l_load": "load_sel", "l_rst": "div_rst"}.get(pin, pin[2:]) for pin in CONTROL_PINS}


class Logic:
    """What the bench needs to know of the logic in rtl/: its d_cosim inputs, latency, code monitor and GAIN format."""

    # the monitor shows the code of reference edge k from edge k + 1 to edge k + 2
    code_sample = 1.5

    def __init__(self):
        text = (ROOT / "rtl" / "pll_cosim.sv").read_text()
        found = re.search(r"input\s+wire\s+\[(\d+):0\]\s+din", text)
        if not found:
            raise RuntimeError("rtl/pll_cosim.sv: no din port found")
        self.inputs = int(found.group(1)) + 1

        # The filter updates on the falling reference edge that captures the code, and the
        # dither's synchroniser adds 2 to 3 fclk periods of 8/N reference cycles.
        self.delay = 0.5 + 2.5 * 8 / NDIV

    @staticmethod
    def gain_word(kf, step):
        """GAIN register value (Kp in 2^-9 LSB, Ki in 2^-15 LSB) and the Kp, Ki in fine LSBs that it holds."""
        kp = GAIN_A * F_TARGET * F_REF * step / kf
        kp_field = int(round(kp * 512))
        ki_field = int(round(kp / KI_RATIO * 32768))
        if not (1 <= kp_field <= 255 and 1 <= ki_field <= 255):
            raise RuntimeError(f"Kp {kp:.4f} LSB does not fit the GAIN register")
        return (ki_field << 8) | kp_field, kp_field / 512, ki_field / 32768

    def check(self, deck):
        """The deck's d_cosim instance must take exactly the logic's input vector."""
        found = re.search(r"(?m)^alogic\s+\[([^\]]*)\]", deck)
        if not found or len(found.group(1).split()) != self.inputs:
            raise RuntimeError(f"the deck's logic instance does not take the {self.inputs} inputs of rtl/pll_cosim.sv")
        return deck


def control_levels(band, fine, load, p, s, dither=0):
    """Pin levels (0/1) of the analog top's logic inputs, as the logic drives them; dither is a mask of d0..d2."""
    units = 31 - band
    levels = {"l_en": 1, "l_load": load, "l_rst": 0}
    for k in range(7):
        levels[f"l_bt{k}"] = int(k < units % 8)
        levels[f"l_f{k}"] = (fine >> k) & 1
    levels["l_bm0"], levels["l_bm1"] = (units >> 3) & 1, (units >> 4) & 1
    for k in range(3):
        levels[f"l_d{k}"] = (dither >> k) & 1
        levels[f"l_p{k}"] = (p >> k) & 1
    for k in range(2):
        levels[f"l_s{k}"] = (s >> k) & 1
    return levels


def measured(function, *args):
    """The result of one call and the CPU minutes that it and its child processes take."""
    def used():
        own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    before = used()
    result = function(*args)
    return result, (used() - before) / 60


# Simulator processes running at once, shared by the bench's own chain and its worker processes,
# which inherit it at the fork. A job that needs several takes them all under the gate, so that
# two jobs never wait on each other's half.
SLOTS = None


class Slots:
    def __init__(self, count, context):
        self.free = context.Semaphore(count)
        self.gate = context.Lock()

    @contextlib.contextmanager
    def hold(self, count=1):
        with self.gate:
            for _ in range(count):
                self.free.acquire()
        try:
            yield
        finally:
            for _ in range(count):
                self.free.release()


def slotted(count, function, *args):
    """measured(function, *args) once count simulator slots are free."""
    with SLOTS.hold(count):
        return measured(function, *args)


def read_raw(path):
    """Vector names and values (points by vectors) of a binary ngspice raw file of real data."""
    blob = pathlib.Path(path).read_bytes()
    split = blob.find(b"Binary:\n")
    if split < 0:
        raise RuntimeError(f"{path}: not a binary raw file")
    head = blob[:split].decode(errors="replace")
    counts = [re.search(rf"No\. {word}:\s*(\d+)", head) for word in ("Variables", "Points")]
    if not all(counts) or "complex" in head:
        raise RuntimeError(f"{path}: no real data")
    variables, points = (int(found.group(1)) for found in counts)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1])
    data = np.frombuffer(blob, "<f8", count=variables * points, offset=split + 8)
    if len(names) != variables or data.size != variables * points:
        raise RuntimeError(f"{path}: header and data disagree")
    return [name.lower() for name in names], data.reshape(points, variables)


def state_lines(state, prefix="", top=()):
    """.ic lines for a snapshot of node voltages, the nodes placed under `prefix` unless named in `top`."""
    pairs = [f"v({name if name in top else prefix + name})={value:.6f}" for name, value in state.items()]
    return [".ic " + " ".join(pairs[k:k + 12]) for k in range(0, len(pairs), 12)]


# ---- blocks on their own ----------------------------------------------------------------------------------

def oscillator_deck(corner, segments, span, start, ratio, tmax, raw):
    """The DCO with its tap, output buffer and dividers, codes held by sources.

    segments holds (start time, band, fine code, load[, dither mask]); the code bits step
    between them, so that one start-up serves several codes. The ring has a
    supply of its own, as on the chip. start is a snapshot of every node of an
    earlier run, which the operating point holds, or empty for a uic start with
    the ring kicked.
    """
    p, s = ratio
    levels = [control_levels(band, fine, load, p, s, *dither) for _, band, fine, load, *dither in segments]
    lines = [f"* DCO and dividers, {len(segments)} codes", *includes(corner),
             f".param vdd={corner.vdd}", "vdd VDD 0 {vdd}", "vddo VDDO 0 {vdd}", "vss VSS 0 0", "cload CLK_OUT VSS 200f",
             "xbias VDD VSS nbias pbias bias_bm",
             "xdco VDDO VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 ring0 ring1 ring2 dco",
             "xtap VDD VSS ring0 ck ckb tapbuf", "xout VDD VSS ring1 CLK_OUT outbuf", "xcal VDD VSS ck fclk caldiv",
             "xpre VDD VSS ck ckb mc load_sel nbias pclk prescaler",
             "xcnt VDD VSS pclk p0 p1 p2 s0 s1 div_rst mc div_clk pscount",
             "* the TDC's start input", "cstart div_clk VSS 10f"]
    for pin in CONTROL_PINS:
        node = CONTROL_NODES[pin]
        level = [one[pin] * corner.vdd for one in levels]
        if len(set(level)) == 1:
            lines.append(f"v{node} {node} 0 {level[0]:g}")
            continue
        points = [f"0 {level[0]:g}"]
        for index, (begin, *_) in enumerate(segments[1:], start=1):
            points += [f"{begin:.6e} {level[index - 1]:g}", f"{begin + 20e-12:.6e} {level[index]:g}"]
        lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    if start:
        lines += state_lines(start)
        analysis = f"tran {tmax:.4g} {span:.4g} 0 {tmax:.4g}"
    else:
        lines += [".ic v(ring0)=0 v(ring1)={vdd}"]
        analysis = f"tran {tmax:.4g} {span:.4g} 0 {tmax:.4g} uic"
    lines += [".option klu", ".control", "set filetype=binary", analysis, f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_oscillator(corner, segments, span, start, name, ratio=None, tmax=None):
    """Rising edges of the output clock and of div_clk, the supply currents over the last reference period,
    and the run's vectors."""
    ratio = ratio or (NDIV // 4, NDIV % 4)
    tmax = tmax or TMAX
    run_spice(oscillator_deck(corner, segments, span, start, ratio, tmax, f"{name}.raw"), corner.folder, name)
    path = corner.folder / f"{name}.raw"
    names, data = read_raw(path)
    path.unlink()
    t = data[:, 0]
    half = corner.vdd / 2
    column = {name: data[:, index] for index, name in enumerate(names)}
    return {"clock": edges.crossings(t, column["v(clk_out)"], half, "rise"),
            "divider": edges.crossings(t, column["v(div_clk)"], half, "rise"),
            "currents": [-power.window_mean(t, column[f"i({source})"], t[-1] - T_REF, t[-1])
                         for source in ("vdd", "vddo")],
            "names": names, "data": data}


def snapshot(run, time_point):
    """Every node voltage of an oscillator run at one time, sources and device-internal nodes left out."""
    driven = {CONTROL_NODES[pin] for pin in CONTROL_PINS} | {"vdd", "vddo", "vss"}
    row = int(np.argmin(np.abs(run["data"][:, 0] - time_point)))
    state = {}
    for index, name in enumerate(run["names"]):
        node = name[2:-1]
        if name.startswith("v(") and "#" not in node and node not in driven:
            state[node] = float(run["data"][row, index])
    return state, float(run["data"][row, 0])


def segment_frequencies(rise, segments, span, skip=0.0):
    """Mean frequency of each segment from `skip` after its start, and after its first period where there
    are enough edges.

    The ring takes about one period to a new band, which the slowest bands of a
    short segment cannot spare.
    """
    ends = [begin for begin, *_ in segments[1:]] + [span]
    found = []
    for (begin, band, fine, *_), end in zip(segments, ends):
        window = rise[(rise > begin + skip) & (rise < end)]
        if window.size >= 4:
            window = window[1:]
        if window.size < 2:
            raise RuntimeError(f"the ring did not run at band {band}, fine {fine}")
        found.append((window.size - 1) / (window[-1] - window[0]))
    return found


def band_sweep(corner):
    """Frequency of every band at mid fine, as band search counts them, in one run from a uic start.

    The run also brings the bias and dividers up, and the fit run starts from
    its last instant.
    """
    segments = [(band * SWEEP_HOLD, band, FINE_MID, 0) for band in range(32)]
    span = 32 * SWEEP_HOLD
    run = run_oscillator(corner, segments, span, {}, "bands")
    found = segment_frequencies(run["clock"], segments, span)
    if np.any(np.diff(found) <= 0):
        raise RuntimeError("the band frequencies do not rise with the band code")
    print("# bands at fine 64 (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in found))
    return found, snapshot(run, span)[0]


def probe_load(corner, state, frequency, band, load, name):
    """One probe of load select: the divider at N = 4P + 3 with one load at one band.

    The run holds the band from the band sweep's last instant, and the load
    counts right when every divider period from 2 ns after its start holds N
    DCO cycles and at least two whole periods are there. Returns (miscounts,
    whole periods seen, counts right).
    """
    ratio = 4 * SELECT_P + SELECT_S
    span = 3 * ratio / frequency + 2e-9
    tmax = min(1 / frequency / STEPS_PER_CYCLE, LATCH_STEP)
    run = run_oscillator(corner, [(0.0, band, FINE_MID, load)], span, state, name, (SELECT_P, SELECT_S), tmax)
    window = (2e-9, run["clock"][-1])
    miscounts, seen = periods.window_miscounts(run["clock"], run["divider"], ratio, *window)
    return miscounts, seen, periods.counts_right(run["clock"], run["divider"], ratio, *window)


def probe_jobs(corner, state, sweep, load, pool, indices=(0, 1, 2)):
    """Load-select probes of one load at some of the three probe bands, submitted to the pool."""
    bands = loadselect.probe_bands(sweep)
    return [pool.submit(slotted, 1, probe_load, corner, state, sweep[bands[index]], bands[index], load,
                        f"select{load}_{index}") for index in indices]


def select_load(corner, state, sweep, pool, first):
    """The divider load that load select picks at this corner, and the CPU minutes of its probes.

    R_hi is tried at the three probe bands first (first holds those jobs,
    already submitted), and R_lo only when R_hi fails one, since R_hi wins a
    tie.
    """
    ratio = 4 * SELECT_P + SELECT_S
    bands = loadselect.probe_bands(sweep)
    if len(first) != len(bands):
        raise RuntimeError(f"{len(first)} R_hi probes for {len(bands)} probe bands")
    passes = {0: None, 1: None}
    minutes = 0.0
    for load in sorted(loadselect.LOADS):
        if load == 1 and all(passes[0]):
            print("# load select: R_lo not tried, R_hi counts right at every probe band")
            break
        jobs = first if load == 0 else probe_jobs(corner, state, sweep, load, pool)
        passes[load] = []
        for band, job in zip(bands, jobs):
            (miscounts, seen, right), spent = job.result()
            minutes += spent
            passes[load].append(right)
            print(f"# load select: band {band} ({sweep[band] / 1e9:.3f} GHz), {loadselect.LOADS[load]}: "
                  f"{seen} periods of {ratio}, {miscounts} wrong or missing")
    load = loadselect.pick_load(passes)
    if load is None:
        raise RuntimeError("no divider load counts right at all three probe bands (error 4)")
    return load, minutes


class Fit:
    """f = f_at + kf (code - code_at) at one band, the fine preset that puts f on the target, and what the
    three dither units add together (Hz)."""

    def __init__(self, band, preset, f_at, code_at, kf, dither):
        self.band, self.preset, self.f_at, self.code_at, self.kf = band, preset, f_at, code_at, kf
        self.dither = dither

    def shifted(self, offset):
        f_at = self.f_at + offset
        return Fit(self.band, self.code_at + (F_TARGET - f_at) / self.kf, f_at, self.code_at, self.kf, self.dither)


def fit_oscillator(corner, start, band, f_mid, load):
    """A fine-code fit around the target at one band, on transistors at the corner.

    The two whole codes that bracket the target are measured in one run,
    because the binary fine bank's step varies from code to code and the preset
    must sit within a small part of a step, and between them the lower code
    with all three dither units on, which places the dither's levels in Hz at
    the lock point. The ring is given 40 ns to settle
    from the band it starts at. The line through the two sets the behavioural
    oscillator of the settling run and the fine preset of every run. The run is
    repeated from its own end until the pair brackets the target and the bias
    has settled. Returns the fit, the supply currents of the rest and of the
    ring, a snapshot of every node SNAPSHOT_LEAD before a divider edge, from
    which later runs start settled, and the time from the snapshot to that edge.
    """
    code = int(np.clip(np.floor(FINE_MID + (F_TARGET - f_mid) / KF_GUESS), 0, 126))
    for _ in range(FIT_TRIES):
        segments = [(0.0, band, code, load), (FIT_SWITCH, band, code, load, 0b111),
                    (FIT_DITHER_END, band, code + 1, load)]
        run = run_oscillator(corner, segments, FIT_SPAN, start, f"fine{code}")
        f_low = segment_frequencies(run["clock"], segments[:1], FIT_SWITCH, FIT_SETTLE)[0]
        f_dither = segment_frequencies(run["clock"], segments[1:2], FIT_DITHER_END, CODE_SETTLE)[0]
        f_high = segment_frequencies(run["clock"], segments[2:], FIT_SPAN, CODE_SETTLE)[0]
        kf = f_high - f_low
        if kf <= 0:
            raise RuntimeError(f"the fine bank does not raise the frequency at band {band}, fine {code}")
        step = (F_TARGET - f_low) / kf

        # The snapshot's divider edge, and the bias over the 20 ns before it. nbias carries a ripple of
        # about 45 mV at the ring's rate at ss, so it is compared in means over whole ring periods.
        late = run["divider"][run["divider"] > FIT_DITHER_END + CODE_SETTLE + SNAPSHOT_LEAD]
        if late.size == 0:
            raise RuntimeError("no divider edge in the fit run's last segment")
        state, taken = snapshot(run, late[0] - SNAPSHOT_LEAD)
        nbias = run["data"][:, run["names"].index("v(nbias)")]
        drift = (periods.mean_over_periods(run["data"][:, 0], nbias, run["clock"], taken, BIAS_PERIODS)
                 - periods.mean_over_periods(run["data"][:, 0], nbias, run["clock"], taken - 20e-9, BIAS_PERIODS))
        if 0 <= step <= 1 and abs(drift) <= 2e-3:
            break
        print(f"# fit: fine {code} gives {step:+.2f} steps to the target; nbias moved {drift * 1e3:+.1f} mV in 20 ns")
        if not 0 <= step <= 1:
            code = int(np.clip(code + np.floor(step), 0, 126))
        start = snapshot(run, FIT_SPAN)[0]
    else:
        raise RuntimeError(f"no pair of fine codes brackets the target at band {band} with the bias settled")
    preset = code + step
    print(f"# fit: band {band}, fine {code}: {f_low / 1e9:.5f} GHz, Kf {kf / 1e6:.3f} MHz, dither units together "
          f"{(f_dither - f_low) / 1e6:.3f} MHz; fine preset {preset:.3f}")
    if not 16 <= preset <= 111:
        raise RuntimeError(f"fine preset {preset:.1f} falls outside the middle of the fine range at band {band}")
    if f_dither <= f_low:
        raise RuntimeError(f"the dither units do not raise the frequency at band {band}, fine {code}")
    return Fit(band, preset, f_low, code, kf, f_dither - f_low), run["currents"], state, late[0] - taken


def tdc_line_deck(corner, name, divider_at, stop):
    """The reference buffer driving the TDC's stop input as in the loop, and one divider edge into its start."""
    taps = ["v(xtdc.n1)", "v(xtdc.nb1)", "v(xtdc.n13)", "v(xtdc.nb13)"]
    lines = ["* reference buffer delay and TDC step", *includes(corner), f".param vdd={corner.vdd}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "* edges inside the line need a tight reltol", ".option reltol=1e-4",
             f"vref ref_src 0 pwl(0 0 {LINE_REF_AT:.4g} 0 {LINE_REF_AT + REF_EDGE:.4g} {{vdd}})", "rsrc ref_src REF_IN 50",
             "cpad REF_IN VSS 1p", "xrefbuf VDD VSS REF_IN ref_clk refbuf",
             f"vdiv div_src 0 pwl(0 0 {divider_at:.6g} 0 {divider_at + LINE_DIV_EDGE:.6g} {{vdd}})",
             "rdiv div_src div_a 100", "xbdiv div_a VSS VSS VDD VDD div_clk sky130_fd_sc_hd__buf_2",
             "xtdc VDD VSS div_clk ref_clk " + " ".join(f"q{k}" for k in range(16)) + " late tdc",
             ".control", "save v(ref_clk) v(div_clk) " + " ".join(taps), f"tran 5p {stop:.4g} 0 5p uic",
             f"wrdata {name}.txt v(ref_clk) v(div_clk) " + " ".join(taps), ".endc", ".end"]
    run_spice("\n".join(lines) + "\n", corner.folder, name)
    t, (reference, divider, *columns) = edges.read_wrdata(corner.folder / f"{name}.txt")
    ref_rise = edges.crossings(t, reference, corner.vdd / 2, "rise")
    div_rise = edges.crossings(t, divider, corner.vdd / 2, "rise")
    ref_rise, div_rise = ref_rise[ref_rise > LINE_REF_AT], div_rise[div_rise > divider_at]
    if ref_rise.size != 1 or div_rise.size != 1:
        raise RuntimeError(f"{name}: {ref_rise.size} reference and {div_rise.size} divider edges, one of each expected")
    return t, ref_rise[0], div_rise[0], columns


def tdc_line(corner):
    """Reference pad to the TDC's stop input, and D, the step of the TDC's line, with its flops armed as in lock.

    A first run times the reference buffer and the divider's output stage with
    the edges 3 ns apart. The second sends the divider edge into the line
    LINE_LEAD ahead of the reference edge at the TDC, so that taps 1 to 13 are
    crossed while the flops wait for the stop, as the taps that decide a code
    near lock are. D is the mean stage delay between taps 1 and 13 where each
    crosses its complement, as the flops compare them. Returns (reference
    buffer delay, D, divider edge against the reference at the TDC).
    """
    _, ref_edge, div_edge, _ = tdc_line_deck(corner, "tdcdelay", LINE_REF_AT + 3e-9, LINE_REF_AT + 3.6e-9)
    delay, latency = ref_edge - LINE_REF_AT, div_edge - LINE_REF_AT - 3e-9
    t, ref_edge, div_edge, (tap1, tap1b, tap13, tap13b) = tdc_line_deck(
        corner, "tdcline", LINE_REF_AT + delay - latency - LINE_LEAD, LINE_REF_AT + delay + 0.6e-9)
    first = edges.crossings(t, tap1 - tap1b, 0.0, "rise")
    last = edges.crossings(t, tap13 - tap13b, 0.0, "rise")
    first, last = first[first > div_edge - 0.1e-9], last[last > div_edge - 0.1e-9]
    if first.size != 1 or last.size != 1 or last[0] > ref_edge:
        raise RuntimeError("the divider edge did not run down the TDC line once before the reference edge")
    step = (last[0] - first[0]) / 12
    if not 5e-12 < step < 100e-12:
        raise RuntimeError(f"TDC step {step * 1e12:.1f} ps is not a line of inverters")
    return delay, step, div_edge - ref_edge


# ---- runs with the logic ----------------------------------------------------------------------------------

def logic_current(edge_times):
    """The logic's supply current, returned into VSS: the plan's power as a 2 ns pulse at each reference edge."""
    charge = LOGIC_POWER_MW * 1e-3 / VDD_NOMINAL / F_REF / 2
    peak = charge / LOGIC_PULSE
    points = ["0 0"]
    for start in edge_times:
        for edge in (start, start + T_REF / 2):
            points += [f"{edge + REF_EDGE:.6e} 0", f"{edge + REF_EDGE + LOGIC_PULSE:.6e} {peak:.4g}",
                       f"{edge + REF_EDGE + 2 * LOGIC_PULSE:.6e} 0"]
    points.append("1 0")
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return ["ilogic 0 VSS pwl(", *(f"+ {row}" for row in rows), "+ )"]


def reference_source(vdd, edge_times, release=False):
    points = ["0 0"]
    if release and len(edge_times):
        rise, fall = RELEASE_PULSE
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + REF_EDGE:.6e} 0"]
    for start in edge_times:
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {vdd}", f"{start + T_REF / 2:.6e} {vdd}",
                   f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
    points.append("1 0")
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return ["vref ref_src 0 pwl(", *(f"+ {row}" for row in rows), "+ )"]


def setup_file(corner, name, edge_times, stop, tmax, save, extra=(), uic=True, data="loop.txt", binary="loop_logic",
               hold=None):
    """The run-specific part of a loop deck: logic model, reference, initial state, analysis.

    The runs from a snapshot (uic False) get the reference pulse that releases the logic's reset.
    With hold, the run ends that long after the lock flag rises.
    """
    analysis = [f"tran {tmax:.4g} {stop:.4g} 0 {tmax:.4g}" + (" uic" if uic else "")]
    if hold:
        analysis = [f"stop when v(lock) > {corner.vdd / 2:g}", *analysis,
                    "let locked_at = time[length(time) - 1]", f"if locked_at < {stop - 1e-9:.6g}",
                    f"let end_at = locked_at + {hold:.6g}", "delete all", "stop when time > $&end_at", "resume",
                    "end"]
    lines = [
        f'.model logic d_cosim simulation="ivlng" sim_args=["./{binary}"] delay=300p',
        *reference_source(corner.vdd, edge_times, release=not uic),
        *(logic_current(edge_times) if len(edge_times) else []),
        "vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})",
        *extra,
        ".control",
        "save " + " ".join(save),
        *analysis,
        f"wrdata {data} " + " ".join(save),
        ".endc",
    ]
    (corner.folder / name).write_text("\n".join(lines) + "\n")


def deck(corner, bench, logic, extra=(), setup=None):
    """A loop deck at the corner; setup names another setup file than the deck's own, for runs side by side."""
    body = logic.check((ROOT / "benches" / bench).read_text().split("\n", 1)[1])
    if setup:
        body = re.sub(r"(?m)^\.include \S+_setup\.spice$", f".include {setup}", body)
    return "\n".join([f"* lyse-tick {bench}", *includes(corner), *extra, f".param vdd={corner.vdd}", body,
                      ".end"]) + "\n"


def compile_logic(corner, band, word, load, gain, binary="loop_logic"):
    """The logic in manual mode at its presets: band, fine word (fine LSBs, to 1/256), load and GAIN."""
    fine_word = int(round(word * 256))
    if not 0 <= fine_word < 1 << 15:
        raise RuntimeError(f"fine word {word:.3f} is outside the fine range")
    parameters = {"CTRL_RESET": CTRL_ENABLE_MANUAL, "NDIV_RESET": NDIV, "BAND_RESET": band, "GAIN_RESET": gain,
                  "FINE_RESET": fine_word, "LOAD_RESET": load}
    command = ["iverilog", "-g2012", "-o", str(corner.folder / binary), "-s", "pll_cosim",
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


def whole_deck_state(state, currents, held=(0.0, 0.0)):
    """Initial state of the whole deck: every node of the analog top from the fit run's snapshot, and the
    supply currents that the operating point lacks (the running current less what the held nodes draw)."""
    supply, ring = (running - drawn for running, drawn in zip(currents, held))
    return [*state_lines(state, "xa.", ("clk_out", "div_clk", "fclk")), f".param i_vdd={supply:.6g} i_vddo={ring:.6g}"]


def held_currents(corner, logic, state):
    """Supply currents of the whole deck's operating point with every node held at the snapshot."""
    setup_file(corner, "loop_setup.spice", [], 2e-12, 1e-12, ["i(vdd)", "i(vddo)"], whole_deck_state(state, (0, 0)),
               uic=False)
    run_spice(deck(corner, "loop.sp", logic), corner.folder, "held")
    _, (supply, ring) = edges.read_wrdata(corner.folder / "loop.txt")
    return -supply[0], -ring[0]


def free_run(corner, fit, logic, state, lead, units):
    """The whole transistor deck with the reference held low, at the fit's preset.

    It gives the divider's phase, and how far the whole deck runs from the fit.
    The fit comes from the oscillator deck, whose time steps are mostly the
    largest allowed, while the logic's events cut the whole deck's steps
    shorter, and the ring sits behind its bond wire here. The DCO frequency is
    compared with the fit at the code the logic drove, dither included, each
    dither unit weighed by what it adds in Hz (units).
    Returns (divider edge, offset in Hz, supply currents).
    """
    span = lead + FREE_WINDOW + 1e-9
    save = ["v(div_clk)", "v(clk_out)", "i(vdd)", "i(vddo)", *(f"v(l_d{k})" for k in range(3))]
    setup_file(corner, "loop_setup.spice", [], span, TMAX, save, state, uic=False)
    run_spice(deck(corner, "loop.sp", logic), corner.folder, "free")
    t, (divider, clock, supply, ring, *dither) = edges.read_wrdata(corner.folder / "loop.txt")
    # The logic's outputs reach the analog top 0.3 ns into the run, and until then the ring is
    # held by en low, so the divider edge comes up to a ring period later than in the snapshot.
    rise = edges.crossings(t, divider, corner.vdd / 2, "rise")
    if rise.size == 0 or not lead - 0.1e-9 < rise[0] < lead + 1.5e-9:
        raise RuntimeError(f"the whole deck's divider edge is not {lead * 1e9:.2f} ns in, as the snapshot has it")
    edge = rise[0]

    clock_rise = edges.crossings(t, clock, corner.vdd / 2, "rise")
    window = (edge, clock_rise[-1])
    made = phase.mean_frequency(clock_rise, *window)
    driven = sum(unit * power.window_mean(t, wave, *window) for unit, wave in zip(units, dither)) / corner.vdd
    code = int(np.floor(fit.preset)) + driven / fit.kf
    offset = made - (fit.f_at + fit.kf * (code - fit.code_at))
    currents = [-power.window_mean(t, wave, *window) for wave in (supply, ring)]
    print(f"# free run: divider edge {edge * 1e9:.4f} ns; DCO {made / 1e9:.6f} GHz at code {code:.3f}, "
          f"{offset / 1e6:+.3f} MHz from the fit")
    return edge, offset, currents


# ---- settling run: behavioural oscillator and dividers ----------------------------------------------------

def settling_deck(corner, fit, delay, logic, units):
    """The settling run's deck, with its reference edges placed by a short run that finds the divider's phase.

    units are what the dither units add in Hz.
    """
    osc = (f"xosc VSS f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 div_o fclk osc_model vdd={corner.vdd} f_at={fit.f_at:.9g} "
           f"code_at={fit.code_at} kf={fit.kf:.6g} ndiv={NDIV} width={PULSE_CYCLES} "
           + " ".join(f"u{index}={unit / fit.kf:.4f}" for index, unit in enumerate(units)))
    model = [f'.include "{ROOT / "benches" / "osc_model.spice"}"']
    save = ["v(ref_clk)", "v(div_clk)", "v(vss)", "v(lock)", "v(lol)", *(f"v(c{k})" for k in range(5)),
            *(f"v(err{k})" for k in range(4))]

    # divider phase with the reference held low
    state = [osc, ".ic v(VDD)={vdd}"]
    setup_file(corner, "settle_setup.spice", [], 80e-9, SETTLE_TMAX, ["v(div_clk)"], state, data="settle_align.txt",
               binary="settle_logic")
    run_spice(deck(corner, "settle.sp", logic, model), corner.folder, "settle_align")
    t, (divider,) = edges.read_wrdata(corner.folder / "settle_align.txt")
    edge, period = first_divider_edge(t, divider, corner.vdd, SETTLE_FIRST_AFTER)
    print(f"# settling run: divider period {period * 1e9:.4f} ns in the alignment run")

    first = edge - delay
    count = int((SETTLE_STOP - first) / T_REF) + 1
    starts = first + np.arange(count) * T_REF
    edge_times = np.where(starts >= SETTLE_STEP_AT, starts + SETTLE_STEP, starts)
    setup_file(corner, "settle_setup.spice", edge_times, SETTLE_STOP, SETTLE_TMAX, save, state, data="settle.txt",
               binary="settle_logic", hold=SETTLE_HOLD)
    return deck(corner, "settle.sp", logic, model)


def settling_run(corner, fit, delay, logic, units):
    """The alignment run and the settling run, one after the other in a worker."""
    run_spice(settling_deck(corner, fit, delay, logic, units), corner.folder, "settle")


def settling_figures(corner, logic):
    t, (reference, divider, ground, lock_v, lol_v, *bits) = edges.read_wrdata(corner.folder / "settle.txt")
    reference, divider = reference - ground, divider - ground
    half = corner.vdd / 2
    ref_rise = edges.crossings(t, reference, half, "rise")
    times, errors = phase.phase_errors(ref_rise, edges.crossings(t, divider, half, "rise"), T_REF)
    samples = ref_rise[:-1] + logic.code_sample * T_REF
    codes = lock.codes_from_bits(t, bits[:5], samples[samples < t[-1] - 1e-9], corner.vdd)
    error_code = lock.codes_from_bits(t, bits[5:], [t[-1] - 1e-9], corner.vdd, width=4)[0] & 0xF
    for index, (when, error) in enumerate(zip(times, errors)):
        print(f"settle cycle {index:4d}  t_us {when * 1e6:.4f}  phase_error_ps {error * 1e12:+8.1f}")
    locked, why = lock.locked(t, lock_v, lol_v, codes, corner.vdd)
    settle = phase.settling_time(times, errors, 30e-12, SETTLE_STEP_AT + T_REF)
    print(f"# settling run: {why}; error code {error_code}")
    return {"locked": locked, "error_code": error_code, "final_ps": errors[-1] * 1e12,
            "settle_us": (settle - SETTLE_STEP_AT) * 1e6 if settle is not None else -1.0}


# ---- the pair on transistors ------------------------------------------------------------------------------

PAIR_SAVE = ["v(ref_clk)", "v(div_clk)", "v(clk_out)", "v(vss)", "i(vdd)", "i(vddo)", *(f"v(c{k})" for k in range(5))]


def transistor_deck(corner, name, first, state, logic, period):
    """Ten reference cycles of the whole deck with the first reference edge at `first`, one every period."""
    stop = first + CYCLES * period + 2e-9
    setup_file(corner, f"{name}_setup.spice", first + np.arange(CYCLES + 1) * period, stop, TMAX, PAIR_SAVE, state,
               uic=False, data=f"{name}.txt")
    return deck(corner, "loop.sp", logic, setup=f"{name}_setup.spice")


def transistor_figures(corner, name, logic, period):
    t, (reference, divider, clock, ground, supply, ring, *bits) = edges.read_wrdata(corner.folder / f"{name}.txt")
    # the clocks against the chip's own ground, which moves on its bond wire
    reference, divider, clock = reference - ground, divider - ground, clock - ground
    half = corner.vdd / 2
    ref_rise = edges.crossings(t, reference, half, "rise")
    ref_rise = ref_rise[ref_rise > RELEASE_PULSE[1]]
    div_rise = edges.crossings(t, divider, half, "rise")
    clock_rise = edges.crossings(t, clock, half, "rise")
    if ref_rise.size != CYCLES + 1:
        raise RuntimeError(f"run {name}: {ref_rise.size} reference edges for {CYCLES + 1}")
    times, errors = phase.phase_errors(ref_rise, div_rise, period)
    if times.size != CYCLES + 1:
        raise RuntimeError(f"run {name}: {times.size} of {CYCLES + 1} reference edges met a divider edge")
    samples = ref_rise + logic.code_sample * period
    codes = lock.codes_from_bits(t, bits, samples[samples < t[-1] - 1e-9], corner.vdd)

    # every divider period from the first reference edge on holds N output cycles
    window = (max(ref_rise[0] - T_REF / 4, clock_rise[0]), clock_rise[-1])
    miscounts, seen = periods.window_miscounts(clock_rise, div_rise, NDIV, *window)

    settled = (ref_rise[0] + 2 * period, ref_rise[0] + CYCLES * period)
    return {"times": times, "errors": errors, "codes": codes, "miscounts": miscounts, "periods": seen,
            "clock": clock_rise, "t": t, "supply": supply, "ring": ring, "settled": settled}


def print_pair(late, twin):
    for index in range(CYCLES + 1):
        codes = [f"{run['codes'][index]:+d}" if index < len(run["codes"]) else "." for run in (late, twin)]
        print(f"cycle {index:4d}  t_us {late['times'][index] * 1e6:.4f}  "
              f"phase_error_ps {late['errors'][index] * 1e12:+8.1f}  code {codes[0]}  "
              f"twin_ps {twin['errors'][index] * 1e12:+8.1f}  twin_code {codes[1]}  "
              f"response_ps {(late['errors'][index] - twin['errors'][index]) * 1e12:+8.1f}")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# ---- the model beside the transistors ----------------------------------------------------------------------

# the blocks that the model's spur sweep and step pair do not use, left wide open
OPEN_WINDOW = {"fmin_hz": [1e6, 1e6], "fmax_hz": [1e11, 1e11]}

# model runs at once in the spur sweep
SPUR_WORKERS = 1


def model_parameters(corner, tdc=True):
    """The model's DCO and TDC at the corner, from the model bench's own block measurements.

    The DCO sweeps and the TDC's threshold search are the functions that the
    model bench calls. The model takes them at the corner's temperature, linear
    between the two ends; where that temperature is an end (ss at 125 C, ff at
    -40 C) the model reads that end alone, so only that end is measured and it
    is repeated at the other. The dividers' windows are not measured here and
    are left open.
    """
    temps = (int(corner.temp),) if corner.temp in blockfit.TEMPS else blockfit.TEMPS

    def both_ends(found):
        if len(temps) == 2:
            return found
        return {name: value if name in ("fine_codes", "curve_bands") else [value[0]] * 2 for name, value in found.items()}

    params = {"corner": corner.name, "vdd": corner.vdd, "temps": list(blockfit.TEMPS),
              "dco": both_ends(blockfit.measure_dco(corner, temps)), "caldiv": dict(OPEN_WINDOW),
              "divider": {load: dict(OPEN_WINDOW) for load in ("hi", "lo")}}
    if tdc:
        found, delays, _ = blockfit.measure_tdc(corner, temps=temps)
        params["tdc"] = both_ends(found)
        params["refbuf_delay_s"] = both_ends({"delay": delays})["delay"]
    (corner.folder / "loop_model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def dither_hz(params, together, band):
    """What each dither unit d0..d2 adds to the DCO: the three together, as the fit measured them at the lock
    point, shared in the proportions that the model bench measures in the band at the corner's temperature."""
    units = model_spur.band_units(params, band, model_run.corner_temp(params))
    return [float(together * unit / sum(units)) for unit in units]


def spur_sweep(params, folder):
    return model_spur.sweep(params, folder, workers=SPUR_WORKERS)


def placed_word(preset, fraction):
    """The fine word with the given fraction (in 1/256) nearest the preset."""
    base = np.floor(preset) + fraction / 256
    return float(min((base - 1, base, base + 1), key=lambda word: abs(word - preset)))


def word_frequency(fit, word, units):
    """The whole deck's DCO at a fine word, with its fraction on the dither's mean; units in Hz."""
    code = np.floor(word)
    return fit.f_at + fit.kf * (code - fit.code_at) + model_spur.dither_mean(units, word - code)


# ---- the bench ---------------------------------------------------------------------------------------------

def run_loop(corner, settle=True):
    """The loop bench; with settle False only the transistor pair and what it needs (the pair at other N)."""
    global SLOTS
    logic = Logic()
    minutes = {}
    started = time.monotonic()
    context = multiprocessing.get_context("fork")
    SLOTS = Slots(WORKERS, context)

    def chain(name, function, *args):
        """One run of the bench's own chain, once a simulator slot is free."""
        result, spent = slotted(1, function, *args)
        minutes[name] = minutes.get(name, 0.0) + spent
        return result

    def whole_deck(fit, load, gain, state, currents, lead, units):
        """Held and free runs at one load. Returns the divider edge at the fit's preset, the fit moved to the
        whole deck and the start of the pair."""
        compile_logic(corner, fit.band, fit.preset, load, gain)
        held = chain("held", held_currents, corner, logic, state)
        edge, offset, currents = chain("free", free_run, corner, fit, logic, whole_deck_state(state, currents, held),
                                       lead, units)
        return edge, fit.shifted(offset), whole_deck_state(state, currents, held)

    # The worker processes take simulator slots as the bench's own chain does (band sweep, fit, held,
    # free and pair run (b)), so that at most WORKERS simulators run at once.
    with concurrent.futures.ProcessPoolExecutor(max_workers=6, mp_context=context) as pool:
        sweeping = pool.submit(slotted, 1, band_sweep, corner)
        line = pool.submit(slotted, 1, tdc_line, corner)
        models = pool.submit(slotted, 2, model_parameters, corner, settle)
        (sweep, state), minutes["sweep"] = sweeping.result()

        # the load-select probes from the sweep's last instant; the chain goes on with R_hi, which wins a tie
        probes = probe_jobs(corner, state, sweep, 0, pool)
        band = loadselect.nearest_band(sweep, F_TARGET)
        fit, currents, fit_state, lead = chain("fit", fit_oscillator, corner, state, band, sweep[band], 0)
        (delay, step, line_phase), minutes["tdc"] = line.result()
        gain, kp, ki = logic.gain_word(fit.kf, step)
        print(f"# reference buffer delay {delay * 1e12:.1f} ps; TDC step {step * 1e12:.2f} ps with the divider edge "
              f"{line_phase * 1e12:+.1f} ps from the reference; GAIN 0x{gain:04X} (Kp {kp:.4f}, Ki {ki:.6f} LSB)")
        params, minutes["model_measure"] = models.result()
        units = dither_hz(params, fit.dither, band)
        print("# dither units (MHz): " + " ".join(f"{unit / 1e6:.3f}" for unit in units))

        # The settling run needs only the fit and the TDC, and its behavioural divider has no load,
        # so it starts here and runs beside everything that follows; so does the model's spur sweep.
        if settle:
            compile_logic(corner, fit.band, fit.preset, 0, gain, "settle_logic")
            settling = pool.submit(slotted, 1, settling_run, corner, fit, delay, logic, units)
            tones = pool.submit(slotted, SPUR_WORKERS, spur_sweep, params, corner.folder / "model_spur")

        edge, shifted, start = whole_deck(fit, 0, gain, fit_state, currents, lead, units)
        load, minutes["select"] = select_load(corner, state, sweep, pool, probes)
        print(f"# load select picks {loadselect.LOADS[load]}")
        if load != 0:
            fit, currents, fit_state, lead = chain("fit", fit_oscillator, corner, fit_state, band, sweep[band], load)
            gain, kp, ki = logic.gain_word(fit.kf, step)
            units = dither_hz(params, fit.dither, band)
            edge, shifted, start = whole_deck(fit, load, gain, fit_state, currents, lead, units)

        # Run (b) sits at the fraction where the model's tone at N = 24 is worst. The reference moves by
        # the few ppm that put the loop there, as a ring that far off would; (a) is its twin.
        tones_found = None
        word = shifted.preset
        if settle:
            tones_found, minutes["model_spur"] = tones.result()
            word = placed_word(shifted.preset, tones_found["by_ndiv"][NDIV]["fraction"])
        period = NDIV / word_frequency(shifted, word, units)
        # the divider edge moves with the word from the start of the run
        edge *= 1 - (word - fit.preset) * fit.kf / F_TARGET
        fit = shifted
        print(f"# fine word {word:.4f} for the pair (preset {fit.preset:.3f}), reference period {period * 1e9:.6f} ns")
        compile_logic(corner, fit.band, word, load, gain)

        # run (a) and the model's pair, at the same fraction, in the pool beside the settling run, (b) here
        decks = {name: transistor_deck(corner, name, edge - delay - late, start, logic, period)
                 for name, late in (("cycles_b", 0.0), ("cycles_a", PHASE_STEP))}
        late_job = pool.submit(slotted, 1, run_spice, decks["cycles_a"], corner.folder, "cycles_a")
        if settle:
            model_job = pool.submit(slotted, 1, model_pair.step_pair, params, fit.band, gain, NDIV, PHASE_STEP, CYCLES,
                                    corner.folder / "model_pair", tones_found["by_ndiv"][NDIV]["fraction"])
        chain("cycles_b", run_spice, decks["cycles_b"], corner.folder, "cycles_b")
        minutes["cycles_a"] = late_job.result()[1]
        if settle:
            minutes["settle"] = settling.result()[1]
            (model_a, model_b), minutes["model_pair"] = model_job.result()
    wall = (time.monotonic() - started) / 60

    twin = transistor_figures(corner, "cycles_b", logic, period)
    late = transistor_figures(corner, "cycles_a", logic, period)
    print_pair(late, twin)

    # the correction over the edges where it acts, against what the gains predict
    first, last = CORRECTION_EDGES
    f_ref = 1 / period
    measured_change = correction.frequency_change(late["errors"], twin["errors"], period, NDIV * f_ref, first, last)
    def dco(fine_word):
        return word_frequency(fit, fine_word, units)

    expected = correction.expected_change(kp, ki, dco, word, late["codes"], twin["codes"], first, last, logic.delay)
    right_sign, within = correction.judge(measured_change, expected)
    # the filter takes its first code once the reset has left the reference domain
    steps = [a - b for a, b in zip(late["codes"], twin["codes"]) if a != b]
    code_step = steps[0] if steps else 0
    first_code = -kp * code_step * fit.kf

    spur_dbc = spur.ref_spur_dbc(twin["clock"], f_ref, *twin["settled"], trend=2)
    analog_mw, (vdd_mw, vddo_mw) = power.supply_power_mw(twin["t"], [twin["supply"], twin["ring"]], corner.vdd,
                                                         *twin["settled"])
    figures = []
    if settle:
        settled = settling_figures(corner, logic)
        locked = lock.loop_locked(settled["locked"], late["miscounts"], twin["miscounts"], right_sign and within)
        figures += [("locked", locked), ("settle_locked", settled["locked"]), ("settle_error_code", settled["error_code"]),
                    ("settle_phase_error_final_ps", f"{settled['final_ps']:.2f}"),
                    ("settle_us", f"{settled['settle_us']:.3f}")]
    figures += [
        ("ndiv", NDIV),
        ("load_selected", load),
        ("count_errors_a", late["miscounts"]),
        ("count_errors_b", twin["miscounts"]),
        ("phase_error_first_a_ps", f"{late['errors'][0] * 1e12:.1f}"),
        ("phase_error_first_b_ps", f"{twin['errors'][0] * 1e12:.1f}"),
        ("code_step", code_step),
        ("correction_right_sign", int(right_sign)),
        ("correction_mhz", f"{measured_change / 1e6:.4f}"),
        ("correction_expected_mhz", f"{expected / 1e6:.4f}"),
        *([("correction_ratio", f"{measured_change / expected:.3f}")] if expected else []),
        ("correction_within", int(within)),
        ("kp_c_kf_mhz", f"{first_code / 1e6:.4f}"),
        *([("correction_over_kp_c_kf", f"{measured_change / first_code:.3f}")] if first_code else []),
        ("kf_mhz", f"{fit.kf / 1e6:.4f}"),
        ("tdc_step_ps", f"{step * 1e12:.2f}"),
        ("gain_reset", gain),
        ("fine_word", f"{word:.4f}"),
        ("fine_fraction", f"{word - np.floor(word):.4f}"),
        ("reference_offset_ppm", f"{(f_ref / F_REF - 1) * 1e6:.1f}"),
        ("spur_dbc", f"{spur_dbc:.2f}"),
    ]
    if tones_found:
        worst = tones_found["worst"]
        figures += [("spur_model_worst_dbc", f"{worst['dbc']:.2f}"),
                    ("spur_model_worst_fraction", f"{worst['fraction'] / 256:.4f}"),
                    ("spur_model_worst_ndiv", worst["ndiv"]),
                    *((f"spur_model_n{ndiv}_dbc", f"{entry['dbc']:.2f}")
                      for ndiv, entry in sorted(tones_found["by_ndiv"].items()))]
    figures += [
        ("power_vdd_mw", f"{vdd_mw:.3f}"),
        ("power_vddo_mw", f"{vddo_mw:.3f}"),
        ("power_analog_mw", f"{analog_mw:.3f}"),
        ("power_mw", f"{analog_mw + LOGIC_POWER_MW:.3f}"),
    ]

    # the model's answer to the same pair, on the model bench's own parameters at the corner
    if settle:
        response = correction.step_response(late["errors"], twin["errors"])
        model_response = correction.step_response(model_a, model_b)
        for index, value in enumerate(model_response):
            print(f"model cycle {index:4d}  response_ps {value * 1e12:+8.1f}  transistors_ps {response[index] * 1e12:+8.1f}")
        figures += [("correction_transistors_ps", f"{correction.correction_reached(response, CYCLES) * 1e12:.1f}"),
                    ("correction_model_ps", f"{correction.correction_reached(model_response, CYCLES) * 1e12:.1f}"),
                    ("agree_pct", f"{correction.agreement_pct(response, model_response, CYCLES):.1f}")]
    figures += [(f"{name}_minutes", f"{value:.1f}") for name, value in minutes.items()]
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"wall_minutes = {wall:.1f}")
    print(f"run_minutes = {cpu_minutes():.1f}")


def run_model(corner):
    """Block parameters at the corner, their noise, the model's figures with their scatter, and the jitter budget."""
    started = cpu_minutes()
    params = blockfit.measure(corner)
    params["noise"] = noise.noise_params(corner, params)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    measured = cpu_minutes()

    # the jitter at tt runs on the TDC of the mismatch sample recorded as worst for it
    jitter_params = None
    sample = params.get("tdc_mismatch")
    if sample is not None:
        jitter_params = model_params.with_tdc(params, sample, model_run.corner_temp(params))
        _, record = blockfit.recorded_sample()
        width = sample["thresholds_s"][7] - sample["thresholds_s"][8]
        print(f"# TDC mismatch sample {sample['seed']} at {sample['temp']} C: D {sample['step_s'] * 1e12:.2f} ps, "
              f"code 0 {width / sample['step_s']:.3f} D wide (recorded {record['worst'].get('centre_lsb', float('nan')):.3f} D "
              f"on commit {record.get('commit', '?')[:10]})")
    print(f"# curve bands {params['dco']['curve_bands']}")
    found = model_run.figures(params, corner.folder / "model", jitter_params)
    print_model(found)
    for name in ("ramp_phase_ps", "ramp_lol_events", "bw_mhz", "peaking_db", "lock_time_us", "jitter_ps",
                 "gaincal_ratio"):
        if name in found:
            print(f"{name} = {found[name]:.4g}")

    # the budget of the jitter runs' parameters, at the temperature end with the larger total
    budget_params = jitter_params or params
    terms = max((noise_budget.budget(budget_params, noise_budget.design_loop(budget_params, end)) for end in (0, 1)),
                key=lambda one: one["total"])
    print(f"# jitter budget at {terms['temp_c']} C: {noise_budget.CAVEAT}")
    for name in (*noise_budget.TERMS, "total"):
        print(f"jitter_budget_{name}_ps = {terms[name]:.3f}")
    for name, minutes in blockfit.measure.minutes.items():
        print(f"measure_{name}_minutes = {minutes:.1f}")
    print(f"measure_minutes = {measured - started:.1f}")
    print(f"model_minutes = {cpu_minutes() - measured:.1f}")
    print(f"run_minutes = {cpu_minutes() - started:.1f}")
    if found["failures"]:
        for message in found["failures"]:
            print(f"pll_bench: {message}", file=sys.stderr)
        raise RuntimeError("the response measurement failed; bandwidth and peaking are not given")


def print_model(found):
    """The scatter of every figure over its runs: ramps, jitter, responses and starts."""
    ramps = found["ramps"]
    spread = model_run.scatter(ramps, "ramp_phase_ps")
    worst = spread["worst"]
    print(f"# ramps: {len(ramps)} runs, phase error least {spread['least']:.1f} ps, median {spread['median']:.1f} ps, "
          f"worst {worst['ramp_phase_ps']:.1f} ps (seed {worst['seed']}, N = {worst['ndiv']}, from {worst['start_c']:g} C)")
    for ndiv in sorted({entry["ndiv"] for entry in ramps}):
        for start in sorted({entry["start_c"] for entry in ramps}):
            group = sorted((entry for entry in ramps if entry["ndiv"] == ndiv and entry["start_c"] == start),
                           key=lambda entry: entry["seed"])
            print(f"# ramp N = {ndiv} from {start:g} C, seeds {group[0]['seed']}..{group[-1]['seed']} (ps): "
                  + " ".join(f"{entry['ramp_phase_ps']:.1f}" for entry in group)
                  + f"; LOL events {sum(entry['ramp_lol_events'] for entry in group)}, saturated codes "
                  f"{sum(entry['saturated_codes'] for entry in group)}, band moves "
                  f"{min(entry['band_moves'] for entry in group)}..{max(entry['band_moves'] for entry in group)}")
    jitters = found["jitters"]
    spread = model_run.scatter(jitters, "jitter_ps")
    worst = spread["worst"]
    print(f"# jitter: {len(jitters)} runs, least {spread['least']:.2f} ps, median {spread['median']:.2f} ps, "
          f"worst {worst['jitter_ps']:.2f} ps (seed {worst['seed']}, N = {worst['ndiv']})")
    saturated = 0
    for (ndiv, condition), entries in sorted(found["responses"].items()):
        for entry in sorted(entries, key=lambda entry: entry["seed"]):
            saturated += entry["saturated_codes"]
            print(f"# response N = {ndiv}, {condition}, seed {entry['seed']}: {entry['saturated_codes']} saturated codes, "
                  f"{entry['lock_low_cycles']} cycles with LOCK low, largest code {entry['largest_code']}, "
                  f"gain {entry['gain_ratio']:.3f} of the design at {entry['temp_c']:g} C")
        if (ndiv, condition) in found["bandwidths"]:
            figures = found["bandwidths"][(ndiv, condition)]
            print(f"# response N = {ndiv}, {condition}: {figures['bw_mhz']:.3f} MHz, {figures['peaking_db']:.2f} dB "
                  f"(mean of {len(entries)} realisations)")
    print(f"response_saturated_codes = {saturated}")
    starts = found["starts"]
    spread = model_run.scatter(starts, "lock_time_us")
    worst = spread["worst"]
    print(f"# cold starts: {len(starts)} runs, lock time least {spread['least']:.1f} us, median {spread['median']:.1f} us, "
          f"worst {worst['lock_time_us']:.1f} us (N = {worst['ndiv']}, {worst['temp_c']:g} C, seed {worst['seed']}); "
          f"GAIN_CAL gain {min(entry['gaincal_ratio'] for entry in starts):.3f} to "
          f"{max(entry['gaincal_ratio'] for entry in starts):.3f} of the design")


def set_ndiv(ndiv):
    global NDIV, F_TARGET, TMAX
    NDIV, F_TARGET = ndiv, ndiv * F_REF
    TMAX = 1 / F_TARGET / STEPS_PER_CYCLE


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "pair", "model"],
                        help="loop: the settling run, the transistor pair and the model pair at N = 24; "
                             "pair: the transistor pair alone at --ndiv; model: block fits and the model's figures")
    parser.add_argument("--ndiv", type=int, default=24, help="N of the pair subcommand, 16 to 24")
    args = parser.parse_args()
    if not 16 <= args.ndiv <= 24 or (args.bench != "pair" and args.ndiv != 24):
        print(f"pll_bench: N = {args.ndiv} is not 16 to 24, or not 24 outside the pair subcommand", file=sys.stderr)
        return 1
    set_ndiv(args.ndiv)
    corner = Corner()
    try:
        if args.bench == "model":
            run_model(corner)
        else:
            run_loop(corner, settle=args.bench == "loop")
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
