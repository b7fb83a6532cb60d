"""Divider bench figures: load select, miscounts and the band edges of both prescaler loads."""

import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata
from meas.periods import phase_cycles

SELECT_N = 23
SELECT_GHZ = ("0.65", "1.0", "1.45")
STEP_RESET_CYCLES = 3
COUNT_RUNS = {(ghz, n) for ghz in ("0.7", "1.0", "1.35") for n in range(16, 25)}
LOADS = {0: "rhi", 1: "rlo"}

# printed when no load passes load select, so every divider row fails
NO_LOAD_MISCOUNTS = 1000
NO_BAND_MIN_GHZ = 99.0
NO_BAND_MAX_GHZ = 0.0


def read_plan(folder):
    """The runs the deck made, from div_plan.txt."""
    path = Path(folder, "div_plan.txt")
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    plan = {"select": [], "supply": [], "count": [], "glide": [], "hold": [], "load": None, "reset": None, "sample": False}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words == ["divider", "runs"]:
            continue
        try:
            if words[0] == "select" and len(words) == 4:
                plan["select"].append((int(words[1]), words[2], int(words[3])))
            elif words[0] == "supply" and len(words) == 2:
                plan["supply"].append(int(words[1]))
            elif words[0] == "count" and len(words) == 5:
                start, end = int(words[3]), int(words[4])
                if not 0 <= start < end:
                    raise ValueError
                plan["count"].append((words[1], int(words[2]), start, end))
            elif words[0] == "glide" and len(words) == 6 and words[2] in ("up", "down"):
                start, end = float(words[4]), float(words[5])
                if not (start > 0 and end > 0 and (end > start) == (words[2] == "up")):
                    raise ValueError
                plan["glide"].append((int(words[1]), words[2], int(words[3]), start, end))
            elif words[0] == "hold" and len(words) == 4:
                begin, end = float(words[2]), float(words[3])
                if not 0 <= begin < end:
                    raise ValueError
                plan["hold"].append((int(words[1]), begin, end))
            elif words[0] == "load" and len(words) == 2:
                plan["load"] = int(words[1])
            elif words[0] == "reset" and len(words) == 2:
                plan["reset"] = float(words[1])
            elif words == ["sample"]:
                plan["sample"] = True
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    if plan["reset"] is None or plan["load"] is None:
        raise ValueError(f"{path}: no reset time or no chosen load")
    glides = sorted((load, way) for load, way, *_ in plan["glide"])
    if any(load not in LOADS for load, _ in glides):
        raise ValueError(f"{path}: a glide of an unknown load")
    if plan["sample"]:
        # a mismatch sample has load select and the selected load's downward glide only
        if plan["count"] or glides != [(max(plan["load"], 0), "down")]:
            raise ValueError(f"{path}: a mismatch sample holds the selected load's downward glide alone")
    elif not plan["count"] or glides != [(load, way) for load in sorted(LOADS) for way in ("down", "up")]:
        raise ValueError(f"{path}: count runs, or a glide each way for each load, missing")
    return plan


def edges(path, after=0.0, with_mc=False):
    """Rising edges of the tap, pclk and div_clk columns, at half the tap's swing.

    with_mc: the file has a fourth column, mc, and its level (0 or 1) at each
    pclk edge is returned too.
    """
    t, columns = read_wrdata(path)
    wanted = 4 if with_mc else 3
    if len(columns) != wanted:
        raise ValueError(f"{path}: expected {wanted} columns (tap, pclk, div_clk{', mc' if with_mc else ''}), got {len(columns)}")
    tap, pclk, div = columns[:3]
    level = 0.5 * (tap.max() + tap.min())
    if tap.max() - tap.min() < 0.5 * level:
        raise ValueError(f"{path}: the tap clock does not swing")
    found = [crossings(t, wave, level) for wave in (tap, pclk, div)]
    tap_edges = found[0]
    if tap_edges.size < 2:
        raise ValueError(f"{path}: fewer than two input cycles")
    # outputs count only after reset and inside the input record
    outs = [e[(e > after) & (e <= tap_edges[-1])] for e in found[1:]]
    if not with_mc:
        return tap_edges, outs[0], outs[1]
    mc = (np.interp(outs[0], t, columns[3]) > level).astype(int)
    return tap_edges, outs[0], outs[1], mc


