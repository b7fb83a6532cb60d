#!/usr/bin/env python3
"""Model runs: build, and the figures of the model bench.

    python3 model/run.py figures tests/cases/model_tt.json build/model/tt
"""

import argparse
import concurrent.futures
import fcntl
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure, params as model_params, response  # noqa: E402
from model.measure import ModelRunError  # noqa: E402

T_REF = 20e-9
F_REF = 1 / T_REF
NDIVS = (16, 20, 24)
RAMP_NDIVS = (16, 24)

# seeds of the model's noise: ten for the ramps, three for the jitter, and
# four realisations of the phase modulation, each with its own tone phases
RAMP_SEEDS = tuple(range(1, 11))
JITTER_SEEDS = (1, 2, 3)
RESPONSE_SEEDS = (1, 2, 3, 4)

# temperature of each signoff corner, for the runs that are not ramps
CORNER_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

# design loop gain a = Kp Kf T / (f0 D)
DESIGN_GAIN = 0.085

# limits that pick the worst bandwidth
BW_LIMITS = (0.6e6, 1.6e6)

JITTER_BAND = (10e3, 25e6)

# cycle counts of the parts of a run
LOCK_LIMIT = 5000
SETTLE = 200
JITTER_CYCLES = 32768
RAMP_US = 1000.0

BINARY = ROOT / "build" / "model" / "pll_model"

# model runs at once, one thread each
WORKERS = 2


