#!/usr/bin/env python3
"""The model's reference tone over the fine word's fraction, in lock with its noise off.

    python3 model/spur.py tests/cases/model_tt.json build/model/spur_tt
"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import spur as spur_meas  # noqa: E402
from model import params as model_params, run  # noqa: E402
from model.measure import ModelRunError  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
NDIVS = (16, 20, 23, 24)
FRACTIONS = 256

# the levels of each pair of the dither, as {d2, d1, d0} (rtl/pll_dither.sv)
PAIRS = ((0b000, 0b001), (0b001, 0b011), (0b100, 0b101), (0b101, 0b111))

# design loop gain a = Kp Kf T / (f0 D), Ki = Kp / 40
DESIGN_GAIN = 0.085
KI_RATIO = 40

# cycles of each run: lock, settling after it, and the record of output edges, which
# resolves the 1 MHz span of the tone measurement four times over
LOCK_LIMIT = 1500
SETTLE = 200
RECORD = 208
SPAN = 1e6

WORKERS = 3


def at_temp(params, name, temp):
    """A parameter's value (or row) at a temperature, linear between the two measured ends."""
    low, high = params["temps"]
    share = (temp - low) / (high - low)
    ends = model_params.lookup(params, name)
    return np.asarray(ends[0], float) + (np.asarray(ends[1], float) - np.asarray(ends[0], float)) * share


def band_units(params, band, temp):
    """The three dither units in mean fine steps of a band, from the curve bands as the model takes them,
    linear in temperature between the two ends."""
    low, high = params["temps"]
    share = (temp - low) / (high - low)
    ends = [model_params.band_units(params, band, end) for end in range(2)]
    return [float(cold + (hot - cold) * share) for cold, hot in zip(*ends)]


def dither_mean(units, fraction):
    """Mean of the dither in mean fine steps over a fraction of a step, from the three unit sizes."""
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction} is not in [0, 1)")
    pair = min(int(4 * fraction), 3)
    share = 4 * fraction - pair

    def level(bits):
        return sum(unit for index, unit in enumerate(units) if bits >> index & 1)

    lower, upper = PAIRS[pair]
    return (1 - share) * level(lower) + share * level(upper)


def word_frequency(params, band, word, temp):
    """The model DCO's mean frequency at a fine word with its fraction on the dither."""
    code = int(math.floor(word))
    low = at_temp(params, "dco.f_fine0_hz", temp)[band]
    high = at_temp(params, "dco.f_fine127_hz", temp)[band]
    units = band_units(params, band, temp)
    whole = model_params.band_frequency(params, band, code, temp)
    return whole + (high - low) * dither_mean(units, word - code) / 127


def nearest_band(params, target, temp):
    """The band whose frequency at mid fine lies nearest the target."""
    found = [model_params.band_frequency(params, band, 64, temp) for band in range(32)]
    return int(np.argmin(np.abs(np.array(found) - target)))


def lock_code(params, band, target, temp):
    """The whole fine code below the target, at which a word's fraction then puts the DCO on it."""
    codes = [code for code in range(16, 112) if model_params.band_frequency(params, band, code, temp) <= target]
    if not codes:
        raise ValueError(f"band {band} is above {target / 1e9:.4f} GHz at every middle fine code")
    if codes[-1] == 111:
        raise ValueError(f"band {band} is below {target / 1e9:.4f} GHz at every middle fine code")
    return codes[-1]


def gain_register(kf, step, ndiv):
    """GAIN (Kp in 2^-9 LSB, Ki in 2^-15 LSB) for the design's loop gain at a local fine step and TDC step."""
    kp = DESIGN_GAIN * ndiv * F_REF * F_REF * step / kf
    kp_field, ki_field = round(kp * 512), round(kp / KI_RATIO * 32768)
    if not (1 <= kp_field <= 255 and 1 <= ki_field <= 255):
        raise ValueError(f"Kp {kp:.4f} LSB does not fit the GAIN register")
    return ki_field << 8 | kp_field


