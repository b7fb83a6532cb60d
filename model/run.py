#!/usr/bin/env python3
"""Model runs: build, and the figures of the model bench.

    python3 model/run.py figures tests/cases/model_tt.json build/model/tt
"""

import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import phase  # noqa: E402
from model import measure, params as model_params  # noqa: E402
from model.measure import ModelRunError  # noqa: E402

T_REF = 20e-9
F_REF = 1 / T_REF
NDIVS = (16, 20, 24)
RAMP_NDIVS = (16, 24)

# temperature of each signoff corner, for the runs that are not ramps
CORNER_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

# design loop gain a = Kp Kf T / (f0 D)
DESIGN_GAIN = 0.085

# limits that pick the worst bandwidth of the three N
BW_LIMITS = (0.6e6, 1.6e6)

JITTER_BAND = (10e3, 25e6)

# phase modulation: prime bins of a 2048-cycle record (24.4 kHz a bin),
# 0.12 to 4 MHz, Schroeder phases, each tone 0.6 of a TDC step
PM_RECORD = 2048
PM_RECORDS = 16
PM_BINS = (5, 7, 11, 13, 17, 19, 23, 29, 31, 37, 41, 47, 53, 59, 67, 73, 83, 97, 113, 131, 163)
PM_STEPS = 0.6

# cycle counts of the parts of a run
LOCK_LIMIT = 5000
SETTLE = 200
JITTER_CYCLES = 32768
RAMP_US = 1000.0

VERILATOR_OPTIONS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "-j", "2"]

MODEL_SOURCES = ["model_pkg.sv", "refbuf_model.sv", "dco_model.sv", "caldiv_model.sv", "divider_model.sv",
                 "tdc_model.sv", "model_checks.sv", "pll_model_tb.sv"]

WORKERS = 3


def sources():
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "pll_cosim.sv")
    return [ROOT / "model" / name for name in MODEL_SOURCES] + rtl


