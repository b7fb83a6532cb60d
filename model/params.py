"""Model parameters: checks against the schema and the flat file that the SystemVerilog model reads."""

import copy
import math

TDC_BITS = 16

# the band of the first DCO sweeps, which read the fine curve and the dither unit there alone
FIRST_CURVE_BAND = 16

# dither units d0, d1 and d2
DITHER_UNITS = 3

# every field the model reads, with its shape: (temperature ends, values at each end); "bands" is the
# number of curve bands, "curves" sixteen shares for each of them and "units" the three dither units
# of each
FIELDS = {
    "temps": (None, 2),
    "refbuf_delay_s": (2, 1),
    "dco.f_fine0_hz": (2, 32),
    "dco.f_fine127_hz": (2, 32),
    "dco.curve_bands": (None, "bands"),
    "dco.fine_codes": (None, 16),
    "dco.fine_curve": (2, "curves"),
    "dco.dither_lsb": (2, "units"),
    "caldiv.fmin_hz": (2, 1),
    "caldiv.fmax_hz": (2, 1),
    "divider.hi.fmin_hz": (2, 1),
    "divider.hi.fmax_hz": (2, 1),
    "divider.lo.fmin_hz": (2, 1),
    "divider.lo.fmax_hz": (2, 1),
    "tdc.step_s": (2, 1),
    "tdc.offset_lsb": (2, 1),
    "tdc.pulse_s": (2, 1),
    "tdc.thresholds_s": (2, TDC_BITS),
}

NOISE_FIELDS = {
    "noise.dco_white_c_s": (2, 1),
    "noise.dco_flicker_hz3": (2, 1),
    "noise.ref_jitter_s": (None, 1),
    "noise.tdc_jitter_s": (None, 1),
}

# values that must be positive; offsets and thresholds may be anything finite
POSITIVE = {"dco.f_fine0_hz", "dco.f_fine127_hz", "caldiv.fmin_hz", "caldiv.fmax_hz", "divider.hi.fmin_hz",
            "divider.hi.fmax_hz", "divider.lo.fmin_hz", "divider.lo.fmax_hz", "tdc.step_s", "dco.dither_lsb"}
NON_NEGATIVE = {"refbuf_delay_s", "tdc.pulse_s", "dco.curve_bands", *NOISE_FIELDS}


def lookup(params, name):
    node = params
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ValueError(f"model parameter {name} is absent")
        node = node[part]
    return node


def ideal_thresholds(step, offset):
    """Bit thresholds (s) of a line whose every step is D: bit k falls when the divider edge passes (7.5 - k + offset) D."""
    return [(7.5 - k + offset) * step for k in range(TDC_BITS)]


def normalise(params):
    """A copy in the present schema; sets written before the curve bands, the separate dither units and the
    TDC thresholds still read.

    A set without curve bands holds one fine curve an end, read at band 16, or
    with dither bands one curve for every band and the three units measured at
    each dither band, which become its curve bands. A set with one dither unit
    a band comes from the cell whose three units were alike, so each of d0, d1
    and d2 takes that size. A set without thresholds gets those of an ideal
    line from its step and offset.
    """
    data = copy.deepcopy(params)
    dco = data.get("dco")
    if isinstance(dco, dict) and "curve_bands" not in dco:
        bands = dco.pop("dither_bands", None)
        if isinstance(bands, list) and bands:
            if isinstance(dco.get("fine_curve"), list):
                dco["fine_curve"] = [[end] * len(bands) if is_row(end) else end for end in dco["fine_curve"]]
            if isinstance(dco.get("dither_lsb"), list):
                dco["dither_lsb"] = [[end[k:k + DITHER_UNITS] for k in range(0, len(end), DITHER_UNITS)]
                                     if is_row(end) else end for end in dco["dither_lsb"]]
            dco["curve_bands"] = list(bands)
        else:
            if isinstance(dco.get("fine_curve"), list):
                dco["fine_curve"] = [[end] if is_row(end) else end for end in dco["fine_curve"]]
            if isinstance(dco.get("dither_lsb"), list):
                dco["dither_lsb"] = [[end] if not isinstance(end, list) else end for end in dco["dither_lsb"]]
            dco["curve_bands"] = [FIRST_CURVE_BAND]
    if isinstance(dco, dict) and isinstance(dco.get("dither_lsb"), list):
        dco["dither_lsb"] = [[[unit] * DITHER_UNITS if is_number(unit) else unit for unit in end]
                             if isinstance(end, list) else end for end in dco["dither_lsb"]]
    tdc = data.get("tdc")
    if isinstance(tdc, dict) and "thresholds_s" not in tdc and "step_s" in tdc and "offset_lsb" in tdc:
        steps, offsets = tdc["step_s"], tdc["offset_lsb"]
        if isinstance(steps, list) and isinstance(offsets, list) and len(steps) == len(offsets):
            try:
                tdc["thresholds_s"] = [ideal_thresholds(float(step), float(offset)) for step, offset in zip(steps, offsets)]
            except (TypeError, ValueError):
                pass
    return data


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_row(value):
    """A flat list of numbers."""
    return isinstance(value, list) and bool(value) and all(is_number(item) for item in value)


