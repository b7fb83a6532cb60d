"""Record of the halved-step reruns: a bench's figures and row verdicts at its own time step and at half of it."""

import argparse
import re
import sys
from pathlib import Path

from meas import divider, prescaler

MEASURES = {"div": divider.figures, "pre": prescaler.figures}

# figures that the record compares; the rest stay in the run folders
SHOWN = ("load_selected", "miscounts", "rlo_miscounts", "fin_min_ghz", "fin_max_ghz", "band_move_pct",
         "rhi_fmin_ghz", "rlo_fmin_ghz", "rlo_fmin_n23_ghz")


def run_folder(root):
    """The one run folder under a signoff sim output's spec/BENCH/."""
    runs = [path for path in Path(root).glob("spec/*/*") if path.is_dir()]
    if len(runs) != 1:
        raise ValueError(f"{root}: {len(runs)} run folders, not one")
    return runs[0]


def verdicts(log):
    """{row: verdict} from the lines 'row NAME, VERDICT: ...' that signoff sim prints."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ValueError(f"{log}: {error}") from None
    found = dict(re.findall(r"(?m)^row (\w+), ([^:]+):", text))
    if not found:
        raise ValueError(f"{log}: no row verdict printed")
    return found


def compare(bench, point, own, halved):
    """Markdown lines for one point and whether the verdicts agree; own and halved are (output folder, log)."""
    measure = MEASURES[bench]
    figures = [measure(run_folder(folder)) for folder, _ in (own, halved)]
    rows = [verdicts(log) for _, log in (own, halved)]
    same = rows[0] == rows[1] and figures[0].get("load_selected") == figures[1].get("load_selected")
    corner, _, temp = point.partition(",")
    lines = [f"### {bench}, {corner}, {temp} C" if temp else f"### {bench}, {point}", "",
             "| figure | own step | halved step |", "|---|---|---|"]
    for name in SHOWN:
        if name in figures[0] or name in figures[1]:
            values = [f"{found[name]:.4g}" if name in found else "-" for found in figures]
            lines.append(f"| {name} | {values[0]} | {values[1]} |")
    for row in sorted(set(rows[0]) | set(rows[1])):
        lines.append(f"| row {row} | {rows[0].get(row, '-')} | {rows[1].get(row, '-')} |")
    lines += ["", f"Same verdict: {'yes' if same else 'no'}.", ""]
    return lines, same


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit the runs were made on")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("runs", nargs="+", metavar="BENCH:POINT:OWN:HALVED",
                        help="bench, corner and temperature, and the two signoff sim output folders (each with its log beside it as FOLDER.log)")
    args = parser.parse_args(argv[1:])
    lines = ["# Halved-step reruns", "",
             f"Written by `make divider-halfstep` (`meas/halfstep.py`) from the runs of commit {args.commit}; regenerate, do not edit.",
             "Each bench ran once at its own time step and once with every step halved (stepscale = 0.5), extracted prescaler.", ""]
    agree = True
    try:
        for run in args.runs:
            bench, point, own, halved = run.split(":", 3)
            if bench not in MEASURES:
                raise ValueError(f"unknown bench {bench}")
            section, same = compare(bench, point, (own, own + ".log"), (halved, halved + ".log"))
            lines += section
            agree &= same
    except ValueError as error:
        print(f"halfstep: {error}", file=sys.stderr)
        lines += [f"Failed: {error}", ""]
        agree = False
    Path(args.out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
