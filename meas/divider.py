"""Divider bench figures: load select, miscounts and the band edges of both prescaler loads."""

import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata
from meas.periods import phase_cycles

NOMINAL_N = 23
SELECT_GHZ = ("1.45", "1.0", "0.65")
COUNT_GHZ = ("1.35", "1.0", "0.7")
SWEEP_GHZ = ("0.7", "1.0", "1.35")
COUNT_N = tuple(range(16, 25))
LOADS = {0: "rhi", 1: "rlo"}

# the anchor is the first div_clk edge this many input cycles after the reset
ANCHOR_CYCLES = 12

# a judged period's input rate may differ this much from its plan
RATE_TOLERANCE = 0.02

# printed when no load passes load select, so every divider row fails
NO_LOAD_MISCOUNTS = 1000
NO_BAND_MIN_GHZ = 99.0
NO_BAND_MAX_GHZ = 0.0

# printed when R_lo shows no lower edge above its glide's bottom: the move is not shown
NO_MOVE_PCT = -100.0


def read_plan(folder, name="div_plan.txt", title="divider runs"):
    """The runs a divider or prescaler deck made, from its plan file."""
    path = Path(folder, name)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    if not lines or lines[0].strip() != title:
        raise ValueError(f"{path}: not a plan of the {title}")
    plan = {"reset": None, "nominal": None, "worst": None, "least": None, "sweep": None, "sample": False, "load": None,
            "walks": {}, "supply": [], "glide": [], "hold": []}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "reset" and len(words) == 2:
                plan["reset"] = float(words[1])
            elif words[:1] == ["nominal"] and len(words) == 6 and words[2] == "worst" and words[4] == "least":
                plan["nominal"], plan["worst"], plan["least"] = int(words[1]), int(float(words[3])), int(float(words[5]))
            elif words[0] == "sweep" and len(words) == 2:
                plan["sweep"] = int(float(words[1]))
            elif words == ["sample"]:
                plan["sample"] = True
            elif words[0] == "load" and len(words) == 2:
                plan["load"] = int(words[1])
            elif words[0] == "walk" and len(words) == 4 and words[1] in ("select", "count", "band"):
                key = (words[1], int(float(words[2])))
                if key in plan["walks"]:
                    raise ValueError
                anchor = None if words[3] == "none" else float(words[3])
                plan["walks"][key] = {"anchor": anchor, "expect": []}
            elif words[0] == "expect" and len(words) == 5:
                key = (words[1], int(float(words[2])))
                n, ghz = int(float(words[3])), float(words[4])
                if key not in plan["walks"] or plan["walks"][key]["anchor"] is None or not 4 <= n <= 40 or not ghz > 0:
                    raise ValueError
                plan["walks"][key]["expect"].append((n, ghz))
            elif words[0] == "supply" and len(words) == 2:
                plan["supply"].append(int(float(words[1])))
            elif words[0] == "glide" and len(words) == 6 and words[2] in ("up", "down"):
                start, end = float(words[4]), float(words[5])
                if not (start > 0 and end > 0 and (end > start) == (words[2] == "up")):
                    raise ValueError
                plan["glide"].append((int(float(words[1])), words[2], int(float(words[3])), start, end))
            elif words[0] == "hold" and len(words) == 4:
                begin, end = float(words[2]), float(words[3])
                if not 0 <= begin < end:
                    raise ValueError
                plan["hold"].append((int(float(words[1])), begin, end))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    if plan["reset"] is None:
        raise ValueError(f"{path}: no reset time")
    if (plan["sweep"] is None) == (plan["nominal"] is None):
        raise ValueError(f"{path}: neither a bench run (nominal and worst N) nor a sweep run, or both")
    if any(load not in LOADS for load, *_ in plan["glide"]) or any(load not in LOADS for _, load in plan["walks"]):
        raise ValueError(f"{path}: a run of an unknown load")
    return plan


def bench_ns(plan):
    """The N of a bench run's load select and the prescaler bench's walks: nominal and the sweep's worst, each once."""
    return tuple(dict.fromkeys((plan["nominal"], plan["worst"])))


def glide_ns(plan):
    """The N of the divider bench's glides: those of bench_ns, and the sweep's least move unless the run is a mismatch sample."""
    return bench_ns(plan) if plan["sample"] else tuple(dict.fromkeys((*bench_ns(plan), plan["least"])))


