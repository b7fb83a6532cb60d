import os
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from benches import blockfit

VDD = 1.8


def square(t, rises, high):
    """Rail-to-rail wave with 10 ps edges, high for `high` after each rise."""
    level = np.zeros_like(t)
    for rise in rises:
        level = np.maximum(level, np.clip((t - rise) / 10e-12, 0, 1) * np.clip((rise + high + 10e-12 - t) / 10e-12, 0, 1))
    return VDD * level


def write_wrdata(path, t, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (t, column)]))


def sweep_signals(steps, frequencies, lag=40e-12, step=2e-12, settling=None):
    """Clock edges at each step's frequency and a marker that toggles a bridge delay after each step's first edge.

    settling maps a step's index to (periods, frequency) that the step starts with.
    """
    edges, toggles, t = [0.5e-9], [], 0.5e-9
    settling = settling or {}
    for index, ((*_, cycles, _), frequency) in enumerate(zip(steps, frequencies)):
        if index > 0:
            toggles.append(t + lag)
        early, early_frequency = settling.get(index, (0, frequency))
        for period in range(cycles - (1 if index == 0 else 0)):
            t += 1 / (early_frequency if period < early else frequency)
            edges.append(t)
    toggles.append(t + lag)
    time = np.arange(0, t + 1e-9, step)
    clock = square(time, edges, 0.5 / max(frequencies))
    mark = np.zeros_like(time)
    for index, toggle in enumerate(toggles):
        mark = np.where(time >= toggle, VDD * ((index + 1) % 2), mark)
    return time, clock, mark


class Codes(unittest.TestCase):
    def test_band_bits(self):
        self.assertEqual(blockfit.band_bits(31), {**{f"bt{k}": 0 for k in range(7)}, "bm0": 0, "bm1": 0})
        self.assertEqual(blockfit.band_bits(0), {**{f"bt{k}": 1 for k in range(7)}, "bm0": 1, "bm1": 1})
        # 31 - 20 = 11 units: one binary eight and three thermometer units
        bits = blockfit.band_bits(20)
        self.assertEqual((bits["bm0"], bits["bm1"]), (1, 0))
        self.assertEqual([bits[f"bt{k}"] for k in range(7)], [1, 1, 1, 0, 0, 0, 0])
        with self.assertRaises(ValueError):
            blockfit.band_bits(32)

    def test_schedule_and_table(self):
        steps = blockfit.dco_schedule()
        bands = [(band, fine) for band, fine, _, _, role in steps if role == "band"]
        self.assertEqual(sorted(bands), [(band, fine) for band in range(32) for fine in (0, 127)])
        table = blockfit.state_table(steps).splitlines()
        self.assertEqual(len(table), 2 + sum(step[3] for step in steps))
        self.assertTrue(table[-1].endswith(" 1s 0 -> " + table[-1].split()[0]))


class Circuit(unittest.TestCase):
    class Corner:
        header, vdd = "header.spice", 1.8

    def setUp(self):
        # the cells as signoff writes them, with no prescaler of their own
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.Corner.netlist = os.path.join(folder, "cells.spice")
        with open(self.Corner.netlist, "w") as stream:
            stream.write(".subckt tapbuf VDD VSS in ck ckb\n.ends\n")

    def test_driven_pins_and_caldiv_load(self):
        lines = blockfit.dco_circuit(self.Corner, -40, "x", pins="driven", caldiv=False)
        drives = [line.split() for line in lines if line.startswith("r") and line.split()[0].endswith("drive")]
        self.assertEqual(sorted(words[1] for words in drives), sorted(blockfit.DCO_PINS))
        self.assertTrue(all(float(words[3]) == blockfit.PIN_RESISTANCE for words in drives))
        self.assertFalse(any(line.startswith("xcal") for line in lines))
        self.assertIn(f"ccal ck VSS {blockfit.CALDIV_INPUT:g}", lines)

    def test_held_pins_keep_the_caldiv(self):
        lines = blockfit.dco_circuit(self.Corner, 125, "x")
        self.assertEqual(sum(line.split()[0].endswith("held") for line in lines), len(blockfit.DCO_PINS))
        self.assertIn("xcal VDD VSS ck fclk caldiv", lines)
        self.assertIn("vd2held d2 l_d2 0", lines)

    def test_unknown_pin_drive_fails(self):
        with self.assertRaises(ValueError):
            blockfit.dco_circuit(self.Corner, 27, "x", pins="buffered")


