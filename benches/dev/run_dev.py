#!/usr/bin/env python3
"""Development loop runs: the real logic with stand-ins, one swap at a time."""

import argparse
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas import edges, lock  # noqa: E402

T_REF = 20e-9


def reference(path, first, stop, step_at, step, vdd):
    points = ["0 0"]
    start = first
    while start < stop:
        edge = start + (step if start >= step_at else 0)
        points += [f"{edge:.6e} 0", f"{edge + 1e-10:.6e} {vdd}", f"{edge + T_REF / 2:.6e} {vdd}",
                   f"{edge + T_REF / 2 + 1e-10:.6e} 0"]
        start += T_REF
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    path.write_text("vref ref_clk 0 pwl(\n" + "".join(f"+ {line}\n" for line in lines) + "+ )\n")


def run(folder, deck, includes, stop, vdd):
    body = deck.split("\n", 1)[1].replace("{tstop}", f"{stop:.4g}")
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    top = ["* development loop", *(f'.include "{path}"' for path in includes), f".param vdd={vdd}", body, ".end"]
    (folder / "run.sp").write_text("\n".join(top) + "\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return np.loadtxt(folder / "tdc_phase.txt", ndmin=2) * 1e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--deck", default="loop_standin.sp")
    parser.add_argument("--first", type=float, default=39.58e-9)
    parser.add_argument("--band", type=int, default=20)
    parser.add_argument("--fine", type=float, default=77.5)
    parser.add_argument("--include", action="append", default=[], help="model header and cell netlists")
    parser.add_argument("--stop", type=float, default=3e-6)
    parser.add_argument("-P", action="append", default=[], help="more dev_top parameters, NAME=VALUE")
    args = parser.parse_args()
    folder = args.folder
    folder.mkdir(parents=True, exist_ok=True)
    params = [f"-Pdev_top.BAND_RESET={args.band}", f"-Pdev_top.FINE_RESET={int(round(args.fine * 256))}",
              *(f"-Pdev_top.{one}" for one in args.P)]
    sources = [*sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "benches/dev").glob("standin_*.v")),
               ROOT / "benches/dev/dev_top.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "dev_top"), "-s", "dev_top", *params, *map(str, sources)],
                   check=True)
    deck = (ROOT / "benches/dev" / args.deck).read_text()
    includes = [*args.include, *(sorted((ROOT / "spice").glob("*.spice")) if args.include else [])]

    # a short run finds the divider's phase, so that the long run starts in lock
    reference(folder / "reference.spice", args.first, 100e-9, 1, 0, 1.8)
    log = run(folder, deck, includes, 100e-9, 1.8)
    first = args.first + log[0, 1]
    reference(folder / "reference.spice", first, args.stop, 0.2e-6, 200e-12, 1.8)
    started = time.monotonic()
    log = run(folder, deck, includes, args.stop, 1.8)
    print(f"run minutes {(time.monotonic() - started) / 60:.1f}")
    t, (ref, div, lock_v, lol_v, *bits) = edges.read_wrdata(folder / "loop.txt")
    codes = lock.codes_from_bits(t, bits[:5], edges.crossings(t, ref, 0.9, "fall")[:-1], 1.8)
    for (when, error), code in zip(log, codes):
        print(f"t_us {when * 1e6:.3f}  phase_error_ps {error * 1e12:+8.1f}  code {code:+d}")
    print("locked:", lock.locked(t, lock_v, lol_v, codes, 1.8))


if __name__ == "__main__":
    main()