def build(folder):
    """The model's binary, made by `make build/model/pll_model` when a source is newer than it.

    make test builds it before the sign-off, so the corners of a bench that
    start together find it up to date; a lock keeps two callers from building
    at once all the same. A failed build raises. The run folder gets a note of
    the binary used.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    BINARY.parent.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(BINARY.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", str(BINARY.relative_to(ROOT))],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
    if done.returncode or not BINARY.exists():
        tail = done.stdout.strip().splitlines()[-15:]
        (folder / "model_build.log").write_text("\n".join(tail) + "\n")
        raise ModelRunError("the model did not build:\n" + "\n".join(tail))
    (folder / "model_build.txt").write_text(f"{BINARY}\n")
    return BINARY


def write_params(params, folder, noise=True, name="params.txt"):
    values = model_params.check(params, noise=noise)
    return model_params.write(values, pathlib.Path(folder) / name)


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


def temp_name(temp):
    return f"{temp:+.0f}".replace("+", "p").replace("-", "m")


# ---- the runs of figures() -------------------------------------------------------------------------------------

def start_arguments(params_file, ndiv, temp, seed):
    return [("params", params_file), ("mode", "auto"), ("ndiv", ndiv), ("temp", temp), ("seed", seed), ("noise", 1),
            ("lock_limit", LOCK_LIMIT), ("settle", SETTLE)]


def pm_arguments(tones_file):
    cycles = response.RECORD * response.RECORDS
    return [("pm", cycles), ("pm_record", response.RECORD), ("tones", tones_file)], cycles


def response_run(binary, folder, params_file, tones_file, ndiv, seed, temps):
    """Cold start at temps[0], a ramp to temps[1] when there is one, then the phase modulation."""
    arguments = start_arguments(params_file, ndiv, temps[0], seed)
    modulated, cycles = pm_arguments(tones_file)
    arguments += modulated
    span_us = (LOCK_LIMIT + SETTLE + cycles + 100) * T_REF * 1e6
    name = f"response_n{ndiv}_{temp_name(temps[0])}"
    if len(temps) > 1:
        arguments += [("ramp", ",".join(f"{temp:g}" for temp in temps)), ("ramp_us", RAMP_US), ("ramp_first", 1)]
        span_us += RAMP_US
        name += f"_to_{temp_name(temps[-1])}"
    return run_model(binary, folder, f"{name}_s{seed}", arguments, span_us)


def jitter_run(binary, folder, params_file, ndiv, temp, seed):
    arguments = start_arguments(params_file, ndiv, temp, seed) + [("jitter", JITTER_CYCLES)]
    span_us = (LOCK_LIMIT + SETTLE + JITTER_CYCLES + 100) * T_REF * 1e6
    return run_model(binary, folder, f"jitter_n{ndiv}_s{seed}", arguments, span_us)


def ramp_run(binary, folder, params_file, ndiv, legs, seed):
    arguments = start_arguments(params_file, ndiv, legs[0], seed)
    arguments += [("ramp", ",".join(f"{temp:g}" for temp in legs)), ("ramp_us", RAMP_US)]
    span_us = (LOCK_LIMIT + SETTLE + 100) * T_REF * 1e6 + RAMP_US * (len(legs) - 1)
    return run_model(binary, folder, f"ramp_n{ndiv}_from{temp_name(legs[0])}_s{seed}", arguments, span_us)


def cycle_times(log):
    return log.cycles["stop_ns"] * 1e-9


def gain_ratio(gain):
    return gain["kp"] * gain["kf_hz"] * T_REF / (gain["f0_hz"] * gain["tdc_step_s"]) / DESIGN_GAIN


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
    step_cal = log.cycles["state"] == "STEP_CAL"
    saturated = np.abs(log.cycles["code"]) >= 8
    return {"lock_time_us": lock_s * 1e6, "gaincal_ratio": gain_ratio(gain), "kp_lsb": gain["kp"],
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


def jitter_figure(log):
    rows = log.window("jitter", "jitter_end")
    if rows.size != JITTER_CYCLES:
        raise ModelRunError(f"{log.path}: {rows.size} jitter cycles, not {JITTER_CYCLES}")
    output = divider_phase(log, rows, np.zeros(rows.size))
    return measure.integrated_jitter(output, T_REF, *JITTER_BAND)


def response_entry(log, tones_file):
    """The complex response of one realisation, with the window's saturated codes and cycles out of lock.

    The measurement fails on any saturated code or LOCK low in its window,
    which it reports in "failed"; the response is then left out.
    """
    rows = log.window("pm", "pm_end")
    cycles = response.RECORD * response.RECORDS
    if rows.size != cycles:
        raise ModelRunError(f"{log.path}: {rows.size} modulated cycles, not {cycles}")
    saturated, unlocked, largest = response.window_check(log, rows)
    entry = {"saturated_codes": saturated, "lock_low_cycles": unlocked, "largest_code": largest,
             "gain_ratio": gain_ratio(log.gains["pm"]) if "pm" in log.gains else float("nan"),
             "temp_c": float(log.cycles["temp"][rows][-1])}
    if saturated or unlocked:
        entry["failed"] = f"{saturated} saturated codes and {unlocked} cycles with LOCK low in the response window"
        return entry
    applied = response.modulation(tones_file, rows.size)
    output = divider_phase(log, rows, applied)
    entry["response"] = measure.tone_response(applied, output, response.RECORD, response.BINS)
    return entry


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


def scatter(entries, figure):
    """Least, median and worst (largest) of one figure over runs, each run a dict with its own labels."""
    if not entries:
        raise ValueError("no runs to compare")
    ordered = sorted(entries, key=lambda entry: entry[figure])
    return {"least": ordered[0][figure], "median": float(np.median([entry[figure] for entry in ordered])),
            "worst": ordered[-1]}


def response_conditions(params):
    """(name, temperatures) of each place where the response is measured: after the cold start at the
    corner's temperature, and after a ramp from each temperature end to the other."""
    temp = corner_temp(params)
    low, high = params["temps"]
    return [("cold_start", (temp,)), (f"ramp_to_{high:g}", (low, high)), (f"ramp_to_{low:g}", (high, low))]