class StepFrequencies(unittest.TestCase):
    steps = [(0, 0, 0, 6, "band"), (0, 127, 0, 4, "band"), (1, 127, 0, 4, "band"), (16, 64, 0, 8, "curve")]
    frequencies = [0.5e9, 0.62e9, 0.64e9, 0.86e9]

    def test_known_answer(self):
        t, clock, mark = sweep_signals(self.steps, self.frequencies)
        found = blockfit.step_frequencies(t, clock, mark, VDD, self.steps)
        np.testing.assert_allclose(found, self.frequencies, rtol=2e-4)

    def test_reads_the_periods_after_two(self):
        # the eight-cycle step reads six periods: two slow ones leave it, a third slow one
        # at 1 % takes a sixth of a percent off
        t, clock, mark = sweep_signals(self.steps, self.frequencies, settling={3: (2, 0.99 * 0.86e9)})
        found = blockfit.step_frequencies(t, clock, mark, VDD, self.steps)
        self.assertAlmostEqual(found[3] / 0.86e9, 1, delta=2e-4)
        t, clock, mark = sweep_signals(self.steps, self.frequencies, settling={3: (3, 0.99 * 0.86e9)})
        found = blockfit.step_frequencies(t, clock, mark, VDD, self.steps)
        self.assertAlmostEqual(found[3] / 0.86e9, 1 / (1 + 0.01 / 0.99 / 6), delta=2e-4)

    def test_band_step_reads_its_third_period(self):
        steps = [(0, 0, 0, 4, "band"), (0, 127, 0, 3, "band"), (1, 127, 0, 3, "band")]
        frequencies = [0.5e9, 0.62e9, 0.64e9]
        t, clock, mark = sweep_signals(steps, frequencies, settling={1: (2, 0.97 * 0.62e9)})
        found = blockfit.step_frequencies(t, clock, mark, VDD, steps)
        self.assertAlmostEqual(found[1] / 0.62e9, 1, delta=2e-4)
        t, clock, mark = sweep_signals(steps, frequencies, settling={1: (3, 0.97 * 0.62e9)})
        found = blockfit.step_frequencies(t, clock, mark, VDD, steps)
        self.assertAlmostEqual(found[1] / 0.62e9, 0.97, delta=2e-4)

    def test_step_too_short_to_read_fails(self):
        steps = [(0, 0, 0, 6, "band"), (16, 64, 0, 2, "curve")]
        t, clock, mark = sweep_signals(steps, [0.5e9, 0.86e9])
        with self.assertRaises(ValueError):
            blockfit.step_frequencies(t, clock, mark, VDD, steps)

    def test_step_short_of_cycles_fails(self):
        t, clock, mark = sweep_signals(self.steps, self.frequencies)
        longer = [(0, 0, 0, 6, "band"), (0, 127, 0, 5, "band"), *self.steps[2:]]
        with self.assertRaises(ValueError):
            blockfit.step_frequencies(t, clock, mark, VDD, longer)

    def test_sweep_cut_short_fails(self):
        t, clock, mark = sweep_signals(self.steps, self.frequencies)
        keep = t < t[-1] - 12e-9
        with self.assertRaises(ValueError):
            blockfit.step_frequencies(t[keep], clock[keep], mark[keep], VDD, self.steps)


def bank(fine, span=180e6, low=0.77e9):
    """A bank that compresses: f = low + span (1 - exp(-x)) / (1 - exp(-1)) for x = fine / 127."""
    return low + span * (1 - np.exp(-fine / 127)) / (1 - np.exp(-1))


