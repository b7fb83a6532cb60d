#!/usr/bin/env python3
"""Cold-start transient from a model run log, for the datasheet.

    python3 model/run.py figures tests/cases/model_tt.json build/model/tt
    python3 model/plot_cold_start.py build/model/tt/lock_n24.log doc/plots/cold_start_tt.png
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402


def state_spans(times, states):
    """(start, stop, name) for each run of one sequencer state."""
    spans = []
    start = 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            spans.append((times[start], times[min(index, len(times) - 1)], states[start]))
            start = index
    return spans


def draw(log_path, output, title):
    log = measure.Log(log_path)
    _, released = log.mark("reset")
    _, locked = log.mark("lock")
    times = (log.cycles["stop_ns"] * 1e-9 - released) * 1e6
    end = (locked - released) * 1e6 + 3
    shown = (times >= 0) & (times <= end)
    times = times[shown]
    code = log.cycles["code"][shown]
    band = log.cycles["band"][shown]
    fine = log.cycles["fine"][shown]
    states = list(log.cycles["state"][shown])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.0), dpi=110, sharex=True,
                                         gridspec_kw={"height_ratios": [1.3, 1]})
    colours = plt.get_cmap("tab20")
    names = list(dict.fromkeys(states))
    for start, stop, name in state_spans(times, states):
        top.axvspan(start, stop, color=colours(names.index(name) % 20), alpha=0.25, lw=0)
    top.step(times, code, where="post", lw=0.7, color="k")
    top.set_ylim(-9, 9)
    top.set_ylabel("TDC code")
    handles = [Patch(color=colours(index % 20), alpha=0.4, label=name)
               for index, name in enumerate(names)]
    top.legend(handles=handles, fontsize=6, ncol=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.suptitle(title, fontsize=9)

    bottom.step(times, band, where="post", lw=1, color="C0")
    bottom.set_ylabel("band", color="C0")
    right = bottom.twinx()
    right.step(times, fine, where="post", lw=0.7, color="C1")
    right.set_ylabel("fine", color="C1")
    for axes in (top, bottom):
        axes.axvline((locked - released) * 1e6, color="C3", lw=1)
        axes.grid(alpha=0.3)
    bottom.set_xlabel("time from reset release (us); red line: LOCK")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log")
    parser.add_argument("output")
    parser.add_argument("--title", default="cold start, model, tt parameter set, N = 24")
    args = parser.parse_args()
    draw(args.log, args.output, args.title)


if __name__ == "__main__":
    main()
