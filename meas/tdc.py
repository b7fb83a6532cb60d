"""TDC transfer from the bench's sweep: mid-code offset, step, DNL, code and arbiter errors."""

import sys

import numpy as np

BITS = 16
REF_PERIOD = 20e-9
# rows within this distance of zero form the code sweep; the rest serve the arbiter
CODE_WINDOW = 1e-9
# every threshold must lie between two points at most this far apart
RESOLUTION_STEPS = 0.125
# a bit may flicker this close to its own threshold (decision noise) without counting as a code error
FLICKER_STEPS = 0.25
# a full sweep adds the saturation and arbiter points to the threshold search
PLANS = ("full", "thresholds")


def read_sweep(path):
    """(phase, bits, late, plan) of a sweep file, sorted by phase.

    The file opens with "# sweep: full" or "# sweep: thresholds", the plan of the
    bench's run. A row is the phase error at the TDC ports (divider edge minus
    reference edge, in s), q0..q15 and late. Bit k falls from 1 to 0 as the divider
    edge moves later than its threshold T_k, so T_0 is the latest threshold.
    """
    try:
        with open(path) as stream:
            first = stream.readline()
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a sweep table ({error})") from None
    plan = first.removeprefix("# sweep:").strip() if first.startswith("# sweep:") else None
    if plan not in PLANS:
        raise ValueError(f"{path}: the first line must name the plan, one of " + ", ".join(f"'# sweep: {name}'" for name in PLANS))
    if data.shape[0] < 2 or data.shape[1] != BITS + 2:
        raise ValueError(f"{path}: expected rows of phase, {BITS} bits and late, got {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds values that are not finite")
    flags = data[:, 1:]
    if np.any((flags != 0) & (flags != 1)):
        raise ValueError(f"{path}: bits must be 0 or 1")
    order = np.argsort(data[:, 0], kind="stable")
    data = data[order]
    return data[:, 0], data[:, 1:BITS + 1].astype(int), data[:, BITS + 1].astype(int), plan


def splits(bits):
    """Each bit's split of the sweep into ones before and zeros after that fits the bit best.

    A lone wrong point does not move the split. The split is an index into the sweep: 0 for a
    bit that never reads 1, the sweep's length for one that never falls.
    """
    found = np.empty(BITS, dtype=int)
    for k in range(BITS):
        bit = bits[:, k]
        # misfits of a split before point i: zeros before it plus ones from it on
        misfits = np.concatenate([[0], np.cumsum(bit == 0)]) + np.concatenate([np.cumsum(bit[::-1] == 1)[::-1], [0]])
        found[k] = int(np.argmin(misfits))
    return found


def thresholds(phase, bits):
    """Each bit's threshold, midway between the two points around its split.

    A bit that never falls gets the sweep's end, which shows as a wide code in the DNL.
    """
    found = np.empty(BITS)
    for k, split in enumerate(splits(bits)):
        if split == 0:
            found[k] = phase[0]
        elif split == phase.size:
            found[k] = phase[-1]
        else:
            found[k] = 0.5 * (phase[split - 1] + phase[split])
    return found


def widest_bracket(phase, bits):
    """The widest gap between the two points around a split, over the splits inside the sweep."""
    widest = 0.0
    for split in splits(bits):
        if 0 < split < phase.size:
            widest = max(widest, phase[split] - phase[split - 1])
    return widest


def is_thermometer(row):
    """1...10...0 from q0 up."""
    return not np.any(np.diff(row) > 0)


def analyse(phase, bits, late, plan="full"):
    """The bench's figures as a dict.

    A code error is a bubble, thresholds out of order, a bit that disagrees
    with its threshold further than a quarter step from it, or a code short of
    +-8 beyond eight steps from mid-code. A sweep of the thresholds alone gives
    the offset, the step and the DNL, and every bit must fall inside it.
    """
    if plan not in PLANS:
        raise ValueError(f"unknown sweep plan {plan!r}")
    order = np.argsort(phase, kind="stable")
    phase, bits, late = phase[order], bits[order], late[order]
    window = np.abs(phase) <= CODE_WINDOW
    if np.count_nonzero(window) < 2 * BITS:
        raise ValueError(f"only {np.count_nonzero(window)} points within {CODE_WINDOW:g} s of zero")
    sweep_phase, sweep_bits = phase[window], bits[window]
    if plan == "thresholds":
        split = splits(sweep_bits)
        short = np.flatnonzero((split == 0) | (split == sweep_phase.size))
        if short.size:
            raise ValueError(f"bits {short.tolist()} do not fall inside the sweep")
    edges = thresholds(sweep_phase, sweep_bits)
    step = (edges[0] - edges[-1]) / (BITS - 1)
    if step <= 0:
        raise ValueError("the code rises with the phase error: no step can be measured")
    # the bench places its points by the line's own stage delay, a few per cent off this step
    if widest_bracket(sweep_phase, sweep_bits) > 1.1 * RESOLUTION_STEPS * step:
        raise ValueError(f"a threshold lies between points more than {RESOLUTION_STEPS:g} step apart")
    middle = edges.mean()
    widths = edges[:-1] - edges[1:]
    figures = {
        "offset_lsb": middle / step,
        "dnl_max_lsb": float(np.max(np.abs(widths / step - 1))),
        "step_ps": step * 1e12,
    }

    if plan == "thresholds":
        return figures

    # code sweep: -12..+12 steps about zero
    inside = np.abs(sweep_phase) <= 12.5 * step
    if sweep_phase[inside].min() > -12 * step or sweep_phase[inside].max() < 12 * step:
        raise ValueError("the code sweep does not reach 12 steps on both sides")
    code_phase, code_bits = sweep_phase[inside], sweep_bits[inside]
    codes = code_bits.sum(axis=1) - BITS // 2
    expected = (code_phase[:, None] < edges[None, :]).astype(int)
    far = np.abs(code_phase[:, None] - edges[None, :]) > FLICKER_STEPS * step
    wrong = np.any((code_bits != expected) & far, axis=1)
    wrong |= ~np.array([is_thermometer(row) for row in code_bits])
    beyond = np.abs(code_phase - middle) > 8 * step
    wrong |= beyond & (codes != np.where(code_phase < middle, 8, -8))
    # thresholds out of order make the code fall back somewhere, whatever the points show
    disorder = int(np.count_nonzero(np.diff(edges) >= 0))

    # arbiter: the sign by the phase beyond the code's range, the code's sign where it saturates
    half = np.abs(phase) < REF_PERIOD / 2
    truth = (phase > 0).astype(int)
    outside = half & (np.abs(phase) > 8 * step)
    codes_all = bits.sum(axis=1) - BITS // 2
    saturated = ~outside & window & (np.abs(codes_all) == BITS // 2)
    arb_wrong = (outside & (late != truth)) | (saturated & (late != (codes_all < 0)))

    return figures | {
        "code_errors": int(np.count_nonzero(wrong)) + disorder,
        "arb_errors": int(np.count_nonzero(arb_wrong)),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.tdc SWEEP_FILE", file=sys.stderr)
        return 2
    try:
        figures = analyse(*read_sweep(argv[1]))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