CURVE_BAND = 16


def curve_sweep(frequency, units=(0.27, 0.29, 0.48), band=CURVE_BAND):
    """A curve band's steps and frequencies, from f(fine) and the dither units in mean LSBs."""
    steps = [step for step in blockfit.dco_schedule([band]) if step[0] == band]
    span = frequency(127) - frequency(0)
    frequencies = [frequency(fine) + sum(unit for k, unit in enumerate(units) if dither >> k & 1) * span / 127
                   for _, fine, dither, _, _ in steps]
    return steps, frequencies


class Curve(unittest.TestCase):
    def test_schedule_rises_through_the_curve(self):
        steps = [step for step in blockfit.dco_schedule([CURVE_BAND]) if step[0] == CURVE_BAND]
        fines = [fine for _, fine, *_ in steps]
        self.assertEqual(fines[0], 0)
        self.assertEqual(fines[-1], 127)
        self.assertTrue(all(b >= a for a, b in zip(fines, fines[1:])))
        self.assertEqual([fine for _, fine, _, _, role in steps if role == "curve"], list(blockfit.CURVE_CODES))
        self.assertEqual([(fine, dither) for _, fine, dither, _, role in steps if role == "dither"],
                         [(64, 1), (64, 2), (64, 4)])

    def test_known_answer(self):
        steps, frequencies = curve_sweep(bank, (0.27, 0.29, 0.48))
        curve, units = blockfit.fine_curve(steps, frequencies, CURVE_BAND)
        codes = np.array(blockfit.CURVE_CODES)
        expected = (bank(codes) - bank(0)) / (bank(127) - bank(0))
        np.testing.assert_allclose(curve, expected, rtol=1e-9, atol=1e-12)
        self.assertEqual(curve[0], 0.0)
        self.assertAlmostEqual(curve[-1], 1.0, places=12)
        np.testing.assert_allclose(units, [0.27, 0.29, 0.48], rtol=1e-9)

    def test_units_each_their_own_in_either_order(self):
        for units in ((0.2, 0.3, 0.5), (0.3, 0.2, 0.5), (0.5, 0.3, 0.2)):
            with self.subTest(units=units):
                steps, frequencies = curve_sweep(bank, units)
                np.testing.assert_allclose(blockfit.fine_curve(steps, frequencies, CURVE_BAND)[1], units, rtol=1e-9)

    def test_step_at_a_carry(self):
        # a bank whose carry 63/64 steps 1.4 LSB instead of 1: the curve keeps it
        lsb = 180e6 / 127
        steps, frequencies = curve_sweep(lambda fine: 0.77e9 + lsb * (fine + 0.4 * (fine >= 64)))
        curve, _ = blockfit.fine_curve(steps, frequencies, CURVE_BAND)
        codes = list(blockfit.CURVE_CODES)
        span = 127.4
        self.assertAlmostEqual((curve[codes.index(64)] - curve[codes.index(63)]) * span, 1.4, places=9)
        self.assertAlmostEqual((curve[codes.index(48)] - curve[codes.index(47)]) * span, 1.0, places=9)

    def test_falling_step_fails(self):
        steps, frequencies = curve_sweep(bank)
        frequencies[steps.index((CURVE_BAND, 32, 0, blockfit.CURVE_CYCLES, "curve"))] = frequencies[steps.index((16, 31, 0, blockfit.CURVE_CYCLES, "curve"))] - 1e5
        with self.assertRaises(ValueError):
            blockfit.fine_curve(steps, frequencies, CURVE_BAND)

    def test_frequency_not_finite_fails(self):
        for code, dither in ((48, 0), (64, 1), (64, 4)):
            steps, frequencies = curve_sweep(bank)
            index = next(k for k, step in enumerate(steps) if step[1:3] == (code, dither) and step[4] != "band")
            frequencies[index] = float("nan")
            with self.subTest(code=code, dither=dither):
                with self.assertRaises(ValueError):
                    blockfit.fine_curve(steps, frequencies, CURVE_BAND)

    def test_falling_dither_fails(self):
        for units in ((-0.25, 0.25, 0.5), (0.25, 0.25, 0.0)):
            steps, frequencies = curve_sweep(bank, units)
            with self.subTest(units=units), self.assertRaises(ValueError):
                blockfit.fine_curve(steps, frequencies, CURVE_BAND)

    def test_curve_bands_walk_one_bank_at_a_time(self):
        steps = blockfit.dco_schedule([14, 21], range(14, 22))
        bands = [band for band, *_ in steps]
        self.assertEqual(sorted(set(bands)), list(range(14, 22)))
        self.assertTrue(all(abs(b - a) <= 1 for a, b in zip(bands, bands[1:])))
        for band, direction in ((14, 1), (21, -1)):
            fines = [fine for step_band, fine, _, _, role in steps if step_band == band and role == "curve"]
            self.assertEqual(fines, list(blockfit.CURVE_CODES)[::direction])
            self.assertEqual([step[1:3] for step in steps if step[0] == band and step[4] == "dither"],
                             [(64, 1), (64, 2), (64, 4)][::direction])
        self.assertFalse(any(step[4] == "dither" for step in steps if step[0] not in (14, 21)))
        # the first band is a curve band, so it holds longer after the start
        self.assertEqual(steps[0], (14, 0, 0, blockfit.CURVE_START_CYCLES, "band"))
        self.assertEqual(blockfit.dco_schedule()[0], (0, 0, 0, blockfit.STARTUP_CYCLES, "band"))

    def test_units_of_each_curve_band_their_own(self):
        # two curve bands with their units in opposite orders, each read in its own band
        steps = blockfit.dco_schedule([14, 21], range(14, 22))
        units = {14: (0.2, 0.3, 0.5), 21: (0.5, 0.3, 0.2)}
        lsb = 180e6 / 127
        frequencies = [0.7e9 + band * 20e6 + lsb * (fine + sum(unit for k, unit in enumerate(units.get(band, (0, 0, 0)))
                                                             if dither >> k & 1))
                       for band, fine, dither, _, _ in steps]
        for band in (14, 21):
            np.testing.assert_allclose(blockfit.fine_curve(steps, frequencies, band)[1], units[band], rtol=1e-9)

    def test_curve_bands_hold_each_target_at_each_end(self):
        low = np.array([[0.5e9 * 1.05 ** band for band in range(32)], [0.48e9 * 1.05 ** band for band in range(32)]])
        high = 1.25 * low
        bands = blockfit.curve_bands(low, high, (0.8e9, 1.2e9))
        for end in range(2):
            for target in (0.8e9, 1.2e9):
                middle = [abs(target - (low[end][band] + high[end][band]) / 2) for band in range(32)]
                self.assertIn(int(np.argmin(middle)), bands)
        self.assertEqual(bands, sorted(set(bands)))
        # one temperature end alone gives the bands of that end
        self.assertEqual(blockfit.curve_bands(low[1:], high[1:], (1.2e9,)),
                         [int(np.argmin([abs(1.2e9 - (low[1][band] + high[1][band]) / 2) for band in range(32)]))])
        with self.assertRaises(ValueError):
            blockfit.curve_bands(low, high, (3e9,))

    def test_missing_code_fails(self):
        steps, frequencies = curve_sweep(bank)
        index = steps.index((CURVE_BAND, 96, 0, blockfit.CURVE_CYCLES, "curve"))
        with self.assertRaises(ValueError):
            blockfit.fine_curve(steps[:index] + steps[index + 1:], frequencies[:index] + frequencies[index + 1:], CURVE_BAND)
        with self.assertRaises(ValueError):
            blockfit.fine_curve(steps, frequencies, CURVE_BAND + 1)


