"""Record of the divider bench's N sweep: each load's band edges and miscounts at every N, corner and temperature, and the worst N."""

import argparse
import sys
from collections import Counter
from pathlib import Path

from meas import divider

SWEEP_N = tuple(range(16, 25))
TIE = 0.005
COLUMNS = ("rhi_fmin", "rhi_fmax", "rlo_fmin", "rlo_fmax")


def collect(folder):
    """{N: figures or the error text} of one corner and temperature's sweep runs, one run folder each."""
    if not Path(folder).is_dir():
        raise ValueError(f"{folder}: no such folder of sweep runs")
    found = {}
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        try:
            n = divider.read_plan(run)["sweep"]
        except ValueError as error:
            raise ValueError(f"{run}: not a sweep run ({error})") from None
        if n in found:
            raise ValueError(f"{folder}: two runs at N = {n}")
        try:
            found[n] = divider.figures(run)
        except ValueError as error:
            found[n] = str(error)
    if sorted(found) != list(SWEEP_N):
        raise ValueError(f"{folder}: runs at N = {sorted(found)}, not {SWEEP_N[0]} to {SWEEP_N[-1]}")
    return found


def hardest(runs):
    """(N, GHz) of the highest lower edge of R_lo, the lowest top of either load, the most miscounts, the lowest lower edge of R_lo.

    A lower edge past its glide is at most its printed value, so it ranks as that.
    Ties go to the smaller N.
    """
    good = {n: figures for n, figures in runs.items() if isinstance(figures, dict)}
    if not good:
        return None
    low = max(good, key=lambda n: (good[n]["rlo_fmin_ghz"], -n))
    top = min(((figures[f"{load}_fmax_ghz"], n, load) for n, figures in good.items() for load in ("rhi", "rlo")))
    counts = max(good, key=lambda n: (good[n]["rhi_miscounts"] + good[n]["rlo_miscounts"], -n))
    least = min(good, key=lambda n: (good[n]["rlo_fmin_ghz"], n))
    return {"low": (low, good[low]["rlo_fmin_ghz"]), "top": (top[1], top[0], top[2]),
            "miscounts": (counts, good[counts]["rhi_miscounts"] + good[counts]["rlo_miscounts"]),
            "least": (least, good[least]["rlo_fmin_ghz"])}


def vote(sweeps, pick):
    """The N that stands at a corner point's extreme of R_lo's lower edge at the most points.

    pick is max (the edge pressed hardest) or min (the least move). Every N
    within TIE of the point's extreme gets the point's vote, because edges
    that land on the same prescaler period of a glide differ only in the
    last digits. Ties between N go to the more extreme edge, then the smaller N.
    """
    votes, extreme = Counter(), {}
    for runs in sweeps.values():
        good = {n: figures["rlo_fmin_ghz"] for n, figures in runs.items() if isinstance(figures, dict)}
        if not good:
            continue
        best = pick(good.values())
        for n, edge in good.items():
            if abs(edge / best - 1) <= TIE:
                votes[n] += 1
                extreme[n] = pick(extreme.get(n, edge), edge)
    if not votes:
        return None
    sign = 1 if pick is max else -1
    return max(votes, key=lambda n: (votes[n], sign * extreme[n], -n))


def edge_text(figures, name):
    value, past = figures[f"{name}_ghz"], figures[f"{name}_past_glide"]
    if past:
        return f"{'at most' if 'fmin' in name else 'at least'} {value:.3f}"
    return f"{value:.3f}"


def record(sweeps, commit):
    """The markdown record and (worst N, least N), None when a run failed."""
    points = {}
    failed = []
    rows = []
    for (corner, temp), runs in sweeps.items():
        for n in SWEEP_N:
            figures = runs[n]
            if isinstance(figures, str):
                failed.append(f"{corner}, {temp} C, N = {n}: {figures}")
                rows.append(f"| {corner} | {temp} | {n} | failed | | | | | |")
                continue
            cells = [edge_text(figures, column) for column in COLUMNS]
            rows.append(f"| {corner} | {temp} | {n} | " + " | ".join(cells) + f" | {figures['rhi_miscounts']} | {figures['rlo_miscounts']} |")
        marks = hardest(runs)
        if marks is not None:
            points[(corner, temp)] = marks
    chosen = None if failed or not points else (vote(sweeps, max), vote(sweeps, min))

    lines = ["# Divider N sweep", "",
             f"Written by `make divider-sweep` (`meas/divsweep.py`) from the runs of commit {commit}; regenerate, do not edit.",
             "Extracted prescaler, every N from 16 to 24 at each corner and temperature end. Band edges in GHz; a lower edge",
             "written \"at most\" lies below the glide's 0.3 GHz bottom and an upper edge written \"at least\" above its 4 GHz top.",
             "Miscounts are wrong div_clk periods in two periods each at 0.7, 1.0 and 1.35 GHz.", ""]
    if chosen is None:
        lines.append("Worst N: not found, because a run failed.")
    else:
        lines.append(f"Worst N (R_lo's lower edge highest at the most points): {chosen[0]}. "
                     f"N of the least band move (R_lo's lower edge lowest at the most points): {chosen[1]}.")
    lines += ["", "| corner | temp (C) | R_lo lower edge highest (N, GHz) | lowest top (N, load, GHz) | most miscounts (N, count) | R_lo lower edge lowest (N, GHz) |",
              "|---|---|---|---|---|---|"]
    for (corner, temp), marks in points.items():
        lines.append(f"| {corner} | {temp} | {marks['low'][0]}, {marks['low'][1]:.3f} | {marks['top'][0]}, {marks['top'][2]}, {marks['top'][1]:.3f} | "
                     f"{marks['miscounts'][0]}, {marks['miscounts'][1]} | {marks['least'][0]}, {marks['least'][1]:.3f} |")
    lines += ["", "| corner | temp (C) | N | R_hi lower | R_hi upper | R_lo lower | R_lo upper | R_hi miscounts | R_lo miscounts |",
              "|---|---|---|---|---|---|---|---|---|", *rows]
    if failed:
        lines += ["", "Failed runs:", ""] + [f"- {text}" for text in failed]
    return "\n".join(lines) + "\n", chosen


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit the runs were made on")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("--worst", required=True, help="SPICE file that takes the worst and least N")
    parser.add_argument("points", nargs="+", metavar="CORNER:TEMP:FOLDER", help="a folder of one corner and temperature's sweep runs")
    args = parser.parse_args(argv[1:])
    try:
        sweeps = {}
        for point in args.points:
            corner, temp, folder = point.split(":", 2)
            sweeps[(corner, int(float(temp)))] = collect(folder)
    except ValueError as error:
        print(f"divsweep: {error}", file=sys.stderr)
        return 1
    text, chosen = record(sweeps, args.commit)
    Path(args.out).write_text(text)
    print(text)
    if chosen is None:
        print("divsweep: a run failed, so the worst N is left as it was", file=sys.stderr)
        return 1
    Path(args.worst).write_text(f"* N of the divider's N sweep, written by make divider-sweep ({args.out})\n"
                                f".param nworst={chosen[0]} nleast={chosen[1]}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