def figures(params, folder, jitter_params=None):
    """Every model figure at one parameter set; any failed run raises ModelRunError.

    jitter_params, when given, serve the jitter runs in place of params (the
    TDC of a mismatch sample at tt). A response measurement that fails leaves
    its condition without a response and names it in "failures".
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = corner_temp(params)
    params_file = write_params(params, folder)
    jitter_file = write_params(jitter_params, folder, name="jitter_params.txt") if jitter_params else params_file
    binary = build(folder)
    low, high = params["temps"]
    conditions = response_conditions(params)

    # one tone set a realisation, sized in TDC steps at the temperature where it runs
    tones = {}
    for seed in RESPONSE_SEEDS:
        amplitudes, phases = response.tone_set(seed)
        for _, temps in conditions:
            path = folder / f"tones_{temp_name(temps[-1])}_s{seed}.txt"
            if path not in tones.values():
                response.write_tones(path, amplitudes, phases, tdc_step(params, temps[-1]))
            tones[(temps[-1], seed)] = path

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for ndiv in RAMP_NDIVS:
            for legs in ((low, high, low), (high, low, high)):
                for seed in RAMP_SEEDS:
                    jobs[("ramp", ndiv, legs[0], seed)] = pool.submit(ramp_run, binary, folder, params_file, ndiv, legs,
                                                                      seed)
        for ndiv in NDIVS:
            for name, temps in conditions:
                for seed in RESPONSE_SEEDS:
                    jobs[("response", ndiv, name, seed)] = pool.submit(
                        response_run, binary, folder, params_file, tones[(temps[-1], seed)], ndiv, seed, temps)
            for seed in JITTER_SEEDS:
                jobs[("jitter", ndiv, seed)] = pool.submit(jitter_run, binary, folder, jitter_file, ndiv, temp, seed)
        results = {key: job.result() for key, job in jobs.items()}

    starts, ramps, jitters, responses, failures = [], [], [], {}, []
    for key, log in results.items():
        try:
            start = cold_start_figures(log)
            start.update(kind=key[0], ndiv=key[1], seed=key[-1], temp_c=float(log.run[log.run.index("temp") + 1]))
            starts.append(start)
            if key[0] == "ramp":
                entry = ramp_figures(log)
                entry.update(ndiv=key[1], start_c=key[2], seed=key[3])
                ramps.append(entry)
            elif key[0] == "jitter":
                jitters.append({"jitter_ps": jitter_figure(log) * 1e12, "ndiv": key[1], "seed": key[2]})
            else:
                entry = response_entry(log, tones[(dict(conditions)[key[2]][-1], key[3])])
                entry.update(ndiv=key[1], condition=key[2], seed=key[3])
                responses.setdefault((key[1], key[2]), []).append(entry)
        except ValueError as error:
            raise ModelRunError(f"{log.path}: {error}") from None

    bandwidths = {}
    for (ndiv, name), entries in sorted(responses.items()):
        bad = [entry for entry in entries if "failed" in entry]
        for entry in bad:
            failures.append(f"response at N = {ndiv}, {name}, seed {entry['seed']}: {entry['failed']}")
        if bad:
            continue
        bandwidth, peaking, gains_db = response.figures([entry["response"] for entry in entries])
        bandwidths[(ndiv, name)] = {"bw_mhz": bandwidth * 1e-6, "peaking_db": peaking, "response_db": gains_db.tolist(),
                                    "gain_ratio": float(np.mean([entry["gain_ratio"] for entry in entries]))}

    found = {
        "ramp_phase_ps": max(entry["ramp_phase_ps"] for entry in ramps),
        "ramp_lol_events": sum(entry["ramp_lol_events"] for entry in ramps),
        "lock_time_us": max(entry["lock_time_us"] for entry in starts),
        "jitter_ps": max(entry["jitter_ps"] for entry in jitters),
        "gaincal_ratio": measure.worst_ratio([entry["gaincal_ratio"] for entry in starts]),
        "ramps": ramps, "jitters": jitters, "starts": starts, "responses": responses, "bandwidths": bandwidths,
        "failures": failures,
    }
    if not failures:
        found["bw_mhz"] = measure.worst_bandwidth([entry["bw_mhz"] * 1e6 for entry in bandwidths.values()],
                                                  *BW_LIMITS) * 1e-6
        found["peaking_db"] = max(entry["peaking_db"] for entry in bandwidths.values())
    return found


# ---- command line ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=["figures"])
    parser.add_argument("source", help="model parameters, JSON")
    parser.add_argument("folder")
    args = parser.parse_args()
    data = json.loads(pathlib.Path(args.source).read_text())
    try:
        found = figures(data, args.folder)
        for name in ("ramp_phase_ps", "ramp_lol_events", "bw_mhz", "peaking_db", "lock_time_us", "jitter_ps",
                     "gaincal_ratio"):
            if name in found:
                print(f"{name} = {found[name]:.4g}")
        for message in found["failures"]:
            print(f"# failed: {message}")
    except (ModelRunError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
