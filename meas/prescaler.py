"""Prescaler bench figures: the load that load select picks and the pclk periods of wrong length, with both loads."""

import sys
from pathlib import Path

import numpy as np

from meas import divider

PLAN = "pre_plan.txt"
COUNT_GHZ = ("1.35", "1.0", "0.7")
BAND_GHZ = ("1.7", "1.35")
PERIODS_EACH = 2

# a frequency of a walk holds about 18 judged pclk periods; fewer than this
# with none wrong means the run was cut short
MIN_JUDGED = 12

# printed when no load passes load select, so the row fails
NO_LOAD_MISCOUNTS = 1000


def pre_walk(ns, frequencies):
    """PERIODS_EACH periods at each N at each frequency."""
    return divider.walk_plan(ns, frequencies, PERIODS_EACH)


def read_plan(folder):
    plan = divider.read_plan(folder, PLAN, "prescaler runs")
    if plan["sweep"] is not None or plan["sample"] or plan["glide"] or plan["load"] is None:
        raise ValueError("a prescaler bench run holds load select and its walks, a chosen load, and no glide")
    ns = divider.bench_ns(plan)
    ran = max(plan["load"], 0)
    wanted = {("count", ran): pre_walk(ns, COUNT_GHZ), ("band", 1): pre_walk(ns, BAND_GHZ)}
    walks = {key for key in plan["walks"] if key[0] != "select"}
    if walks != set(wanted):
        raise ValueError(f"the walks are not the count walk of the chosen load ({divider.LOADS[ran]}) and R_lo's band walk")
    for key, periods in wanted.items():
        divider.expect_walk(plan, key, periods)
    for key in plan["walks"]:
        if key[0] == "select":
            divider.expect_walk(plan, key, divider.select_walk(ns))
    return plan, ran


def pclk_miscounts(path, plan, key, frequencies):
    """{ghz: (wrong, judged)} pclk periods of one walk, from its anchor on.

    A period that starts at a pclk rising edge must last 5 input cycles when
    mc is 1 there and 4 when it is 0, at whatever N the counter runs. Each
    period goes to the planned frequency nearest its input rate. A pclk that
    stops before the run ends counts every 5-cycle period it missed, at the
    frequencies of the input cycles that it missed. The walk's div_clk periods are checked against the
    plan too, which refuses a run whose stimulus is not its plan; their own
    count is the divider bench's.
    """
    walk = plan["walks"][key]
    found = {ghz: [0, 0] for ghz in frequencies}
    if walk["anchor"] is None:
        cycles = sum(n for n, _ in walk["expect"])
        found[frequencies[-1]] = [max(1, cycles // 5)] * 2
        return found
    divider.walk_periods(path, plan["reset"], walk["anchor"], walk["expect"])

    tap_edges, pclk_edges, _, mc = divider.edges(path, with_mc=True)
    keep = pclk_edges >= walk["anchor"] - 1e-12
    pclk_edges, mc = pclk_edges[keep], mc[keep]
    targets = np.array([float(ghz) for ghz in frequencies]) * 1e9
    if pclk_edges.size >= 2:
        wrong = divider.output_periods(tap_edges, pclk_edges) != 4 + mc[:-1]
        for k, bad in enumerate(wrong):
            inside = tap_edges[(tap_edges >= pclk_edges[k]) & (tap_edges <= pclk_edges[k + 1])]
            rate = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 2 else targets[0]
            slot = found[frequencies[int(np.argmin(np.abs(targets - rate)))]]
            slot[0] += int(bad)
            slot[1] += 1

    # input cycles after the last pclk edge, each at its planned frequency
    last = pclk_edges[-1] if pclk_edges.size else walk["anchor"]
    after = tap_edges > last
    if np.count_nonzero(after) > 5:
        rates = 1.0 / np.diff(tap_edges[np.argmax(after) - 1:])
        nearest = np.argmin(np.abs(rates[:, None] - targets[None, :]), axis=1)
        for index, ghz in enumerate(frequencies):
            missed = int(np.count_nonzero(nearest == index)) // 5
            found[ghz][0] += missed
            found[ghz][1] += missed
    return found


def walk_figures(folder, plan, key, frequencies, prefix):
    found = pclk_miscounts(Path(folder, f"walk_{key[0]}_{key[1]}.txt"), plan, key, frequencies)
    out = {}
    for ghz, (wrong, judged) in found.items():
        if judged < MIN_JUDGED and wrong == 0:
            raise ValueError(f"the {key[0]} walk judged only {judged} pclk periods at {ghz} GHz, {MIN_JUDGED} or more are needed")
        out[f"{prefix}miscounts_{ghz.replace('.', 'p')}"] = wrong
    out[f"{prefix}miscounts"] = sum(wrong for wrong, _ in found.values())
    out[f"{prefix}periods"] = sum(judged for _, judged in found.values())
    return out


def figures(folder):
    plan, ran = read_plan(folder)
    out, chosen = divider.load_select(folder, plan)
    out["load_selected"] = chosen
    out["n_worst"] = plan["worst"]
    out |= walk_figures(folder, plan, ("count", ran), COUNT_GHZ, "")
    if chosen < 0:
        out["miscounts"] = NO_LOAD_MISCOUNTS
    out |= walk_figures(folder, plan, ("band", 1), BAND_GHZ, "rlo_")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.prescaler RUN_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ValueError as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1
    if found["load_selected"] < 0:
        print("note: no load divides right at 0.65, 1.0 and 1.45 GHz; miscounts prints a failing figure")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
