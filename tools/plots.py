#!/usr/bin/env python3
"""Datasheet plots, drawn from the run folders that signoff sim leaves in build/.

    python3 tools/plots.py tuning build/signoff/pll.sim.dco/spec/dco doc/plots/tuning_tt.png
    python3 tools/plots.py lock build/sim-loop/spec/loop/tt/command.log doc/plots/lock_tt.png
"""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def tuning(folders, output):
    runs = sorted(run for folder in folders for run in pathlib.Path(folder).glob("*/bands.txt"))
    if not runs:
        raise SystemExit(f"no bands.txt under {', '.join(folders)}")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    corners = []
    for run in runs:
        table = np.loadtxt(run, ndmin=2)
        order = np.argsort(table[:, 0])
        band, low, high = table[order, 0], table[order, 1] / 1e9, table[order, 2] / 1e9
        corner, _, temp = run.parent.name.partition("_temp_")
        corners.append(corner)
        label = f"{corner}, {float(temp):g} C"
        line, = axes.plot(band, low, "-", lw=1, label=f"{label}, fine 0")
        axes.plot(band, high, "--", lw=1, color=line.get_color(), label=f"{label}, fine 127")
        axes.fill_between(band, low, high, color=line.get_color(), alpha=0.12)
    axes.axhspan(0.8, 1.2, color="grey", alpha=0.1)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    names = ", ".join(dict.fromkeys(corners))
    axes.set_title(f"DCO tuning at {names}, schematic (signoff sim, dco bench)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(log, output):
    text = pathlib.Path(log).read_text()
    settle = re.findall(r"(?m)^settle cycle\s+\d+\s+t_us\s+(\S+)\s+phase_error_ps\s+(\S+)", text)
    cycles = re.findall(r"(?m)^cycle\s+\d+\s+t_us\s+(\S+)\s+phase_error_ps\s+(\S+)", text)
    if not settle or not cycles:
        raise SystemExit(f"{log}: no phase error lines of both runs")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=110, gridspec_kw={"width_ratios": [3, 1.2]})
    times, errors = np.array(settle, float).T
    left.plot(times, errors, ".-", lw=0.8, ms=3)
    left.set_title("settling run: 200 ps reference step at 0.2 us", fontsize=9)
    left.set_ylabel("divider minus reference (ps)")
    times, errors = np.array(cycles, float).T
    right.plot((times - times[0]) * 1e3, errors, ".-", lw=0.8, ms=4, color="C1")
    right.set_title("ten cycles on transistors", fontsize=9)
    right.set_xlabel("time from first edge (ns)")
    left.set_xlabel("time (us)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plot", choices=["tuning", "lock"])
    parser.add_argument("sources", nargs="+", help="run folders (tuning) or the loop's command.log (lock)")
    parser.add_argument("output")
    args = parser.parse_args()
    if args.plot == "tuning":
        tuning(args.sources, args.output)
    elif len(args.sources) == 1:
        lock(args.sources[0], args.output)
    else:
        parser.error("lock takes one command.log")


if __name__ == "__main__":
    main()
