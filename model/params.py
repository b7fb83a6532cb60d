"""Model parameters: checks against the schema and the flat file that the SystemVerilog model reads."""

import math

# every field the model reads, with its shape: (temperature ends, values at each end)
FIELDS = {
    "temps": (None, 2),
    "refbuf_delay_s": (2, 1),
    "dco.f_fine0_hz": (2, 32),
    "dco.f_fine127_hz": (2, 32),
    "dco.fine_codes": (None, 16),
    "dco.fine_curve": (2, 16),
    "dco.dither_lsb": (2, 6),
    "dco.dither_bands": (None, 2),
    "caldiv.fmin_hz": (2, 1),
    "caldiv.fmax_hz": (2, 1),
    "divider.hi.fmin_hz": (2, 1),
    "divider.hi.fmax_hz": (2, 1),
    "divider.lo.fmin_hz": (2, 1),
    "divider.lo.fmax_hz": (2, 1),
    "tdc.step_s": (2, 1),
    "tdc.offset_lsb": (2, 1),
    "tdc.pulse_s": (2, 1),
}

NOISE_FIELDS = {
    "noise.dco_white_c_s": (2, 1),
    "noise.dco_flicker_hz3": (2, 1),
    "noise.ref_jitter_s": (None, 1),
    "noise.tdc_jitter_s": (None, 1),
}

# values that must be positive; offsets may be anything finite
POSITIVE = {"dco.f_fine0_hz", "dco.f_fine127_hz", "caldiv.fmin_hz", "caldiv.fmax_hz", "divider.hi.fmin_hz",
            "divider.hi.fmax_hz", "divider.lo.fmin_hz", "divider.lo.fmax_hz", "tdc.step_s", "dco.dither_lsb"}
NON_NEGATIVE = {"refbuf_delay_s", "tdc.pulse_s", *NOISE_FIELDS}


def lookup(params, name):
    node = params
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ValueError(f"model parameter {name} is absent")
        node = node[part]
    return node


def flatten(params, name, shape):
    ends, width = shape
    value = lookup(params, name)
    rows = [value] if ends is None else value
    if ends is not None and (not isinstance(value, list) or len(value) != ends):
        raise ValueError(f"model parameter {name} needs {ends} temperature ends")
    flat = []
    for row in rows:
        items = row if isinstance(row, list) else [row]
        if width == 1 and ends is None and isinstance(row, list):
            raise ValueError(f"model parameter {name} is one number")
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


def check(params, noise=True):
    """Flat values of every field the model needs; a field that is absent or malformed fails."""
    fields = dict(FIELDS, **(NOISE_FIELDS if noise else {}))
    values = {name: flatten(params, name, shape) for name, shape in fields.items()}
    low, high = values["temps"]
    if not high > low:
        raise ValueError(f"temperature ends {low} and {high} are not in order")
    codes = values["dco.fine_codes"]
    width = len(codes)
    for end in range(2):
        try:
            fine_shares(codes, values["dco.fine_curve"][width * end:width * end + width])
        except ValueError as error:
            raise ValueError(f"fine curve at end {end}: {error}") from None
        fine0 = values["dco.f_fine0_hz"][32 * end:32 * end + 32]
        fine127 = values["dco.f_fine127_hz"][32 * end:32 * end + 32]
        if any(b <= a for a, b in zip(fine0, fine127)):
            raise ValueError(f"a band at end {end} is not faster at fine 127 than at fine 0")
    bands = values["dco.dither_bands"]
    if not (0 <= bands[0] < bands[1] <= 31 and all(band == round(band) for band in bands)):
        raise ValueError(f"the dither bands {bands} are not two whole bands in order")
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


def band_frequency(params, band, fine, temp):
    """Frequency of a band at a whole fine code, linear in temperature, as the model computes it."""
    low, high = params["temps"]
    share = (temp - low) / (high - low)

    def at(table, index):
        return table[0][index] + (table[1][index] - table[0][index]) * share

    curve = lookup(params, "dco.fine_curve")
    shares = fine_shares(lookup(params, "dco.fine_codes"), [at(curve, k) for k in range(len(curve[0]))])
    f0, f127 = at(lookup(params, "dco.f_fine0_hz"), band), at(lookup(params, "dco.f_fine127_hz"), band)
    return f0 + (f127 - f0) * shares[fine]