class Bands(unittest.TestCase):
    def sweep(self):
        steps = [step for step in blockfit.dco_schedule() if step[4] == "band"]
        frequencies = [0.5e9 * (1 + 0.03 * band) * (1.2 if fine else 1.0) for band, fine, *_ in steps]
        return steps, frequencies

    def test_known_answer(self):
        low, high = blockfit.band_tables(*self.sweep())
        np.testing.assert_allclose(low, 0.5e9 * (1 + 0.03 * np.arange(32)))
        np.testing.assert_allclose(high / low, 1.2)

    def test_band_missing_fails(self):
        steps, frequencies = self.sweep()
        with self.assertRaises(ValueError):
            blockfit.band_tables(steps[1:], frequencies[1:])

    def test_fine_that_slows_fails(self):
        steps, frequencies = self.sweep()
        frequencies[steps.index((5, 127, 0, blockfit.BAND_CYCLES, "band"))] = 0.4e9
        with self.assertRaises(ValueError):
            blockfit.band_tables(steps, frequencies)


def glide_edges(f_start, rate, end_f, hold):
    edges, t, f = [], 0.0, f_start
    while (f - end_f) * rate < 0 or rate == 0:
        edges.append(t)
        if t >= hold:
            f *= np.exp(rate)
        t += 1 / f
        if len(edges) > 5000:
            break
    return np.array(edges)


