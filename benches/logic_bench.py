#!/usr/bin/env python3
"""Logic bench: the logic closed around the model at the model corners in tests/cases, and the Icarus reset test."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, params as model_params, run  # noqa: E402
from model.measure import ModelRunError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_REF = run.T_REF

COLD_START_LIMIT_US = 40.0
GAIN_TOLERANCE = 0.15
RAMP_LIMIT_PS = 150.0
SATURATED_RUN = 2
START_LIMIT = 5000
RELOCK_LIMIT = 5000

# the ramps: every seed, N and direction, each a round trip of two 1 ms legs
RAMP_SEEDS = tuple(range(1, 11))
RAMP_NDIVS = (16, 24)
RAMP_WORKERS = 2

# cycles of lock held after a start on R_lo
HOLD_CYCLES = 2500


class Bench:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = run.build(self.folder)
        self.params_files = {}

    def params(self, name):
        if name not in self.params_files:
            data = json.loads((CASES / f"model_{name}.json").read_text())
            folder = self.folder / name
            folder.mkdir(exist_ok=True)
            self.params_files[name] = (data, run.write_params(data, folder))
        return self.params_files[name]

    def start(self, case, name, ndiv, temp, extra=(), limit=START_LIMIT, span_us=None):
        """Automatic start from reset at one parameter set; returns the log."""
        data, params_file = self.params(name)
        arguments = [("params", params_file), ("mode", "auto"), ("ndiv", ndiv), ("temp", temp), ("seed", 1),
                     ("noise", 1), ("lock_limit", limit), *extra]
        if span_us is None:
            span_us = (limit + 200) * T_REF * 1e6
        return run.run_model(self.binary, self.folder, case, arguments, span_us)


def lock_us(log):
    _, released = log.mark("reset")
    return measure.lock_time(released, log.cycles["stop_ns"] * 1e-9, log.cycles["lock"]) * 1e6


def error_at_end(log):
    return int(log.cycles["error"][-1])


def gain_ratio(log, when="lock"):
    gain = log.gains[when]
    return gain["kp"] * gain["kf_hz"] * T_REF / (gain["f0_hz"] * gain["tdc_step_s"]) / run.DESIGN_GAIN


def fine_step_near(data, target, temp):
    """Mean fine step of the band whose mid-fine frequency is nearest the target."""
    band = min(range(32), key=lambda b: abs(model_params.band_frequency(data, b, 64, temp) - target))
    return (model_params.band_frequency(data, band, 127, temp) - model_params.band_frequency(data, band, 0, temp)) / 127


# ---- cases: each returns a list of what went wrong ---------------------------------------------------------------

def cold_start(bench, case, name, ndiv, temp):
    log = bench.start(case, name, ndiv, temp, [("tail", 50)])
    problems = []
    if "no_lock" in log.marks:
        return [f"no lock, error {error_at_end(log)}"]
    took = lock_us(log)
    if took > COLD_START_LIMIT_US:
        problems.append(f"lock after {took:.1f} us, limit {COLD_START_LIMIT_US:g}")
    if error_at_end(log):
        problems.append(f"error {error_at_end(log)} in lock")
    ratio = gain_ratio(log)
    if abs(ratio - 1) > GAIN_TOLERANCE:
        problems.append(f"GAIN_CAL gain {ratio:.3f} of the design, outside +-{GAIN_TOLERANCE:.0%}")
    step_cal = log.cycles["state"] == "STEP_CAL"
    saturated_run = measure.longest_run(np.abs(log.cycles["code"][step_cal]) >= 8)
    if not np.any(step_cal):
        problems.append("no STEP_CAL")
    if saturated_run > SATURATED_RUN:
        problems.append(f"{saturated_run} saturated codes in a row in STEP_CAL, at most {SATURATED_RUN}")
    tail = log.window("tail", "end")
    if np.any(log.cycles["lock"][tail] != 1):
        problems.append("LOCK fell after it rose")
    return problems, f"lock {took:.2f} us, gain {ratio:.3f} of design, band {int(log.cycles['band'][-1])}, " \
                     f"load {int(log.cycles['load'][-1])}, STEP_CAL saturated at most {saturated_run} in a row"


def scatter(values):
    """Least, median and worst of {label: value}, with the labels of the least and the worst."""
    if not values:
        raise ValueError("no values to scatter")
    for label, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{label}: {value!r} is not a finite number")
    ordered = sorted(values.items(), key=lambda item: (item[1], str(item[0])))
    return {"least": ordered[0][1], "least_at": ordered[0][0], "median": float(np.median(list(values.values()))),
            "worst": ordered[-1][1], "worst_at": ordered[-1][0]}


def ramp_legs(data):
    """Round trips from the cold end and from the hot end."""
    low, high = data["temps"]
    return {"cold": (low, high, low), "hot": (high, low, high)}


def ramp_one(bench, name, seed, ndiv, start, legs):
    _, params_file = bench.params(name)
    folder = bench.folder / name / f"ramp_s{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    log = run.ramp_run(bench.binary, folder, params_file, ndiv, legs, seed)
    if "no_lock" in log.marks:
        raise ModelRunError(f"seed {seed}, N = {ndiv}, from {start}: no lock before the ramp, error {error_at_end(log)}")
    return run.ramp_figures(log)


def ramp_set(bench, name):
    """Every ramp of a parameter set; returns its figures by (seed, N, start)."""
    data, _ = bench.params(name)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=RAMP_WORKERS) as pool:
        for seed in RAMP_SEEDS:
            for ndiv in RAMP_NDIVS:
                for start, legs in ramp_legs(data).items():
                    jobs[(seed, ndiv, start)] = pool.submit(ramp_one, bench, name, seed, ndiv, start, legs)
        return {key: job.result() for key, job in jobs.items()}


def ramp_label(key):
    seed, ndiv, start = key
    return f"seed {seed}, N = {ndiv}, from {start}"


def ramp_summary(found):
    """Problems and the printed scatter of a set of ramps."""
    phase = scatter({ramp_label(key): entry["ramp_phase_ps"] for key, entry in found.items()})
    runs = scatter({ramp_label(key): entry["saturated_run"] for key, entry in found.items()})
    lol = {ramp_label(key): entry["ramp_lol_events"] for key, entry in found.items() if entry["ramp_lol_events"]}
    problems = [f"{label}: {count} LOL events" for label, count in lol.items()]
    problems += [f"{ramp_label(key)}: phase error {entry['ramp_phase_ps']:.1f} ps, limit {RAMP_LIMIT_PS:g}"
                 for key, entry in found.items() if entry["ramp_phase_ps"] > RAMP_LIMIT_PS]
    problems += [f"{ramp_label(key)}: {entry['saturated_run']} saturated codes in a row, at most {SATURATED_RUN}"
                 for key, entry in found.items() if entry["saturated_run"] > SATURATED_RUN]
    if not any(entry["band_moves"] for entry in found.values()):
        problems.append("the band never moved in any ramp")
    saturated = sum(entry["saturated_codes"] for entry in found.values())
    detail = (f"{len(found)} ramps, phase error least {phase['least']:.1f} ps ({phase['least_at']}), "
              f"median {phase['median']:.1f}, worst {phase['worst']:.1f} ({phase['worst_at']}); "
              f"{sum(lol.values())} LOL events; {saturated} saturated codes, longest run {runs['worst']} "
              f"({runs['worst_at']})")
    return problems, detail


def ramp(bench, case):
    return ramp_summary(ramp_set(bench, "ff"))


def load_on_r_lo(bench, case):
    log = bench.start(case, "rlo", 16, 125, [("tail", HOLD_CYCLES)])
    if "no_lock" in log.marks:
        return [f"no lock, error {error_at_end(log)}"]
    problems = []
    took = lock_us(log)
    if took > COLD_START_LIMIT_US:
        problems.append(f"lock after {took:.1f} us, limit {COLD_START_LIMIT_US:g}")
    after_select = log.cycles["state"] == "FINE_FLL"
    if not np.any(after_select) or np.any(log.cycles["load"][after_select] != 1):
        problems.append("load select did not pick R_lo")
    held = log.window("tail", "end")
    if held.size < HOLD_CYCLES:
        problems.append(f"{held.size} cycles held, not {HOLD_CYCLES}")
    if np.any(log.cycles["lock"][held] != 1) or np.any(log.cycles["lol"][held] != 0):
        problems.append("LOCK fell or LOL rose while held")
    if np.any(log.cycles["load"][held] != 1):
        problems.append("the load left R_lo")
    if error_at_end(log):
        problems.append(f"error {error_at_end(log)}")
    largest = np.nanmax(np.abs(log.cycles["error_ps"][held]))
    return problems, f"lock {took:.2f} us on R_lo at band {int(log.cycles['band'][-1])}, held {held.size} cycles, " \
                     f"largest phase error {largest:.1f} ps"


def refused_start(bench, case, name, ndiv, temp, code, extra=()):
    log = bench.start(case, name, ndiv, temp, [*extra, ("tail", 20)])
    problems = []
    if np.any(log.cycles["lock"] == 1):
        problems.append("LOCK rose")
    if error_at_end(log) != code:
        problems.append(f"error {error_at_end(log)}, expected {code}")
    stopped = log.marks.get("no_lock", [(0, 0.0, [])])[0][1]
    return problems, f"error {error_at_end(log)} at {stopped * 1e6:.1f} us"


def reaches(bench, case, name, ndiv, temp):
    log = bench.start(case, name, ndiv, temp, [("tail", 20)])
    if "no_lock" in log.marks:
        return [f"no lock, error {error_at_end(log)}"]
    problems = [] if error_at_end(log) == 0 else [f"error {error_at_end(log)} in lock"]
    return problems, f"lock {lock_us(log):.2f} us at band {int(log.cycles['band'][-1])}, " \
                     f"fine {int(log.cycles['fine'][-1])}"


def gaincal_stall(bench, case):
    data, _ = bench.params("tt")
    # a residual frequency error of 1.5 k, k being half a fine step
    offset = 0.75 * fine_step_near(data, 20 * 50e6, 27)
    return refused_start(bench, case, "tt", 20, 27, 8, [("gaincal_offset_hz", f"{offset:.6g}")])


def relock(bench, case):
    log = bench.start(case, "tt", 24, 27, [("settle", 100), ("kick_ns", 5.0), ("kick_wait", RELOCK_LIMIT)],
                      span_us=(START_LIMIT + RELOCK_LIMIT + 400) * T_REF * 1e6)
    if "no_lock" in log.marks:
        return [f"no lock before the kick, error {error_at_end(log)}"]
    problems = []
    lock_cycle, _ = log.mark("lock")
    kick_cycle, _ = log.mark("kick")
    cycles = log.cycles["cycle"]
    band_before = log.cycles["band"][cycles == kick_cycle - 1]
    if "relock" not in log.marks:
        return [f"no relock after the loss, error {error_at_end(log)}"]
    relock_cycle, relock_time = log.mark("relock")
    after = (cycles >= kick_cycle) & (cycles <= relock_cycle)
    if not np.any(log.cycles["lol"][after] == 1):
        problems.append("LOL never rose")
    moved = np.unique(log.cycles["band"][after])
    if moved.size != 1 or moved[0] != band_before[0]:
        problems.append(f"band moved from {int(band_before[0])} to {[int(b) for b in moved]} during relock")
    if error_at_end(log) == 5:
        problems.append("error 5")
    _, kicked = log.mark("kick")
    return problems, f"relock {(relock_time - kicked) * 1e6:.1f} us after the kick, band {int(band_before[0])} kept"


def reset_test(bench, case):
    """tests/rtl's tb_reset in Icarus: every output known from the first edge after reset."""
    tests = ROOT / "tests" / "rtl"
    target = bench.folder / "tb_reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    support = sorted(str(path) for path in tests.glob("*.sv") if not path.name.startswith("tb_"))
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tests), "-o", str(target), "-s", "tb_reset",
                            str(tests / "tb_reset.sv"), *support, *sources],
                           capture_output=True, text=True)
    if built.returncode:
        return [f"iverilog failed: {built.stderr.strip()[:300]}"]
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=bench.folder)
    output = done.stdout + done.stderr
    (bench.folder / "tb_reset.log").write_text(output)
    problems = []
    if done.returncode:
        problems.append(f"vvp exited with {done.returncode}")
    failing = [line for line in output.splitlines() if "FAIL" in line]
    if failing:
        problems.append(failing[0][:200])
    passed = [line for line in output.splitlines() if line.startswith("PASS tb_reset:")]
    if not passed:
        problems.append("no PASS summary")
    return problems, passed[0] if passed else ""


