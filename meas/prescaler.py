"""Prescaler bench figures: the load that load select picks and the pclk periods of wrong length."""

import sys
from pathlib import Path

import numpy as np

from meas.divider import load_select, pclk_periods

PLAN = "pre_plan.txt"
COUNT_GHZ = ("0.7", "1.0", "1.35")

# a run of 200 input cycles at N = 23 holds about 43 pclk periods, and those
# before the first output edge are start-up, so at least this many are judged
MIN_JUDGED = 30

# printed when no load passes load select, so the row fails
NO_LOAD_MISCOUNTS = 1000


def read_plan(folder):
    """{'reset': s, 'select': [(load, ghz, n)], 'load': int, 'count': [ghz]} from the bench's plan."""
    path = Path(folder, PLAN)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: no plan ({error.strerror})") from None
    if not lines or lines[0].strip() != "prescaler runs":
        raise ValueError(f"{path}: not a prescaler bench plan")
    plan = {"reset": None, "select": [], "load": None, "count": []}
    for line in lines[1:]:
        words = line.split()
        try:
            if words[0] == "reset" and len(words) == 2:
                plan["reset"] = float(words[1])
            elif words[0] == "select" and len(words) == 4:
                plan["select"].append((int(words[1]), words[2], int(words[3])))
            elif words[0] == "load" and len(words) == 2:
                plan["load"] = int(words[1])
            elif words[0] == "count" and len(words) == 2:
                plan["count"].append(words[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}: unreadable line {line!r}") from None
    if plan["reset"] is None or plan["load"] is None:
        raise ValueError(f"{path}: the reset or the load is missing")
    if sorted(plan["count"]) != sorted(COUNT_GHZ):
        raise ValueError(f"{path}: the counts do not cover {', '.join(COUNT_GHZ)} GHz once each")
    return plan


def pclk_miscounts(path, after):
    """(wrong, judged) pclk periods of one count run.

    Periods are judged from the first div_clk edge on, when the counter has
    left reset and drives mc: a period that starts at a pclk rising edge must
    last 5 input cycles when mc is 1 there and 4 when it is 0. A pclk that
    stops before the end of the run counts every 5-cycle period it missed,
    one at least.
    """
    tap_edges, first, pclk_edges, wrong = pclk_periods(path, after)
    if first is None:
        cycles = np.count_nonzero(tap_edges > after)
        return max(1, cycles // 5), max(1, cycles // 5)
    last = pclk_edges[-1] if pclk_edges.size else first
    left = int(np.count_nonzero(tap_edges > last))
    missing = left // 5 if left > 5 else 0
    return int(np.count_nonzero(wrong)) + missing, int(wrong.size) + missing


def figures(folder):
    plan = read_plan(folder)
    after = plan["reset"]
    out, chosen = load_select(folder, plan, after)
    out["load_selected"] = chosen

    wrong_total, judged_total = 0, 0
    for ghz in COUNT_GHZ:
        wrong, judged = pclk_miscounts(Path(folder, f"count_{ghz}.txt"), after)
        if judged < MIN_JUDGED and wrong == 0:
            raise ValueError(f"count_{ghz}.txt: only {judged} pclk periods judged, {MIN_JUDGED} or more are needed")
        out[f"miscounts_{ghz.replace('.', 'p')}"] = wrong
        wrong_total += wrong
        judged_total += judged
    out["periods"] = judged_total
    out["miscounts"] = wrong_total if chosen >= 0 else NO_LOAD_MISCOUNTS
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
        print("note: no load divides by 23 at 0.65, 1.0 and 1.45 GHz; miscounts prints a failing figure")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