def output_periods(tap_edges, out_edges):
    """Input cycles in each whole output period (empty with fewer than two edges).

    Counted from the input's phase at the output edges, because the output's
    delay can sit near a whole input period and drift across it.
    """
    if out_edges.size < 2:
        return np.zeros(0, int)
    return phase_cycles(tap_edges, out_edges)


def window_periods(tap_edges, out_edges, ratio, start, end, skip=1):
    """(wrong, judged) output periods of a divide-by-ratio output in (start, end).

    The first `skip` whole periods in the window are a start-up or the
    change of N and are not judged; every later one must span ratio input
    cycles. The output must also keep its pace to the end of the window:
    each edge due after the last one seen, more than half an input cycle
    before the end and before the record's last input edge, counts as one
    more wrong period, so an output that stops part-way fails. A window with
    no judged period at all counts every period it should have held, one at
    least.
    """
    tap_edges = np.asarray(tap_edges, float)
    out_edges = np.asarray(out_edges, float)
    inside = out_edges[(out_edges > start) & (out_edges < end)]
    judged = inside[skip:]
    periods = output_periods(tap_edges, judged)
    wrong = int(np.count_nonzero(periods != ratio))

    missing = 0
    if judged.size:
        # the output's lag behind the input edge before its last edge
        k = max(int(np.searchsorted(tap_edges, judged[-1], side="right")) - 1, 0)
        lag = judged[-1] - tap_edges[k]
        index = k + ratio
        while index < tap_edges.size:
            half = 0.5 * (tap_edges[index] - tap_edges[index - 1])
            # edges() keeps no output past the record's last input edge
            if tap_edges[index] + lag >= min(end - half, tap_edges[-1]):
                break
            missing += 1
            index += ratio

    if periods.size + missing == 0:
        cycles = np.count_nonzero((tap_edges > start) & (tap_edges < end))
        count = max(1, cycles // ratio - skip)
        return count, count
    return wrong + missing, int(periods.size) + missing


def count_run(path, ghz, steps, reset_cycles):
    """Miscounts of one run that walks through several N, each after its own reset.

    steps holds (N, first input cycle, end input cycle) at ghz; the output is
    judged from reset_cycles past the start of each step, when its reset has
    let go.
    """
    tap_edges, _, div_edges = edges(path)
    period = 1e-9 / ghz
    total = 0
    for n, start, end in steps:
        if end * period > tap_edges[-1] + period:
            raise ValueError(f"{path}: the run ends before input cycle {end}")
        total += window_periods(tap_edges, div_edges, n, (start + reset_cycles) * period, end * period)[0]
    return total


def divides_right(path, ratio, after):
    """Load select's test: past the start-up period, two whole output periods or more, all of ratio cycles, none missing.

    The reset before a load-select run can be shorter than one pclk period,
    so the counter starts from any state and its first period is not judged.
    """
    tap_edges, _, div_edges = edges(path, after)
    wrong, judged = window_periods(tap_edges, div_edges, ratio, after, tap_edges[-1])
    return judged >= 2 and wrong == 0


def pclk_periods(path, after):
    """(tap edges, first div_clk edge, pclk edges from it on, which of those pclk periods are wrong).

    A pclk period is right when it lasts 5 input cycles where mc is 1 at its
    starting edge and 4 where mc is 0; the counter drives mc from its first
    output edge on. The first div_clk edge is None, and the rest with it, when
    div_clk never rises.
    """
    tap_edges, pclk_edges, div_edges, mc = edges(path, after, with_mc=True)
    if div_edges.size == 0:
        return tap_edges, None, None, None
    keep = pclk_edges >= div_edges[0]
    pclk_edges, mc = pclk_edges[keep], mc[keep]
    return tap_edges, div_edges[0], pclk_edges, output_periods(tap_edges, pclk_edges) != 4 + mc[:-1]


def band_edge(path, after, start_ghz, end_ghz):
    """(edge in GHz, past) of a glide from start_ghz toward end_ghz at N = 23.

    The deck starts the glide in the band and moves the input away from it.
    The prescaler is judged on pclk alone: a period that starts at a pclk
    rising edge must last 5 input cycles when mc is 1 there and 4 when it is
    0 (the counter moves mc only after that edge). The edge is the input
    frequency of the last right period before the first fault, and past is
    True when no period faults and pclk runs to the glide's end (within two
    prescaler periods), so that the band reaches past the end and the edge
    printed is the glide's last period. The counter's own output
    is judged by the counts. Returns None when not one period after the first
    output edge is right, and refuses a glide whose input does not start at
    start_ghz or stops short of end_ghz.
    """
    tap_edges, first, pclk_edges, wrong = pclk_periods(path, after)
    rates = 1e-9 / np.diff(tap_edges)
    if abs(rates[0] / start_ghz - 1) > 0.03:
        raise ValueError(f"{path}: the input starts at {rates[0]:.3f} GHz, not {start_ghz} GHz")
    if abs(rates[-1] / end_ghz - 1) > 0.03:
        raise ValueError(f"{path}: the glide stops at {rates[-1]:.3f} GHz, short of {end_ghz} GHz")
    if first is None or pclk_edges.size < 2:
        return None
    good = np.arange(wrong.size) if not wrong.any() else np.arange(np.argmax(wrong))
    if good.size == 0:
        return None
    last = good[-1]
    inside = tap_edges[(tap_edges >= pclk_edges[last]) & (tap_edges <= pclk_edges[last + 1])]

    # a pclk that stops before the glide's end is a fault there, not a band past it
    past = not wrong.any() and np.count_nonzero(tap_edges > pclk_edges[-1]) <= 2 * 5 + 2
    return float((inside.size - 1) / (inside[-1] - inside[0]) / 1e9), bool(past)


def supply_figures(path, window=None):
    """Prescaler power (mW) and, from a select run, the current of one tail unit on nbias (uA).

    A select run's file holds v(VDD), i(Vpre) and i(Vunit) and is averaged over
    its second half; a glide's hold file holds v(VDD) and i(Vpre) and is
    averaged over window (begin, end), where the input stays at 1.0 GHz.
    """
    t, columns = read_wrdata(path)
    wanted = 3 if window is None else 2
    if len(columns) != wanted:
        raise ValueError(f"{path}: expected {wanted} columns (v(VDD), i(Vpre){', i(Vunit)' if wanted == 3 else ''}), got {len(columns)}")
    begin, end = (t[-1] / 2, t[-1]) if window is None else window
    if end > t[-1]:
        raise ValueError(f"{path}: ends before {end:g} s")
    keep = (t >= begin) & (t <= end)
    span = t[keep][-1] - t[keep][0] if keep.any() else 0
    if span <= 0:
        raise ValueError(f"{path}: too short to average")
    mean = lambda wave: np.trapezoid(wave[keep], t[keep]) / span
    power = -mean(columns[0] * columns[1]) * 1e3
    if not np.isfinite(power) or power <= 0:
        raise ValueError(f"{path}: the prescaler power is {power:.3g} mW, not a positive number")
    if window is not None:
        return power, None
    return power, -mean(columns[2]) * 1e6


def glide_edges(folder, plan, after):
    """Per load, {"down": (edge, past), "up": (edge, past)} from the glides; a glide with no right period fails."""
    found = {}
    for load, way, ratio, start, end in plan["glide"]:
        if ratio != SELECT_N:
            raise ValueError(f"a glide at N = {ratio}, not {SELECT_N}")
        edge = band_edge(Path(folder, f"glide_{load}_{way}.txt"), after, start, end)
        if edge is None:
            raise ValueError(f"the {way}ward glide of {LOADS[load]} has no right prescaler period: its band edge is not found")
        found.setdefault(load, {})[way] = edge
    return found


def load_select(folder, plan, after):
    """({NAME_select_passes: n}, the load the rule picks, -1 for none) from a bench's load-select runs.

    The rule: R_hi when it divides right at all three probes, else R_lo when it
    does, else none. A deck whose own choice disagrees is refused.
    """
    passes = {}
    for load, ghz, ratio in plan["select"]:
        if load not in LOADS or ghz not in SELECT_GHZ or ratio != SELECT_N:
            raise ValueError(f"unexpected load-select run {load} {ghz} {ratio}")
        right = divides_right(Path(folder, f"select_{load}_{ghz}.txt"), ratio, after)
        passes.setdefault(load, []).append((ghz, right))
    if 0 not in passes:
        raise ValueError("R_hi was not tested")
    out = {}
    for load, runs in passes.items():
        if sorted(ghz for ghz, _ in runs) != sorted(SELECT_GHZ):
            raise ValueError(f"load {load} was not tested at {', '.join(SELECT_GHZ)} GHz")
        out[f"{LOADS[load]}_select_passes"] = sum(right for _, right in runs)

    chosen = -1
    for load in sorted(LOADS):
        if out.get(f"{LOADS[load]}_select_passes") == len(SELECT_GHZ):
            chosen = load
            break
    if chosen != plan["load"]:
        raise ValueError(f"the deck ran with load {plan['load']}, the rule picks {chosen}")
    return out, chosen


def figures(folder):
    plan = read_plan(folder)
    after = plan["reset"]
    out, chosen = load_select(folder, plan, after)
    out["load_selected"] = chosen
    ran = max(chosen, 0)

    ends = glide_edges(folder, plan, after)
    for load, found in sorted(ends.items()):
        name = LOADS[load]
        for way, figure in (("down", "fmin"), ("up", "fmax")):
            if way in found:
                out[f"{name}_{figure}_ghz"], past = found[way]
                out[f"{name}_{figure}_past_glide"] = int(past)

    if plan["sample"]:
        out["fin_min_ghz"] = NO_BAND_MIN_GHZ if chosen < 0 else out[f"{LOADS[ran]}_fmin_ghz"]
    else:
        runs = [(ghz, n) for ghz, n, _, _ in plan["count"]]
        if set(runs) != COUNT_RUNS or len(runs) != len(COUNT_RUNS):
            raise ValueError("the counts do not cover N = 16..24 at 0.7, 1.0 and 1.35 GHz once each")
        miscounts = 0
        for ghz in sorted({ghz for ghz, _ in runs}):
            steps = [(n, start, end) for g, n, start, end in plan["count"] if g == ghz]
            miscounts += count_run(Path(folder, f"count_{ghz}.txt"), float(ghz), steps, STEP_RESET_CYCLES)
        out[f"{LOADS[ran]}_miscounts"] = miscounts
        out["band_move_pct"] = 100 * (out["rlo_fmin_ghz"] / out["rhi_fmin_ghz"] - 1)
        if chosen < 0:
            out["miscounts"] = NO_LOAD_MISCOUNTS
            out["fin_min_ghz"] = NO_BAND_MIN_GHZ
            out["fin_max_ghz"] = NO_BAND_MAX_GHZ
        else:
            out["miscounts"] = miscounts
            out["fin_min_ghz"] = out[f"{LOADS[chosen]}_fmin_ghz"]
            out["fin_max_ghz"] = out[f"{LOADS[chosen]}_fmax_ghz"]

    for load, begin, end in plan["hold"]:
        out[f"{LOADS[load]}_prescaler_mw"] = supply_figures(Path(folder, f"hold_{load}.txt"), (begin, end))[0]
    if ran in plan["supply"]:
        power, bias = supply_figures(Path(folder, f"supply_{ran}.txt"))
        out["prescaler_mw"] = power
        out["bias_ua"] = bias
    bad = [name for name, value in out.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"figures that are not finite: {', '.join(bad)}")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.divider RUN_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ValueError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    if found["load_selected"] < 0:
        print("note: no load divides by 23 at 0.65, 1.0 and 1.45 GHz; the divider rows print failing figures")
    for load, name in LOADS.items():
        for figure, what in (("fmin", "lower"), ("fmax", "upper")):
            if found.get(f"{name}_{figure}_past_glide"):
                print(f"note: {what} band edge of {name} lies past its glide; {name}_{figure}_ghz is the glide's last period, a bound")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