def check_plan(plan):
    """Refuse a plan that leaves out a run its kind needs; returns the load the counts ran with."""
    walks, glides = plan["walks"], sorted((load, way, n) for load, way, n, *_ in plan["glide"])
    if plan["sweep"] is not None:
        n = plan["sweep"]
        wanted = sorted((load, way, n) for load in LOADS for way in ("down", "up"))
        if sorted(walks) != [("count", 0), ("count", 1)] or glides != wanted or plan["sample"]:
            raise ValueError("a sweep run holds both loads' count walks and glides each way at its N, nothing else")
        for key in walks:
            expect_walk(plan, key, walk_plan((n,), SWEEP_GHZ, 2))
        return None

    if plan["nominal"] != NOMINAL_N or not all(COUNT_N[0] <= plan[key] <= COUNT_N[-1] for key in ("worst", "least")):
        raise ValueError(f"the bench runs at N = {NOMINAL_N} and a worst and least N from 16 to 24, "
                         f"not {plan['nominal']}, {plan['worst']} and {plan['least']}")
    if plan["load"] is None:
        raise ValueError("no chosen load")
    ran = max(plan["load"], 0)
    counts = [key for key in walks if key[0] == "count"]
    if plan["sample"]:
        if counts:
            raise ValueError("a mismatch sample holds no count walk")
    elif counts != [("count", ran)]:
        raise ValueError(f"the count walk is missing or not of the load that ran ({LOADS[ran]})")
    else:
        expect_walk(plan, ("count", ran), count_walk())
    for key in walks:
        if key[0] == "select":
            expect_walk(plan, key, select_walk(bench_ns(plan)))
    loads = [ran] if plan["sample"] else sorted(LOADS)
    wanted = sorted((load, "down", n) for load in loads for n in glide_ns(plan))
    if glides != wanted:
        raise ValueError(f"the glides are not one downward glide of {', '.join(LOADS[load] for load in loads)} at each N of {glide_ns(plan)}")
    return ran


def walk_plan(ns, frequencies, each=1):
    """A walk's periods, as the deck lists them: at each frequency in turn each N, forward and backward in turn, each times."""
    periods = []
    for index, ghz in enumerate(frequencies):
        order = ns if index % 2 == 0 else ns[::-1]
        periods += [(n, float(ghz)) for n in order for _ in range(each)]
    return periods


def count_walk():
    """The count walk's periods: one at every N at 1.35, 1.0 and 0.7 GHz."""
    return walk_plan(COUNT_N, COUNT_GHZ)


def select_walk(ns):
    """Load select's periods: one at each N at each probe."""
    return walk_plan(ns, SELECT_GHZ)


def expect_walk(plan, key, periods):
    """Refuse a walk whose plan is not its kind's; a walk with no anchor takes its kind's periods, every one wrong."""
    found = plan["walks"][key]
    if found["anchor"] is None and not found["expect"]:
        found["expect"] = list(periods)
    elif found["expect"] != periods:
        raise ValueError(f"the {key[0]} walk of {LOADS[key[1]]} does not hold the periods its kind needs")


def edges(path, after=0.0, with_mc=False):
    """Rising edges of the tap, pclk and div_clk columns, at half the tap's swing.

    with_mc: the file must have a fourth column, mc, and its level (0 or 1)
    at each pclk edge is returned too. Without it a fourth column is ignored.
    """
    t, columns = read_wrdata(path)
    if len(columns) not in ((4,) if with_mc else (3, 4)):
        raise ValueError(f"{path}: expected the columns tap, pclk, div_clk{', mc' if with_mc else ' and perhaps mc'}, got {len(columns)}")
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

    The first `skip` whole periods in the window are a start-up and are not
    judged; every later one must span ratio input cycles. The output must also
    keep its pace to the end of the window: each edge due after the last one
    seen, more than half an input cycle before the end and before the record's
    last input edge, counts as one more wrong period, so an output that stops
    part-way fails. A window with no judged period at all counts every period
    it should have held, one at least.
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