class CaldivEdge(unittest.TestCase):
    def run_glide(self, rate, end_f, fail_at=None, lag=30e-12):
        tap = glide_edges(1e9, rate, end_f, 10e-9)
        # the /8 output: every eighth input edge, one extra input cycle once past fail_at
        outputs, count = [], 0
        for index, edge in enumerate(tap[:-1]):
            frequency = 1 / (tap[index + 1] - edge)
            count += 1
            passed = fail_at is not None and (frequency - fail_at) * rate > 0
            if count >= (9 if passed else 8):
                outputs.append(edge + lag)
                count = 0
        t = np.arange(0, tap[-1] + 0.2e-9, 5e-12)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "caldiv.txt")
            write_wrdata(path, t, [square(t, tap, 0.2e-9), square(t, np.array(outputs), 2e-9)])
            return blockfit.caldiv_edge(path, 4e-9)

    def test_edge_going_up(self):
        edge = self.run_glide(0.012, 2.4e9, fail_at=1.8e9)
        self.assertGreater(edge, 1.6e9)
        self.assertLess(edge, 1.8e9)

    def test_edge_going_down(self):
        edge = self.run_glide(-0.012, 0.35e9, fail_at=0.5e9)
        self.assertGreater(edge, 0.5e9)
        self.assertLess(edge, 0.57e9)

    def test_no_fault_gives_the_glide_end(self):
        edge = self.run_glide(0.012, 2.4e9)
        self.assertGreater(edge, 2.1e9)

    def test_lag_beyond_one_period_is_no_fault(self):
        # a 650 ps lag is less than a period at 1 GHz and more than one at 2.4 GHz
        edge = self.run_glide(0.012, 2.4e9, lag=650e-12)
        self.assertGreater(edge, 2.1e9)
        edge = self.run_glide(0.012, 2.4e9, fail_at=1.8e9, lag=650e-12)
        self.assertGreater(edge, 1.6e9)
        self.assertLess(edge, 1.8e9)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "caldiv.txt")
            with open(path, "w") as stream:
                stream.write("0 0 0\n1e-9 x 1\n")
            with self.assertRaises(ValueError):
                blockfit.caldiv_edge(path, 0)

    def prescaler_glide(self, fail_at=None, lag=650e-12):
        """Divide by 4 (mc low), one period 5 cycles long once past fail_at; div_clk once at the start."""
        tap = glide_edges(1e9, 0.012, 2.4e9, 10e-9)
        pclk, count, failed = [], 0, False
        for index, edge in enumerate(tap[:-1]):
            frequency = 1 / (tap[index + 1] - edge)
            count += 1
            extra = fail_at is not None and frequency > fail_at and not failed
            if count >= (5 if extra else 4):
                pclk.append(edge + lag)
                failed = failed or extra
                count = 0
        t = np.arange(0, tap[-1] + 0.2e-9, 5e-12)
        columns = [square(t, tap, 0.2e-9), square(t, np.array(pclk), 0.8e-9), square(t, np.array([pclk[2]]), 1e-9),
                   np.zeros_like(t)]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "glide.txt")
            write_wrdata(path, t, columns)
            return blockfit.prescaler_edge(path, 4e-9)

    def test_prescaler_lag_is_no_fault(self):
        self.assertGreater(self.prescaler_glide(), 2.2e9)

    def test_prescaler_fault(self):
        edge = self.prescaler_glide(fail_at=1.8e9)
        self.assertGreater(edge, 1.65e9)
        self.assertLess(edge, 1.85e9)

    def test_glides_keep_the_step_under_30_ps(self):
        for load, start in blockfit.GLIDE_START.items():
            for way in blockfit.GLIDE_ENDS:
                self.assertLess(blockfit.glide_span(way, start)[1], 30e-12)

    def test_window(self):
        self.assertEqual(blockfit.window(0.4e9, 2.1e9, "x", [1e9]), (0.4e9, 2.1e9))
        with self.assertRaises(ValueError):
            blockfit.window(None, 2.1e9, "x", [1e9])
        with self.assertRaises(ValueError):
            blockfit.window(2.1e9, 0.4e9, "x", [1e9])
        # R_lo's window must hold its own start, 1.7 GHz
        with self.assertRaises(ValueError):
            blockfit.window(1.1e9, 1.6e9, "x", [1.7e9])
        with self.assertRaises(ValueError):
            blockfit.window(0.4e9, 2.1e9, "x", [1e9, 2.2e9])