def build(folder):
    """Verilate the model and the logic, or reuse the build of the same sources; returns the binary.

    Builds live in build/model_builds under a digest of the command and every
    source file, and a lock lets one process build while the others wait for
    it. The corners of a bench and the logic bench then share one build,
    which costs two CPU minutes. The run folder gets a note of the binary used.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    digest = hashlib.sha256(" ".join(VERILATOR_OPTIONS).encode())
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    shared = ROOT / "build" / "model_builds"
    shared.mkdir(parents=True, exist_ok=True)
    target = shared / digest.hexdigest()[:16]
    binary = target / "pll_model"
    done = target / "done"
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            shutil.rmtree(target, ignore_errors=True)
            target.mkdir(parents=True)
            command = ["verilator", *VERILATOR_OPTIONS, "--top-module", "pll_model_tb", "-Mdir", str(target / "obj_dir"),
                       "-o", str(binary), *map(str, files)]
            log = target / "build.log"
            with open(log, "w") as stream:
                finished = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=target)
            if finished.returncode or not binary.exists():
                tail = log.read_text(errors="replace").splitlines()[-15:]
                (folder / "model_build.log").write_text("\n".join(tail) + "\n")
                raise ModelRunError("the model did not build:\n" + "\n".join(tail))
            shutil.rmtree(target / "obj_dir")
            done.write_text("\n".join(str(path) for path in files) + "\n")
    (folder / "model_build.txt").write_text(f"{binary}\n")
    return binary


def write_params(params, folder, noise=True):
    values = model_params.check(params, noise=noise)
    return model_params.write(values, pathlib.Path(folder) / "params.txt")


def write_tones(folder, step_s):
    """Tone file for the phase modulation: bin, amplitude (ns) and Schroeder phase."""
    count = len(PM_BINS)
    lines = []
    for index, bin_ in enumerate(PM_BINS):
        schroeder = -math.pi * index * (index + 1) / count
        lines.append(f"{bin_} {PM_STEPS * step_s * 1e9:.6g} {schroeder:.9f}")
    path = pathlib.Path(folder) / "tones.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(binary, folder, name, arguments, max_us):
    """One model run; an assertion, a time-out or a run that stops early raises ModelRunError."""
    folder = pathlib.Path(folder).resolve()
    log = folder / f"{name}.log"
    output = folder / f"{name}.out"
    command = [str(binary), f"+log={log}", f"+max_us={max_us}", *(f"+{key}={value}" for key, value in arguments)]
    with open(output, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    try:
        result = measure.Log(log)
    except ModelRunError as error:
        raise ModelRunError(f"run {name}: {error}") from None
    if done.returncode:
        text = output.read_text(errors="replace").strip().splitlines()
        raise ModelRunError(f"run {name} exited with {done.returncode}: {' | '.join(text[-3:])}")
    return result


def corner_temp(params):
    corner = params.get("corner")
    if corner not in CORNER_TEMPS:
        raise ValueError(f"no run temperature for corner {corner!r}")
    return CORNER_TEMPS[corner]


def tdc_step(params, temp):
    low, high = params["temps"]
    steps = params["tdc"]["step_s"]
    return steps[0] + (steps[1] - steps[0]) * (temp - low) / (high - low)


# ---- the runs of figures() -------------------------------------------------------------------------------------

def lock_run(binary, folder, params_file, tones_file, ndiv, temp, seed):
    """Cold start, then the jitter record and the phase modulation, at one N."""
    arguments = [("params", params_file), ("mode", "auto"), ("ndiv", ndiv), ("temp", temp), ("seed", seed),
                 ("noise", 1), ("lock_limit", LOCK_LIMIT), ("settle", SETTLE), ("jitter", JITTER_CYCLES),
                 ("pm", PM_RECORD * PM_RECORDS), ("pm_record", PM_RECORD), ("tones", tones_file)]
    span_us = (LOCK_LIMIT + SETTLE + JITTER_CYCLES + PM_RECORD * PM_RECORDS + 100) * T_REF * 1e6
    return run_model(binary, folder, f"lock_n{ndiv}", arguments, span_us)


def ramp_run(binary, folder, params_file, ndiv, legs, seed):
    arguments = [("params", params_file), ("mode", "auto"), ("ndiv", ndiv), ("temp", legs[0]), ("seed", seed),
                 ("noise", 1), ("lock_limit", LOCK_LIMIT), ("settle", SETTLE),
                 ("ramp", ",".join(f"{temp:g}" for temp in legs)), ("ramp_us", RAMP_US)]
    span_us = (LOCK_LIMIT + SETTLE + 100) * T_REF * 1e6 + RAMP_US * (len(legs) - 1)
    name = f"ramp_n{ndiv}_from{legs[0]:+.0f}".replace("+", "p").replace("-", "m")
    return run_model(binary, folder, name, arguments, span_us)


def cycle_times(log):
    return log.cycles["stop_ns"] * 1e-9


def cold_start_figures(log):
    """Lock time from the reset's release, and GAIN_CAL's gain against the true one."""
    if "no_lock" in log.marks:
        _, when, extra = log.marks["no_lock"][0]
        raise ModelRunError(f"{log.path}: no lock after the start ({' '.join(extra)})")
    _, released = log.mark("reset")
    lock_s = measure.lock_time(released, cycle_times(log), log.cycles["lock"])
    gain = log.gains.get("lock")
    if gain is None:
        raise ModelRunError(f"{log.path}: no gain line at lock")
    true_gain = gain["kp"] * gain["kf_hz"] * T_REF / (gain["f0_hz"] * gain["tdc_step_s"])
    step_cal = log.cycles["state"] == "STEP_CAL"
    saturated = np.abs(log.cycles["code"]) >= 8
    return {"lock_time_us": lock_s * 1e6, "gaincal_ratio": true_gain / DESIGN_GAIN, "kp_lsb": gain["kp"],
            "kf_mhz": gain["kf_hz"] * 1e-6, "step_cal_cycles": int(step_cal.sum()),
            "step_cal_saturated_run": measure.longest_run(saturated[step_cal])}


def divider_phase(log, rows, modulation):
    """Divider edge (s) against the unmodulated reference grid; the grid must come out uniform."""
    pad = log.cycles["pad_ns"][rows] * 1e-9
    stop = log.cycles["stop_ns"][rows] * 1e-9
    error = log.cycles["error_ps"][rows] * 1e-12
    if not np.all(np.isfinite(error)):
        raise ModelRunError(f"{log.path}: a cycle has no divider edge within half a period")
    if np.any(np.diff(log.cycles["cycle"][rows]) != 1):
        raise ModelRunError(f"{log.path}: cycles missing from the record")
    grid = pad - modulation
    if np.max(np.abs(np.diff(grid) - T_REF)) > 1e-13:
        raise ModelRunError(f"{log.path}: the reference edges do not follow the modulation")
    return stop + error - grid


def read_tones(path):
    table = np.loadtxt(path, ndmin=2)
    return table[:, 0], table[:, 1] * 1e-9, table[:, 2]


def modulation(tones_file, cycles):
    bins, amplitudes, phases = read_tones(tones_file)
    index = np.arange(cycles)[:, None]
    return np.sum(amplitudes * np.cos(2 * np.pi * bins * index / PM_RECORD + phases), axis=1)


def jitter_figure(log):
    rows = log.window("jitter", "jitter_end")
    if rows.size != JITTER_CYCLES:
        raise ModelRunError(f"{log.path}: {rows.size} jitter cycles, not {JITTER_CYCLES}")
    output = divider_phase(log, rows, np.zeros(rows.size))
    return measure.integrated_jitter(output, T_REF, *JITTER_BAND)


def response_figures(log, tones_file):
    rows = log.window("pm", "pm_end")
    if rows.size != PM_RECORD * PM_RECORDS:
        raise ModelRunError(f"{log.path}: {rows.size} modulated cycles, not {PM_RECORD * PM_RECORDS}")
    applied = modulation(tones_file, rows.size)
    output = divider_phase(log, rows, applied)
    response = measure.tone_response(applied, output, PM_RECORD, PM_BINS)
    frequencies = np.array(PM_BINS) * F_REF / PM_RECORD
    gains_db = 20 * np.log10(np.abs(response))
    bw, peaking = measure.bandwidth(frequencies, gains_db)
    return {"bw_mhz": bw * 1e-6, "peaking_db": peaking, "response_db": gains_db.tolist(),
            "response_mhz": (frequencies * 1e-6).tolist()}


def ramp_figures(log):
    rows = log.window("ramp", "ramp_end")
    times = cycle_times(log)
    _, ramp_start = log.mark("ramp")
    _, ramp_stop = log.mark("ramp_end")
    largest = measure.largest_phase_error(log.cycles["error_ps"][rows] * 1e-12, ramp_start, ramp_stop, times[rows])
    events = measure.lol_events(log.cycles["lock"][rows], log.cycles["lol"][rows])
    bands = log.cycles["band"][rows]
    saturated = np.abs(log.cycles["code"][rows]) >= 8
    return {"ramp_phase_ps": largest * 1e12, "ramp_lol_events": events,
            "band_moves": int(np.count_nonzero(np.diff(bands))), "saturated_codes": int(saturated.sum()),
            "saturated_run": measure.longest_run(saturated)}


def figures(params, folder, seed=1):
    """Every model figure at one parameter set; any failed run raises ModelRunError."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = corner_temp(params)
    params_file = write_params(params, folder)
    tones_file = write_tones(folder, tdc_step(params, temp))
    binary = build(folder)
    low, high = params["temps"]

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for ndiv in NDIVS:
            jobs[("lock", ndiv)] = pool.submit(lock_run, binary, folder, params_file, tones_file, ndiv, temp, seed)
        for ndiv in RAMP_NDIVS:
            for legs in ((low, high, low), (high, low, high)):
                jobs[("ramp", ndiv, legs[0])] = pool.submit(ramp_run, binary, folder, params_file, ndiv, legs, seed)
        results = {key: job.result() for key, job in jobs.items()}

    details = {}
    for ndiv in NDIVS:
        log = results[("lock", ndiv)]
        try:
            entry = cold_start_figures(log)
            entry["jitter_ps"] = jitter_figure(log) * 1e12
            entry.update(response_figures(log, tones_file))
        except ValueError as error:
            raise ModelRunError(f"{log.path}: {error}") from None
        details[f"n{ndiv}"] = entry
    for ndiv in RAMP_NDIVS:
        for start in (low, high):
            log = results[("ramp", ndiv, start)]
            try:
                entry = ramp_figures(log)
                entry["lock_time_us"] = cold_start_figures(log)["lock_time_us"]
            except ValueError as error:
                raise ModelRunError(f"{log.path}: {error}") from None
            details[f"ramp_n{ndiv}_from{start:g}"] = entry

    per_n = [details[f"n{ndiv}"] for ndiv in NDIVS]
    ramps = [entry for key, entry in details.items() if key.startswith("ramp")]
    return {
        "ramp_phase_ps": max(entry["ramp_phase_ps"] for entry in ramps),
        "ramp_lol_events": sum(entry["ramp_lol_events"] for entry in ramps),
        "bw_mhz": measure.worst_bandwidth([entry["bw_mhz"] * 1e6 for entry in per_n], *BW_LIMITS) * 1e-6,
        "peaking_db": max(entry["peaking_db"] for entry in per_n),
        "lock_time_us": max(entry["lock_time_us"] for entry in per_n),
        "jitter_ps": max(entry["jitter_ps"] for entry in per_n),
        "gaincal_ratio": measure.worst_ratio([entry["gaincal_ratio"] for entry in per_n]),
        "details": details,
    }


# ---- command line ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=["figures"])
    parser.add_argument("source", help="model parameters, JSON")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    data = json.loads(pathlib.Path(args.source).read_text())
    try:
        found = figures(data, args.folder, args.seed)
        for name, value in found.items():
            if name != "details":
                print(f"{name} = {value:.4g}")
        for key, entry in found["details"].items():
            print(f"# {key}: " + ", ".join(f"{name} {value:.4g}" for name, value in entry.items()
                                            if isinstance(value, (int, float))))
    except (ModelRunError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