def walk_periods(path, reset, anchor, expect):
    """Whether each planned period of a walk was right, and how many periods came that the plan does not hold.

    The anchor is the first div_clk edge ANCHOR_CYCLES input cycles after the
    reset, found again here; it must be the one the deck built its plan on.
    From it, the k-th whole div_clk period must span the k-th planned N. A
    period that is missing (the output stopped) is wrong, and so is each one
    past the plan. Every period up to the first wrong one must run at its
    planned input rate (the median of its input cycles), or the deck's
    stimulus is not its plan and the walk is refused. After a wrong period the
    deck's changes of N no longer fall where the plan puts them, so later
    periods can be wrong for that alone.
    """
    tap_edges, _, div_edges = edges(path)
    rate = 1.0 / np.diff(tap_edges)
    start_rate = np.median(rate[tap_edges[:-1] > reset][:ANCHOR_CYCLES])
    if abs(start_rate / (expect[0][1] * 1e9) - 1) > RATE_TOLERANCE:
        raise ValueError(f"{path}: the input starts at {start_rate / 1e9:.3f} GHz, not {expect[0][1]} GHz")
    later = div_edges[div_edges > reset + ANCHOR_CYCLES / start_rate]
    if later.size == 0:
        return [False] * len(expect), 0
    if abs(later[0] - anchor) * start_rate > 0.25:
        raise ValueError(f"{path}: the first div_clk edge after the start-up comes at {later[0]:.4e} s, "
                         f"not at the pilot's {anchor:.4e} s, so the walk's plan does not fit the run")
    counts = output_periods(tap_edges, later)
    right = []
    for k, (n, ghz) in enumerate(expect):
        if k >= counts.size:
            right.append(False)
            continue

        # After a wrong period the deck's switches no longer fall at period ends.
        inside = rate[(tap_edges[:-1] >= later[k]) & (tap_edges[:-1] < later[k + 1])]
        if all(right) and inside.size and abs(np.median(inside) / (ghz * 1e9) - 1) > RATE_TOLERANCE:
            raise ValueError(f"{path}: period {k + 1} of the walk runs at {np.median(inside) / 1e9:.3f} GHz, not {ghz} GHz")
        right.append(bool(counts[k] == n))
    return right, max(counts.size - len(expect), 0)


def walk_miscounts(folder, plan, key):
    """Wrong, missing and extra periods of one walk; every planned period is wrong when the pilot found no anchor."""
    walk = plan["walks"][key]
    if walk["anchor"] is None:
        return len(walk["expect"])
    right, extra = walk_periods(Path(folder, f"walk_{key[0]}_{key[1]}.txt"), plan["reset"], walk["anchor"], walk["expect"])
    return right.count(False) + extra


def load_select(folder, plan):
    """({NAME_select_passes: n}, the load the rule picks, -1 for none) from a bench's select walks.

    A probe frequency passes when every period at it, at every N, is right.
    The rule: R_hi when it passes at all three, else R_lo when it does, else
    none. A deck whose own choice disagrees is refused.
    """
    tried = sorted(load for kind, load in plan["walks"] if kind == "select")
    if 0 not in tried:
        raise ValueError("R_hi was not tested")
    out = {}
    for load in tried:
        walk = plan["walks"][("select", load)]
        if walk["anchor"] is None:
            out[f"{LOADS[load]}_select_passes"] = 0
            continue
        right, extra = walk_periods(Path(folder, f"walk_select_{load}.txt"), plan["reset"], walk["anchor"], walk["expect"])
        passed = [all(ok for ok, (_, ghz) in zip(right, walk["expect"]) if ghz == float(probe)) for probe in SELECT_GHZ]
        out[f"{LOADS[load]}_select_passes"] = sum(passed) if extra == 0 else min(sum(passed), len(SELECT_GHZ) - 1)

    chosen = -1
    for load in sorted(LOADS):
        if out.get(f"{LOADS[load]}_select_passes") == len(SELECT_GHZ):
            chosen = load
            break
    if chosen == 0 and 1 in tried:
        raise ValueError("R_lo was tried although R_hi passed")
    if chosen != 0 and 1 not in tried:
        raise ValueError("R_hi failed and R_lo was not tried")
    if chosen != plan["load"]:
        raise ValueError(f"the deck ran with load {plan['load']}, the rule picks {chosen}")
    return out, chosen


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
    """(edge in GHz, past) of a glide from start_ghz toward end_ghz.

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
    """Prescaler power (mW) and, from a select walk's supply, the current of one tail unit on nbias (uA).

    A select walk's file holds v(VDD), i(Vpre) and i(Vunit); a glide's hold
    file holds v(VDD) and i(Vpre). Each is averaged over window (begin, end),
    or over the file's second half when no window is given.
    """
    t, columns = read_wrdata(path)
    if len(columns) not in (2, 3):
        raise ValueError(f"{path}: expected v(VDD), i(Vpre) and perhaps i(Vunit), got {len(columns)} columns")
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
    return power, (-mean(columns[2]) * 1e6 if len(columns) == 3 else None)


def select_window(folder, plan, load):
    """From the first to the last div_clk edge of the select walk's periods at N = 23 and 1.0 GHz."""
    walk = plan["walks"][("select", load)]
    tap_edges, _, div_edges = edges(Path(folder, f"walk_select_{load}.txt"))
    later = div_edges[div_edges >= walk["anchor"] - 1e-12]
    chosen = [k for k, period in enumerate(walk["expect"]) if period == (NOMINAL_N, 1.0)]
    if not chosen or later.size <= chosen[-1] + 1:
        raise ValueError(f"the select walk of {LOADS[load]} has no whole periods at N = {NOMINAL_N} and 1.0 GHz to average the supply over")
    return later[chosen[0]], later[chosen[-1] + 1]