class Tdc(unittest.TestCase):
    step = 30e-12
    offset = 0.3

    def bits_at(self, phase):
        # T_k = (7.5 - k + offset) D, bit k = 1 while the divider edge comes before T_k
        thresholds = (7.5 - np.arange(16) + self.offset) * self.step
        return (np.asarray(phase)[:, None] < thresholds[None, :]).astype(int)

    def search(self, bits_at=None):
        """The first sweep and the rounds, on a line whose bits are read by bits_at."""
        bits_at = bits_at or self.bits_at
        phase = np.array([point for point, _ in blockfit.sweep_plan(self.step, False)]) + 0.01e-12
        bits = bits_at(phase)
        for wanted, aim in blockfit.ROUNDS:
            points = np.array(blockfit.next_round(phase, bits, wanted, aim, self.step))
            if points.size:
                phase, bits = np.concatenate([phase, points]), np.concatenate([bits, bits_at(points)])
        return phase, bits

    def test_thresholds_known_answer(self):
        phase, bits = self.search()
        found = blockfit.search_thresholds(phase, bits)
        truth = (7.5 - np.arange(16) + self.offset) * self.step
        errors = np.abs(found - truth) / self.step
        self.assertTrue(np.all(errors[list(blockfit.MIDDLE_BITS)] <= 0.0625 + 1e-9))
        self.assertTrue(np.all(errors <= 0.125 + 1e-9))
        self.assertAlmostEqual(blockfit.mid_offset(found, self.step), self.offset, delta=0.0625)
        # 37 points, all sixteen halved once and the middle eight once more
        self.assertEqual(phase.size, 37 + 16 + 8)

    def test_thresholds_of_a_wide_code(self):
        # code 0 1.3 D wide: bits 0..7 late by 0.15 D, bits 8..15 early by 0.15 D
        shift = np.where(np.arange(16) <= 7, 0.15, -0.15)
        thresholds = (7.5 - np.arange(16) + shift) * self.step
        phase, bits = self.search(lambda phase: (np.asarray(phase)[:, None] < thresholds[None, :]).astype(int))
        found = blockfit.search_thresholds(phase, bits)
        self.assertAlmostEqual((found[7] - found[8]) / self.step, 1.3, delta=0.125)
        self.assertAlmostEqual(blockfit.mid_offset(found, self.step), 0.0, delta=0.0625)

    def test_either_order_and_sign(self):
        phase, bits = self.search()
        forward = blockfit.search_thresholds(phase, bits)
        backward = blockfit.search_thresholds(phase[::-1], bits[::-1])
        np.testing.assert_array_equal(forward, backward)
        self.offset = -0.3
        phase, bits = self.search()
        self.assertAlmostEqual(blockfit.mid_offset(blockfit.search_thresholds(phase, bits), self.step), -0.3, delta=0.0625)

    def test_swapped_bits_fail(self):
        phase, bits = self.search()
        with self.assertRaises(ValueError):
            blockfit.search_thresholds(phase, bits[:, ::-1])
        with self.assertRaises(ValueError):
            blockfit.mid_offset(((np.arange(16) - 7.5) * self.step).tolist(), self.step)

    def test_sweep_short_of_a_bit_fails(self):
        phase = np.array([point for point, _ in blockfit.sweep_plan(self.step, False)]) / 2
        with self.assertRaises(ValueError):
            blockfit.next_round(phase, self.bits_at(phase), range(16), 0.25, self.step)
        with self.assertRaises(ValueError):
            blockfit.search_thresholds(phase, self.bits_at(phase))

    def test_round_merges_and_skips(self):
        phase = np.array([-0.5, 0.0, 0.5, 1.0]) * self.step
        bits = np.zeros((4, 16), int)
        bits[:, :8] = 1
        # bits 7 and 8 fall between 0 and 0.5 D (two thresholds in one bracket): one point serves both
        bits[:2, 8] = 1
        bits[:2, 9:] = 0
        bits[2:, 7] = 0
        with self.assertRaises(ValueError):
            blockfit.next_round(phase, bits, range(16), 0.25, self.step)
        points = blockfit.next_round(phase, bits, [7, 8], 0.25, self.step)
        self.assertEqual(len(points), 1)
        self.assertAlmostEqual(points[0], 0.25 * self.step)
        self.assertEqual(blockfit.next_round(phase, bits, [7, 8], 0.5, self.step), [])

    def test_least_pulse(self):
        widths = np.array([19, 16.5, 14, 11.5]) * self.step
        reference = np.ones(16, int)
        bits = np.tile(reference, (widths.size, 1))
        bits[widths < 15.5 * self.step, 0] = 0
        self.assertAlmostEqual(blockfit.least_pulse(widths, bits, reference), 16.5 * self.step)
        order = np.arange(widths.size)[::-1]
        self.assertAlmostEqual(blockfit.least_pulse(widths[order], bits[order], reference), 16.5 * self.step)

    def test_least_pulse_needs_both_sides(self):
        widths = np.arange(22, 7, -1) * self.step
        reference = np.ones(16, int)
        with self.assertRaises(ValueError):
            blockfit.least_pulse(widths, np.tile(reference, (widths.size, 1)), reference)
        with self.assertRaises(ValueError):
            blockfit.least_pulse(widths, np.zeros((widths.size, 16), int), reference)

    def test_probe_known_answer(self):
        t = np.arange(0, 36e-9, 1e-12)
        ref_edge = blockfit.FIRST_REF + blockfit.T_REF
        reference = square(t, [blockfit.FIRST_REF + 250e-12, ref_edge + 260e-12], 9e-9)
        divider = square(t, [ref_edge - 1e-9 + 90e-12], 3e-9)
        start = ref_edge - 1e-9 + 120e-12
        tap1 = np.where(t > start, 1.6, 0.0)
        tap13 = np.where(t > start + 12 * 31e-12, 1.6, 0.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "probe.txt")
            write_wrdata(path, t, [reference, divider, tap1, tap13])
            step, latency, delay = blockfit.probe_figures(path, VDD)
        self.assertAlmostEqual(step * 1e12, 31, delta=0.2)
        self.assertAlmostEqual(latency * 1e12, 95, delta=2)
        self.assertAlmostEqual(delay * 1e12, 265, delta=2)

    def test_probe_with_a_missing_edge_fails(self):
        t = np.arange(0, 36e-9, 1e-12)
        flat = np.zeros_like(t)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "probe.txt")
            write_wrdata(path, t, [flat, flat, flat, flat])
            with self.assertRaises(ValueError):
                blockfit.probe_figures(path, VDD)