def flatten(params, name, shape):
    ends, width = shape
    value = lookup(params, name)
    rows = [value] if ends is None else value
    if ends is not None and (not isinstance(value, list) or len(value) != ends):
        raise ValueError(f"model parameter {name} needs {ends} temperature ends")
    flat = []
    for row in rows:
        items = row if isinstance(row, list) else [row]
        if width == 1 and ends is None and isinstance(row, list) and name != "dco.curve_bands":
            raise ValueError(f"model parameter {name} is one number")
        if items and all(isinstance(item, list) for item in items):
            items = [value for curve in items for value in curve]
        if len(items) != width:
            raise ValueError(f"model parameter {name} needs {width} values at each end, not {len(items)}")
        for item in items:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ValueError(f"model parameter {name} holds {item!r}, not a finite number")
            flat.append(float(item))
    if name in POSITIVE and min(flat) <= 0:
        raise ValueError(f"model parameter {name} must be positive")
    if name in NON_NEGATIVE and min(flat) < 0:
        raise ValueError(f"model parameter {name} must not be negative")
    return flat


def curve_band_list(params):
    """The curve bands of a normalised set: whole, rising, inside 0..31."""
    bands = lookup(params, "dco.curve_bands")
    if not isinstance(bands, list) or not bands:
        raise ValueError("model parameter dco.curve_bands needs one band or more")
    if any(isinstance(band, bool) or not isinstance(band, (int, float)) or band != round(band) or not 0 <= band <= 31
           for band in bands):
        raise ValueError(f"the curve bands must be whole bands 0 to 31, not {bands}")
    if any(b <= a for a, b in zip(bands, bands[1:])):
        raise ValueError(f"the curve bands must rise, not {bands}")
    return [int(band) for band in bands]


def check(params, noise=True):
    """Flat values of every field the model needs; a field that is absent or malformed fails."""
    params = normalise(params)
    bands = len(curve_band_list(params))
    sizes = {"bands": bands, "curves": bands * 16, "units": bands * DITHER_UNITS}
    fields = dict(FIELDS, **(NOISE_FIELDS if noise else {}))
    values = {name: flatten(params, name, (ends, sizes.get(width, width))) for name, (ends, width) in fields.items()}
    low, high = values["temps"]
    if not high > low:
        raise ValueError(f"temperature ends {low} and {high} are not in order")
    codes = values["dco.fine_codes"]
    width = len(codes)
    for end in range(2):
        for index, band in enumerate(curve_band_list(params)):
            first = (end * bands + index) * width
            try:
                fine_shares(codes, values["dco.fine_curve"][first:first + width])
            except ValueError as error:
                raise ValueError(f"fine curve of band {band} at end {end}: {error}") from None
        fine0 = values["dco.f_fine0_hz"][32 * end:32 * end + 32]
        fine127 = values["dco.f_fine127_hz"][32 * end:32 * end + 32]
        if any(b <= a for a, b in zip(fine0, fine127)):
            raise ValueError(f"a band at end {end} is not faster at fine 127 than at fine 0")
        thresholds = values["tdc.thresholds_s"][TDC_BITS * end:TDC_BITS * end + TDC_BITS]
        if any(b >= a for a, b in zip(thresholds, thresholds[1:])):
            raise ValueError(f"the TDC thresholds at end {end} do not fall from bit 0 to bit 15")
    for block in ("caldiv", "divider.hi", "divider.lo"):
        for end in range(2):
            if values[f"{block}.fmax_hz"][end] <= values[f"{block}.fmin_hz"][end]:
                raise ValueError(f"{block} range is empty at end {end}")
    return values