def tone_run(binary, folder, params_file, params, ndiv, band, code, fraction, temp):
    """One run placed at code + fraction / 256, the DCO moved so that this word is on the target; its tone."""
    target = ndiv * F_REF
    word = code + fraction / FRACTIONS
    offset = target - word_frequency(params, band, word, temp)
    kf = (word_frequency(params, band, word + 1, temp) - word_frequency(params, band, word - 1, temp)) / 2
    gain = gain_register(kf, float(at_temp(params, "tdc.step_s", temp)), ndiv)
    name = f"tone_n{ndiv}_f{fraction:03d}"
    if (pathlib.Path(folder) / f"{name}.log").exists():
        name += "_again"
    edges_file = pathlib.Path(folder) / f"{name}.edges"
    arguments = [("params", params_file), ("mode", "manual"), ("ndiv", ndiv), ("temp", temp), ("noise", 0),
                 ("band", band), ("load", 0), ("gain", gain), ("fine", code * FRACTIONS + fraction),
                 ("offset_hz", f"{offset:.6f}"), ("lock_limit", LOCK_LIMIT), ("settle", SETTLE),
                 ("dco_cycles", RECORD), ("dco_edges", edges_file)]
    span_us = (LOCK_LIMIT + SETTLE + RECORD + 20) * T_REF * 1e6
    log = run.run_model(binary, folder, name, arguments, span_us)
    if "no_lock" in log.marks:
        raise ModelRunError(f"run {name}: no lock")
    _, start = log.mark("dco_edges")
    _, stop = log.mark("dco_edges_end")
    rows = log.window("dco_edges", "dco_edges_end")
    if rows.size < RECORD - 1 or not np.all(log.cycles["lock"][rows] == 1):
        raise ModelRunError(f"run {name}: LOCK fell during the record")
    # The integrator comes to rest within a step of Ki (about half a 1/256 LSB) of the word, or
    # elsewhere where the dither's mean steps down, so the run is filed under the word it held.
    first, held = (int(log.marks[mark][0][2][0]) for mark in ("dco_word", "dco_word_end"))
    edges = np.loadtxt(edges_file, ndmin=1) * 1e-9
    edges_file.unlink()
    dbc, harmonic = spur_meas.near_tone_dbc(edges, F_REF, start, stop, SPAN)
    codes = log.cycles["code"][rows]
    return {"ndiv": ndiv, "fraction": held % FRACTIONS, "placed": fraction, "moved": held != first, "dbc": dbc,
            "harmonic": harmonic, "offset_hz": offset, "quiet": float(np.mean(codes == 0))}


def sweep(params, folder, ndivs=NDIVS, fractions=range(FRACTIONS), temp=None, workers=WORKERS):
    """The tone of every fraction at every N: the runs, the worst and the worst at each N.

    A run is filed under the fraction that the loop held, which is often one
    1/256 off the one placed, so each fraction that no run held is placed once
    more from either side. Where the dither's mean steps down (where a level
    pair meets the next), the loop holds the word on the other side of the
    step, and some fractions stay unheld: their count is kept.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = run.corner_temp(params) if temp is None else temp
    params_file = run.write_params(params, folder, noise=False)
    binary = run.build(folder)
    points = {}
    for ndiv in ndivs:
        band = nearest_band(params, ndiv * F_REF, temp)
        points[ndiv] = (band, lock_code(params, band, ndiv * F_REF, temp))

    def runs(placements):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(tone_run, binary, folder, params_file, params, ndiv, *points[ndiv], fraction, temp)
                    for ndiv, fraction in placements]
            return [job.result() for job in jobs]

    found = runs([(ndiv, fraction) for ndiv in ndivs for fraction in fractions])
    again = set()
    for ndiv in ndivs:
        held = {entry["fraction"] for entry in found if entry["ndiv"] == ndiv}
        for missing in set(fractions) - held:
            again |= {(ndiv, fraction) for fraction in (missing - 1, missing + 1) if 0 <= fraction < FRACTIONS}
    return summary(found + runs(sorted(again)))


def summary(found):
    """The worst tone, with its fraction and N, and the worst at each N; a tone that is not finite fails."""
    if not found:
        raise ValueError("no tone was measured")
    if not all(math.isfinite(entry["dbc"]) for entry in found):
        raise ValueError("a tone is not finite")
    worst = max(found, key=lambda entry: entry["dbc"])
    by_ndiv = {}
    for entry in found:
        if entry["ndiv"] not in by_ndiv or entry["dbc"] > by_ndiv[entry["ndiv"]]["dbc"]:
            by_ndiv[entry["ndiv"]] = entry
    covered = {ndiv: len({entry["fraction"] for entry in found if entry["ndiv"] == ndiv}) for ndiv in by_ndiv}
    return {"worst": worst, "by_ndiv": by_ndiv, "covered": covered, "runs": found}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", help="model parameters, JSON")
    parser.add_argument("folder")
    args = parser.parse_args()
    try:
        found = sweep(json.loads(pathlib.Path(args.params).read_text()), args.folder)
    except (ModelRunError, ValueError, OSError) as error:
        print(f"model spur: {error}", file=sys.stderr)
        return 1
    for ndiv, entry in sorted(found["by_ndiv"].items()):
        print(f"spur_n{ndiv}_dbc = {entry['dbc']:.2f}  (fraction {entry['fraction']}/{FRACTIONS}, "
              f"{found['covered'][ndiv]} fractions held)")
    worst = found["worst"]
    print(f"spur_model_worst_dbc = {worst['dbc']:.2f}")
    print(f"spur_model_worst_fraction = {worst['fraction'] / FRACTIONS:.4f}")
    print(f"spur_model_worst_ndiv = {worst['ndiv']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