class Params(unittest.TestCase):
    def test_not_finite_fails(self):
        params = {"refbuf_delay_s": [2e-10, 2.5e-10], "tdc": {"step_s": [3e-11, float("nan")], "pulse_s": [5e-10, 5e-10]}}
        with self.assertRaises(ValueError):
            blockfit.check_params(params)

    def test_negative_delay_fails(self):
        params = {"refbuf_delay_s": [-2e-10, 2.5e-10], "tdc": {"step_s": [3e-11, 3e-11], "pulse_s": [5e-10, 5e-10]}}
        with self.assertRaises(ValueError):
            blockfit.check_params(params)


class Mismatch(unittest.TestCase):
    def kit(self, folder):
        """A model library with a typical section, its mismatch twin that calls a shared one, and the corner's header."""
        combined = pathlib.Path(folder) / "sky130A" / "libs.tech" / "combined"
        (combined / "continuous").mkdir(parents=True)
        (combined / "sky130.lib.spice").write_text(
            ".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/models.spice\n.endl\n"
            ".lib tt_mm\n.param MC_MM_SWITCH=1\n* a comment\n.lib \"sky130.lib.spice\" shared\n.endl\n"
            ".lib shared\n.include 'continuous/models.spice'\n.endl\n")
        header = pathlib.Path(folder) / "header.spice"
        header.write_text("* tt\n.param MC_MM_SWITCH=0\n.include /x/models.spice\n.option seed=1 method=trap\n"
                          ".temp 27\n.param vdd=1.8\n")
        return combined, header

    def corner(self, folder, header, name="tt"):
        corner = type("Corner", (), {})()
        corner.name, corner.header, corner.folder = name, header, pathlib.Path(folder)
        return corner

    def test_header_of_a_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            combined, header = self.kit(folder)
            os.environ["PDK_ROOT"], saved = folder, os.environ.get("PDK_ROOT")
            try:
                text = blockfit.mismatch_header(self.corner(folder, header), 7).read_text().splitlines()
            finally:
                if saved is not None:
                    os.environ["PDK_ROOT"] = saved
            self.assertIn(".param MC_MM_SWITCH=1", text)
            self.assertNotIn(".param MC_MM_SWITCH=0", text)
            self.assertIn(f'.include "{combined / "continuous" / "models.spice"}"', text)
            self.assertIn(".option seed=7 method=trap", text)
            self.assertIn(".temp 27", text)
            self.assertFalse(any("seed=1 " in line for line in text))

    def test_no_section_or_seed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            combined, header = self.kit(folder)
            with self.assertRaises(ValueError):
                blockfit.kit_section(combined / "sky130.lib.spice", "nokit_mm")
            os.environ["PDK_ROOT"], saved = folder, os.environ.get("PDK_ROOT")
            try:
                with self.assertRaises(ValueError):
                    blockfit.mismatch_header(self.corner(folder, header, "nokit"), 3)
                header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
                with self.assertRaises(ValueError):
                    blockfit.mismatch_header(self.corner(folder, header), 3)
            finally:
                if saved is not None:
                    os.environ["PDK_ROOT"] = saved

    def test_recorded_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record.json"
            path.write_text('{"worst": {"seed": 4, "jitter_ps": 9.5}}')
            self.assertEqual(blockfit.recorded_sample(path)[0], 4)
            for text in ('{"worst": {"seed": 0}}', '{"worst": {"seed": "4"}}', '{"best": {}}', "not json"):
                path.write_text(text)
                with self.assertRaises(ValueError):
                    blockfit.recorded_sample(path)
            with self.assertRaises(ValueError):
                blockfit.recorded_sample(pathlib.Path(folder) / "missing.json")


if __name__ == "__main__":
    unittest.main()