def write(values, path):
    lines = [f"{name} {len(items)} " + " ".join(f"{item:.12g}" for item in items) for name, items in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def fine_shares(codes, curve):
    """Share of f(127) - f(0) at every whole fine code, linear between the measured codes.

    The codes must rise from 0 to 127 and the curve from 0 to 1 with every
    step positive, or the bank would not be monotonic.
    """
    codes = [float(code) for code in codes]
    curve = [float(share) for share in curve]
    if len(codes) != len(curve) or len(codes) < 2:
        raise ValueError(f"{len(codes)} fine codes against {len(curve)} shares")
    if any(not math.isfinite(value) for value in codes + curve):
        raise ValueError("a fine code or share is not finite")
    if any(code != round(code) for code in codes) or codes[0] != 0 or codes[-1] != 127:
        raise ValueError(f"the fine codes must be whole and run from 0 to 127, not {codes[0]:g} to {codes[-1]:g}")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("the fine codes do not rise")
    if abs(curve[0]) > 1e-6 or abs(curve[-1] - 1) > 1e-6:
        raise ValueError(f"the shares run from {curve[0]:.6g} to {curve[-1]:.6g}, not from 0 to 1")
    rise = [b - a for a, b in zip(curve, curve[1:])]
    if min(rise) <= 0:
        low = codes[rise.index(min(rise))]
        raise ValueError(f"the curve does not rise after code {low:.0f}")
    shares = []
    segment = 0
    for code in range(128):
        while code > codes[segment + 1]:
            segment += 1
        start, stop = codes[segment], codes[segment + 1]
        shares.append(curve[segment] + (curve[segment + 1] - curve[segment]) * (code - start) / (stop - start))
    return shares


def band_weights(bands, band):
    """(index, weight) pairs that make a band's curve from the measured curve bands.

    A band between two curve bands is linear between them, and a band outside
    them takes the nearest.
    """
    if band <= bands[0]:
        return [(0, 1.0)]
    if band >= bands[-1]:
        return [(len(bands) - 1, 1.0)]
    upper = next(index for index, value in enumerate(bands) if value >= band)
    if bands[upper] == band:
        return [(upper, 1.0)]
    share = (band - bands[upper - 1]) / (bands[upper] - bands[upper - 1])
    return [(upper - 1, 1.0 - share), (upper, share)]


def band_curve(params, band, end):
    """The sixteen curve shares of one band at one temperature end."""
    params = normalise(params)
    curves = lookup(params, "dco.fine_curve")[end]
    found = [0.0] * len(curves[0])
    for index, weight in band_weights(curve_band_list(params), band):
        found = [total + weight * share for total, share in zip(found, curves[index])]
    return found


def band_units(params, band, end):
    """The dither units d0, d1 and d2 of one band at one temperature end, in mean LSBs of that band."""
    params = normalise(params)
    units = lookup(params, "dco.dither_lsb")[end]
    found = [0.0] * DITHER_UNITS
    for index, weight in band_weights(curve_band_list(params), band):
        found = [total + weight * unit for total, unit in zip(found, units[index])]
    return found


def band_frequency(params, band, fine, temp):
    """Frequency of a band at a whole fine code, linear in temperature, as the model computes it."""
    params = normalise(params)
    low, high = params["temps"]
    share = (temp - low) / (high - low)

    def at(table, index):
        return table[0][index] + (table[1][index] - table[0][index]) * share

    codes = lookup(params, "dco.fine_codes")
    ends = [fine_shares(codes, band_curve(params, band, end))[fine] for end in range(2)]
    f0, f127 = at(lookup(params, "dco.f_fine0_hz"), band), at(lookup(params, "dco.f_fine127_hz"), band)
    return f0 + (f127 - f0) * (ends[0] + (ends[1] - ends[0]) * share)


def with_tdc(params, sample, temp):
    """A copy whose TDC is one measured sample at one temperature (its step, offset and thresholds at both
    ends, the least pulse of the set at that temperature), for runs at that temperature alone."""
    data = normalise(params)
    low, high = data["temps"]
    share = (temp - low) / (high - low)
    pulse = data["tdc"]["pulse_s"]
    for name in ("step_s", "offset_lsb", "thresholds_s"):
        if name not in sample:
            raise ValueError(f"the TDC sample lacks {name}")
    data["tdc"] = {"step_s": [sample["step_s"]] * 2, "offset_lsb": [sample["offset_lsb"]] * 2,
                   "thresholds_s": [list(sample["thresholds_s"])] * 2,
                   "pulse_s": [pulse[0] + (pulse[1] - pulse[0]) * share] * 2}
    return data
