"""DCO noise from charge kicks and .noise, and the edge jitter of the reference buffer and the TDC line, at the corner.

These are estimates from simulated sensitivities and device noise, not measured
random jitter; model/noise_budget.py turns them into the loop's jitter budget.
"""

import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import blockfit  # noqa: E402
from benches.spicerun import includes  # noqa: E402
from meas.edges import crossings, read_wrdata  # noqa: E402
from model import noise_budget as budget  # noqa: E402
from model.noise_budget import CAVEAT, F_OUT, NOISE_FREQUENCY, choose_code, dco_noise, field, pair, stage_jitter  # noqa: E402

# ---- DCO: impulse sensitivity from charge kicks ------------------------------------------------------------

RING_NODES = ("ring0", "ring1", "ring2")
KICKS_PER_NODE = 12
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 5e-12
KICK_SPACING = 2
WARMUP_CYCLES = 14
BIAS_POINTS = 24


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


# ---- DCO: device noise at the cycle's bias points ---------------------------------------------------------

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


def ring_deck(corner, temp, band, fine, span, wave, kicks=()):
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
    t, columns = read_wrdata(path)
    if len(columns) != len(RING_NODES):
        raise ValueError(f"{path}: expected the three ring nodes, got {len(columns)} columns")
    return t, columns, crossings(t, columns[0], vdd / 2, "rise")


def dco_noise_runs(corner, params):
    """c and k at each temperature end, with the frequency and codes of the runs.

    An unkicked run places the kicks and gives the bias points; the kicked
    twins and the noise runs follow, two at a time.
    """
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
    lines = [f"* edge noise at {temp} C", *includes(corner), f".temp {temp}",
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


def edge_jitter(corner, params, unreadable=None):
    """rms thermal jitter of the reference edge after refbuf and of one TDC sample, the worse temperature end."""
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
        ring["l_1mhz_dbc"] = float(budget.dco_phase_noise_dbc(ring["c"], ring["k"], 1e6))
    details = {"caveat": CAVEAT, "temps": field(params, "temps"), "ring_runs": rings,
               "edge_unreadable_generators": sorted(unreadable), "ref_jitter_s": reference, "tdc_jitter_s": tdc}
    (pathlib.Path(corner.folder) / "dco_noise.json").write_text(json.dumps(details, indent=1) + "\n")
    return {"dco_white_c_s": [ring["c"] for ring in rings], "dco_flicker_hz3": [ring["k"] for ring in rings],
            "ref_jitter_s": reference, "tdc_jitter_s": tdc}


def main():
    from benches.spicerun import Corner
    corner = Corner()
    try:
        path = corner.folder / "model_params.json"
        params = json.loads(path.read_text()) if path.exists() else blockfit.measure(corner)
        started = blockfit.cpu_seconds()
        params["noise"] = noise_params(corner, params)
        print(f"noise_minutes = {(blockfit.cpu_seconds() - started) / 60:.2f}")
        path.write_text(json.dumps(params, indent=1) + "\n")
        details = json.loads((corner.folder / "dco_noise.json").read_text())
        for temp, ring in zip(details["temps"], details["ring_runs"]):
            print(f"dco_l_1mhz_dbc_{temp} = {ring['l_1mhz_dbc']:.2f}")
        for end in (0, 1):
            budget.report(params, budget.design_loop(params, end))
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
