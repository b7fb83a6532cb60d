#!/usr/bin/env python3
"""The TDC's thresholds over the fixed-seed mismatch samples at tt, and the model's jitter on each (make tdc-mismatch).

Writes benches/tdc_mismatch.json: every sample's thresholds and jitter, the
sample worst for the jitter, and the commit the sweep ran on. The model bench
runs that sample at tt beside the nominal TDC.
"""

import argparse
import concurrent.futures
import datetime
import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockfit, noise  # noqa: E402
from benches.spicerun import Corner  # noqa: E402
from model import params as model_params, run as model_run  # noqa: E402

SAMPLES = tuple(range(1, 11))


def commit():
    """The commit the sweep ran on, and whether the tree differed from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError("not a git checkout: the record needs the commit it ran on")
    return head.stdout.strip(), bool(status.stdout.strip())


def sample_figures(sample):
    thresholds = np.array(sample["thresholds_s"])
    widths = -np.diff(thresholds) / sample["step_s"]
    return {"centre_lsb": float(widths[7]), "dnl_max_lsb": float(np.max(np.abs(widths - 1)))}


def jitter_of(binary, folder, params, sample):
    """The model's jitter at tt on one TDC sample: the worst over the bench's N and seeds, and every run."""
    folder.mkdir(parents=True, exist_ok=True)
    temp = model_run.corner_temp(params)
    params_file = model_run.write_params(model_params.with_tdc(params, sample, temp), folder)
    runs = []
    for ndiv in model_run.NDIVS:
        for seed in model_run.JITTER_SEEDS:
            log = model_run.jitter_run(binary, folder, params_file, ndiv, temp, seed)
            runs.append({"ndiv": ndiv, "seed": seed, "jitter_ps": model_run.jitter_figure(log) * 1e12})
    return max(run["jitter_ps"] for run in runs), runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=str(blockfit.MISMATCH_RECORD))
    args = parser.parse_args()
    corner = Corner()
    if corner.name != "tt":
        print("tdc_mismatch: the mismatch samples run at tt", file=sys.stderr)
        return 1
    try:
        revision, dirty = commit()
        params = blockfit.measure(corner, mismatch=False)
        params["noise"] = noise.noise_params(corner, params)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {seed: pool.submit(blockfit.threshold_search, corner, blockfit.MISMATCH_TEMP, f"tdc_mm{seed}",
                                      blockfit.mismatch_header(corner, seed), False) for seed in SAMPLES}
            samples = {seed: job.result() for seed, job in jobs.items()}
        binary = model_run.build(corner.folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {seed: pool.submit(jitter_of, binary, corner.folder / f"jitter_mm{seed}", params, sample)
                    for seed, sample in samples.items()}
            jitters = {seed: job.result() for seed, job in jobs.items()}
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"tdc_mismatch: {error}", file=sys.stderr)
        return 1

    rows = []
    for seed, sample in samples.items():
        worst, runs = jitters[seed]
        rows.append({"seed": seed, "temp": blockfit.MISMATCH_TEMP, "step_s": sample["step_s"],
                     "offset_lsb": sample["offset_lsb"], **sample_figures(sample), "jitter_ps": worst,
                     "thresholds_s": sample["thresholds_s"], "jitter_runs": runs})
        print(f"sample {seed:2d}: D {sample['step_s'] * 1e12:.2f} ps, offset {sample['offset_lsb']:+.3f}, "
              f"code 0 {rows[-1]['centre_lsb']:.3f} D, largest DNL {rows[-1]['dnl_max_lsb']:.3f}, jitter {worst:.2f} ps")
    worst = max(rows, key=lambda row: row["jitter_ps"])
    record = {"generated_by": "make tdc-mismatch (benches/tdc_mismatch.py)", "commit": revision,
              "tree_differed_from_commit": dirty, "date": datetime.date.today().isoformat(), "corner": "tt",
              "temp": blockfit.MISMATCH_TEMP, "figure": "the model's jitter, worst over N = 16, 20, 24 and seeds 1..3",
              "worst": {name: worst[name] for name in ("seed", "jitter_ps", "centre_lsb", "dnl_max_lsb", "step_s",
                                                       "offset_lsb", "thresholds_s")},
              "samples": rows}
    pathlib.Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    print(f"worst for the jitter: sample {worst['seed']}, {worst['jitter_ps']:.2f} ps; recorded in {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