def glide_edges(folder, plan):
    """{(load, n): {way: (edge, past)}} from the glides; a glide with no right period fails."""
    found = {}
    for load, way, n, start, end in plan["glide"]:
        edge = band_edge(Path(folder, f"glide_{load}_{way}_{n}.txt"), plan["reset"], start, end)
        if edge is None:
            raise ValueError(f"the {way}ward glide of {LOADS[load]} at N = {n} has no right prescaler period: its band edge is not found")
        found.setdefault((load, n), {})[way] = edge
        if way == "down":
            # the glide starts right at its top: the band reaches up past it
            found[(load, n)].setdefault("up", (start, True))
    return found


def worst_edges(ends, load, ns):
    """(lower edge, its past flag, upper edge, its past flag) of one load, the worst over ns.

    The worst lower edge is the highest and the worst upper edge the lowest;
    on a tie a bound (past the glide) gives way to a found edge.
    """
    lows = [ends[(load, n)]["down"] for n in ns]
    highs = [ends[(load, n)]["up"] for n in ns]
    low = max(lows, key=lambda edge: (edge[0], not edge[1]))
    high = min(highs, key=lambda edge: (edge[0], edge[1]))
    return low[0], int(low[1]), high[0], int(high[1])


def band_move(ends, ns):
    """The least move of the lower edge over ns, 100 (R_lo / R_hi - 1), and the N where it is least.

    R_hi's edge past its glide is an upper bound, so the move is a lower
    bound; R_lo's edge past its glide leaves no bound at all, and the move
    prints NO_MOVE_PCT.
    """
    moves = []
    for n in ns:
        rhi, (rlo, rlo_past) = ends[(0, n)]["down"][0], ends[(1, n)]["down"]
        moves.append((NO_MOVE_PCT if rlo_past else 100 * (rlo / rhi - 1), n))
    return min(moves)


def sweep_figures(folder, plan):
    n = plan["sweep"]
    ends = glide_edges(folder, plan)
    out = {"n": n}
    for load, name in LOADS.items():
        low, low_past, high, high_past = worst_edges(ends, load, (n,))
        out |= {f"{name}_fmin_ghz": low, f"{name}_fmin_past_glide": low_past,
                f"{name}_fmax_ghz": high, f"{name}_fmax_past_glide": high_past,
                f"{name}_miscounts": walk_miscounts(folder, plan, ("count", load))}
    return out


def figures(folder):
    plan = read_plan(folder)
    ran = check_plan(plan)
    if plan["sweep"] is not None:
        return sweep_figures(folder, plan)

    out, chosen = load_select(folder, plan)
    out["load_selected"] = chosen
    ns = glide_ns(plan)
    out["n_worst"] = plan["worst"]
    out["n_least"] = plan["least"]
    ends = glide_edges(folder, plan)
    for load, name in LOADS.items():
        if (load, ns[0]) not in ends:
            continue
        for n in ns:
            out[f"{name}_fmin_n{n}_ghz"], past = ends[(load, n)]["down"]
            out[f"{name}_fmin_n{n}_past_glide"] = int(past)
        low, low_past, high, high_past = worst_edges(ends, load, ns)
        out |= {f"{name}_fmin_ghz": low, f"{name}_fmin_past_glide": low_past,
                f"{name}_fmax_ghz": high, f"{name}_fmax_past_glide": high_past}

    if plan["sample"]:
        out["fin_min_ghz"] = NO_BAND_MIN_GHZ if chosen < 0 else out[f"{LOADS[ran]}_fmin_ghz"]
    else:
        miscounts = walk_miscounts(folder, plan, ("count", ran))
        out[f"{LOADS[ran]}_miscounts"] = miscounts
        out["band_move_pct"], out["band_move_n"] = band_move(ends, ns)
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
        window = select_window(folder, plan, ran)
        out["prescaler_mw"], out["bias_ua"] = supply_figures(Path(folder, f"supply_{ran}.txt"), window)
    bad = [name for name, value in out.items() if value is None or not np.isfinite(value)]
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
    if found.get("load_selected", 0) < 0:
        print("note: no load divides right at 0.65, 1.0 and 1.45 GHz; the divider rows print failing figures")
    for name in LOADS.values():
        for figure, what in (("fmin", "lower"), ("fmax", "upper")):
            if found.get(f"{name}_{figure}_past_glide"):
                bound = "at most" if figure == "fmin" else "at least"
                print(f"note: {what} band edge of {name} lies past its glide; {name}_{figure}_ghz is {bound} that")
    if found.get("band_move_pct") == NO_MOVE_PCT:
        print("note: R_lo shows no lower edge above its glide's bottom, so the load switch's move is not shown")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
