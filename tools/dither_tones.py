#!/usr/bin/env python3
"""Idle tone near the reference of each dither scheme, from its sequence alone (doc/blocks/dco.md, Dither).

    python3 tools/dither_tones.py [--kf 1.97e6]
"""

import argparse
import math

import numpy as np

F_REF = 50e6
NDIVS = range(16, 25)
SPAN = 1e6


def first_order(fraction, levels, cycles=256):
    """Output of a first-order modulator in steps of 1/levels LSB for a fraction in 1/256, one period."""
    accumulator, out = 0, []
    for _ in range(cycles):
        total = accumulator + fraction * levels
        out.append(total >> 8)
        accumulator = total & 255
    return np.array(out, float) / levels


def second_order(fraction, cycles=256):
    """MASH 1-1 into whole-LSB units, one period after its start."""
    first = second = previous = 0
    out = []
    for _ in range(2 * cycles):
        total = first + fraction
        carry, first = total >> 8, total & 255
        total = second + first
        carry2, second = total >> 8, total & 255
        out.append(carry + carry2 - previous)
        previous = carry2
    return np.array(out[cycles:], float)


def randomised(fraction, cycles=65536, seed=1):
    """First order into whole-LSB units with a uniform offset of one step on the quantiser, not fed back."""
    offsets = np.random.default_rng(seed).integers(-128, 128, cycles)
    accumulator, out = 0, []
    for offset in offsets:
        total = accumulator + fraction
        step = min(max((total + offset) >> 8, 0), 1)
        out.append(step)
        accumulator = total - 256 * step
    return np.array(out, float)


def worst_line_dbc(sequence, ndiv, kf):
    """Largest line within SPAN of f_ref, 2 f_ref and 3 f_ref of a periodic sequence held one fclk period each."""
    period = sequence.size
    tick = 8 / (ndiv * F_REF)
    deviation = kf * (sequence - sequence.mean())
    index = np.arange(period)
    worst = -math.inf
    for harmonic in (1, 2, 3):
        low = math.ceil((harmonic * F_REF - SPAN) * period * tick)
        high = math.floor((harmonic * F_REF + SPAN) * period * tick)
        for line in range(max(low, 1), high + 1):
            frequency = line / (period * tick)
            held = (1 - np.exp(-2j * np.pi * frequency * tick)) / (2j * np.pi * frequency)
            amplitude = abs(np.sum(deviation * np.exp(-2j * np.pi * frequency * index * tick)) * held) / (period * tick)
            worst = max(worst, 20 * math.log10(amplitude / frequency + 1e-30))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--kf", type=float, default=1.97e6, help="fine step in Hz (ff, -40 C, near 1.2 GHz)")
    args = parser.parse_args()
    schemes = {
        "first order, 1 LSB units": lambda fraction: first_order(fraction, 1),
        "second order, 1 LSB units": second_order,
        "first order, 1/2 LSB units": lambda fraction: first_order(fraction, 2),
        "first order, 1/4 LSB units": lambda fraction: first_order(fraction, 4),
    }
    for name, scheme in schemes.items():
        worst = max((worst_line_dbc(scheme(fraction), ndiv, args.kf), ndiv, fraction)
                    for ndiv in NDIVS for fraction in range(1, 256))
        print(f"{name}: {worst[0]:.1f} dBc at N = {worst[1]}, fraction {worst[2]}/256")

    # the randomised sequence is noise, not a line: its record is long, and its worst over a few fractions
    noise = max(worst_line_dbc(randomised(fraction), ndiv, args.kf)
                for ndiv in (16, 24) for fraction in (43, 85, 128, 171))
    print(f"first order, 1 LSB units, randomised: {noise:.1f} dBc (largest bin of a 65536-cycle record)")


if __name__ == "__main__":
    main()