CASE_LIST = [
    ("cold_start_tt", "tt, N = 20, 27 C: LOCK within 40 us of reset, no error, GAIN_CAL within 15 % of the design gain, "
     "STEP_CAL saturates the TDC at most 2 cycles in a row",
     lambda bench, case: cold_start(bench, case, "tt", 20, 27)),
    ("cold_start_ss", "ss, N = 24, 125 C: LOCK within 40 us of reset, no error, GAIN_CAL within 15 % of the design gain, "
     "STEP_CAL saturates the TDC at most 2 cycles in a row",
     lambda bench, case: cold_start(bench, case, "ss", 24, 125)),
    ("cold_start_ff", "ff, N = 16, -40 C: LOCK within 40 us of reset, no error, GAIN_CAL within 15 % of the design gain, "
     "STEP_CAL saturates the TDC at most 2 cycles in a row",
     lambda bench, case: cold_start(bench, case, "ff", 16, -40)),
    ("first_probe_outside", "ss with the divider's lower edge at 0.635 GHz, N = 24, 125 C: band search's first probe "
     "(0.62 GHz) is counted on the static /8, the start locks, and the divider never leaves its window in the "
     "closed loop", lambda bench, case: cold_start(bench, case, "low_probe", 24, 125)),
    ("temperature_ramp", "ff, seeds 1 to 10, N = 16 and 24, round trips of 1 ms legs from -40 C and from 125 C in "
     "lock: no LOL event, phase error within 150 ps and at most 2 saturated codes in a row in every ramp", ramp),
    ("load_select_r_lo", "ss with R_hi's top edge at 1.1 GHz, under the top test band, N = 16, 125 C: load select "
     "refuses R_hi and picks R_lo, and the loop locks on R_lo and holds 50 us", load_on_r_lo),
    ("band_search_fails", "fastest band tops out at 1.15 GHz, N = 24: error 2 and no lock",
     lambda bench, case: refused_start(bench, case, "top_low", 24, 125, 2)),
    ("band_search_top_edge", "fastest band reaches 1.22 GHz only at fine 127, N = 24, 125 C: the target is just "
     "inside, so the start locks with no error 2",
     lambda bench, case: reaches(bench, case, "top_edge", 24, 125)),
    ("band_search_bottom_edge", "slowest band starts at 0.78 GHz at fine 0, N = 16, 125 C: 0.8 GHz needs fine "
     "near 12 of band 0, just inside, so the start locks with no error",
     lambda bench, case: reaches(bench, case, "bottom_edge", 16, 125)),
    ("band_search_below", "slowest band starts at 0.85 GHz, N = 16, 125 C: error 3 and no lock",
     lambda bench, case: refused_start(bench, case, "bottom_high", 16, 125, 3)),
    ("load_select_fails", "neither load counts right at 1.2 GHz, N = 24: error 4 and no lock",
     lambda bench, case: refused_start(bench, case, "no_load", 24, 27, 4)),
    ("gain_cal_stalls", "tt, N = 20, a residual frequency error of 1.5 k from GAIN_CAL's first cycle: a leg stalls, "
     "error 8 and no lock", gaincal_stall),
    ("lol_relock", "tt, N = 24, a 5 ns reference phase jump in lock: LOL rises, the loop relocks without "
     "moving the band, no error 5", relock),
    ("reset_icarus", "tests/rtl tb_reset in Icarus: no unknown output from the first edge after reset", reset_test),
]


