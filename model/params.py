"""Model parameters: checks against the schema and the flat file that the SystemVerilog model reads."""

import math

# every field the model reads, with its shape: (temperature ends, values at each end)
FIELDS = {
    "temps": (None, 2),
    "refbuf_delay_s": (2, 1),
    "dco.f_fine0_hz": (2, 32),
    "dco.f_fine127_hz": (2, 32),
    "dco.fine_weights": (2, 7),
    "dco.dither_lsb": (2, 1),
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

# values that must be positive; offsets and weights may be anything finite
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
    for end in range(2):
        weights = values["dco.fine_weights"][7 * end:7 * end + 7]
        if abs(sum(weights) - 1) > 1e-3:
            raise ValueError(f"fine weights at end {end} sum to {sum(weights):.4f}, not 1")
        fine0 = values["dco.f_fine0_hz"][32 * end:32 * end + 32]
        fine127 = values["dco.f_fine127_hz"][32 * end:32 * end + 32]
        if any(b <= a for a, b in zip(fine0, fine127)):
            raise ValueError(f"a band at end {end} is not faster at fine 127 than at fine 0")
    for block in ("caldiv", "divider.hi", "divider.lo"):
        for end in range(2):
            if values[f"{block}.fmax_hz"][end] <= values[f"{block}.fmin_hz"][end]:
                raise ValueError(f"{block} range is empty at end {end}")
    return values


def write(values, path):
    lines = [f"{name} {len(items)} " + " ".join(f"{item:.12g}" for item in items) for name, items in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def band_frequency(params, band, fine, temp):
    """Frequency of a band at a whole fine code, linear in temperature, as the model computes it."""
    low, high = params["temps"]
    share = (temp - low) / (high - low)

    def at(name, index):
        table = lookup(params, name)
        return table[0][index] + (table[1][index] - table[0][index]) * share

    weight = sum(at("dco.fine_weights", k) for k in range(7) if (fine >> k) & 1)
    f0, f127 = at("dco.f_fine0_hz", band), at("dco.f_fine127_hz", band)
    return f0 + (f127 - f0) * weight