def ramps_only(bench, names):
    """The ramp case on other parameter sets, outside the bench."""
    failures = 0
    for name in names:
        try:
            problems, detail = ramp_summary(ramp_set(bench, name))
        except (ModelRunError, ValueError, KeyError, OSError) as error:
            problems, detail = [f"{type(error).__name__}: {error}"], ""
        failures += bool(problems)
        print(f"ramps {name}: {'pass' if not problems else 'FAIL'}")
        if detail:
            print(f"#   {detail}")
        for problem in problems:
            print(f"#   {problem}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramps", help="run only the ramps, on these parameter sets (comma-separated, "
                                        "tests/cases/model_NAME.json)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "model" / "logic")
    started = time.process_time()
    try:
        bench = Bench(folder)
    except (ModelRunError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if args.ramps:
        status = ramps_only(bench, args.ramps.split(","))
        children = os.times().children_user + os.times().children_system
        print(f"cpu_minutes = {(time.process_time() - started + children) / 60:.2f}")
        return status

    failures = 0
    for name, what, check in CASE_LIST:
        try:
            result = check(bench, name)
        except (ModelRunError, ValueError, KeyError) as error:
            result = [f"{type(error).__name__}: {error}"]
        problems, detail = (result, "") if isinstance(result, list) else result
        verdict = "pass" if not problems else "FAIL"
        failures += bool(problems)
        print(f"case {name}: {verdict}: {what}")
        if detail:
            print(f"#   {detail}")
        for problem in problems:
            print(f"#   {problem}")

    children = os.times().children_user + os.times().children_system
    print(f"cases = {len(CASE_LIST)}")
    print(f"failures = {failures}")
    print(f"cpu_minutes = {(time.process_time() - started + children) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
