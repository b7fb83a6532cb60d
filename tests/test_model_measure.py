"""Measurements on the model's run logs."""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.measure import ModelRunError  # noqa: E402

T = 20e-9


class LockTime(unittest.TestCase):
    def test_first_lock_after_start(self):
        times = np.arange(100) * T
        lock = np.zeros(100)
        lock[40:] = 1
        self.assertAlmostEqual(measure.lock_time(10 * T, times, lock), 30 * T, delta=1e-15)

    def test_lock_before_start_is_not_counted(self):
        times = np.arange(100) * T
        lock = np.zeros(100)
        lock[5:8] = 1
        lock[60:] = 1
        self.assertAlmostEqual(measure.lock_time(20 * T, times, lock), 40 * T, delta=1e-15)

    def test_no_lock_fails(self):
        with self.assertRaises(ValueError):
            measure.lock_time(0.0, np.arange(10) * T, np.zeros(10))

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            measure.lock_time(0.0, np.arange(10) * T, np.full(10, 2.0))
        with self.assertRaises(ValueError):
            measure.lock_time(0.0, [0.0, np.nan], [0, 1])
        with self.assertRaises(ValueError):
            measure.lock_time(0.0, [], [])


class LargestPhaseError(unittest.TestCase):
    def setUp(self):
        self.times = np.arange(1000) * T
        self.errors = 20e-12 * np.sin(np.arange(1000) / 30)

    def test_known_peak_of_either_sign(self):
        errors = self.errors.copy()
        errors[500] = -130e-12
        self.assertAlmostEqual(measure.largest_phase_error(errors, 0.0, 1000 * T, self.times), 130e-12, delta=1e-18)
        errors[700] = 140e-12
        self.assertAlmostEqual(measure.largest_phase_error(errors, 0.0, 1000 * T, self.times), 140e-12, delta=1e-18)

    def test_only_the_window_counts(self):
        errors = self.errors.copy()
        errors[10] = 500e-12
        found = measure.largest_phase_error(errors, 100 * T, 1000 * T, self.times)
        self.assertLess(found, 21e-12)

    def test_slipped_cycle_reads_half_a_period(self):
        errors = self.errors.copy()
        errors[300] = np.nan
        self.assertEqual(measure.largest_phase_error(errors, 0.0, 1000 * T, self.times), T / 2)
        errors[300] = np.inf
        with self.assertRaises(ValueError):
            measure.largest_phase_error(errors, 0.0, 1000 * T, self.times)

    def test_run_that_stops_early_fails(self):
        with self.assertRaises(ValueError):
            measure.largest_phase_error(self.errors[:600], 0.0, 1000 * T, self.times[:600])


class LolEvents(unittest.TestCase):
    def test_counts_each_loss(self):
        lock = np.array([1, 1, 0, 0, 0, 1, 1, 0, 1])
        lol = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1])
        self.assertEqual(measure.lol_events(lock, lol), 2)

    def test_steady_lock_has_none(self):
        self.assertEqual(measure.lol_events(np.ones(50), np.zeros(50)), 0)

    def test_window_out_of_lock_fails(self):
        with self.assertRaises(ValueError):
            measure.lol_events(np.array([0, 1, 1]), np.zeros(3))
        with self.assertRaises(ValueError):
            measure.lol_events(np.array([1, 1]), np.array([0, 3]))


class LongestRun(unittest.TestCase):
    def test_runs(self):
        self.assertEqual(measure.longest_run([0, 1, 1, 0, 1, 1, 1, 0]), 3)
        self.assertEqual(measure.longest_run([1, 1, 1, 0, 1, 1]), 3)
        self.assertEqual(measure.longest_run([0, 0]), 0)
        self.assertEqual(measure.longest_run([]), 0)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            measure.longest_run([0, 2])
        with self.assertRaises(ValueError):
            measure.longest_run([0, np.nan])


def periodic_filter(signal, record, transfer):
    """Apply a transfer function to a signal made of whole periods of `record`."""
    blocks = signal.reshape(-1, record)
    spectrum = np.fft.rfft(blocks, axis=1) * transfer(np.fft.rfftfreq(record, T))
    return np.fft.irfft(spectrum, n=record, axis=1).ravel()


class ToneResponse(unittest.TestCase):
    record = 256
    bins = np.array([3, 5, 11, 17, 29, 41])

    def modulation(self, records=6):
        index = np.arange(records * self.record)
        phases = np.linspace(0, 2, self.bins.size)
        return sum(10e-12 * np.cos(2 * np.pi * b * index / self.record + p) for b, p in zip(self.bins, phases))

    def test_known_transfer(self):
        modulation = self.modulation()

        def lowpass(f):
            return 1 / (1 + 1j * f / 1e6)

        response = periodic_filter(modulation, self.record, lowpass)
        found = measure.tone_response(modulation, response, self.record, self.bins)
        expected = lowpass(self.bins / (self.record * T))
        np.testing.assert_allclose(found, expected, rtol=1e-9)

    def test_half_and_inverted(self):
        modulation = self.modulation()
        found = measure.tone_response(modulation, -0.5 * modulation, self.record, self.bins)
        np.testing.assert_allclose(found, -0.5, rtol=1e-9)

    def test_part_record_fails(self):
        modulation = self.modulation()
        with self.assertRaises(ValueError):
            measure.tone_response(modulation[:-10], modulation[:-10], self.record, self.bins)

    def test_garbled_fails(self):
        modulation = self.modulation()
        response = modulation.copy()
        response[100] = np.nan
        with self.assertRaises(ValueError):
            measure.tone_response(modulation, response, self.record, self.bins)
        with self.assertRaises(ValueError):
            measure.tone_response(modulation, modulation, self.record, [3, 3])
        with self.assertRaises(ValueError):
            measure.tone_response(modulation, modulation, self.record, [200])


def second_order(f, natural, damping):
    s = 2j * np.pi * f
    w = 2 * np.pi * natural
    return (2 * damping * w * s + w**2) / (s**2 + 2 * damping * w * s + w**2)


class Bandwidth(unittest.TestCase):
    frequencies = np.geomspace(0.05e6, 5e6, 40)

    def test_first_order(self):
        gains = 20 * np.log10(np.abs(1 / (1 + 1j * self.frequencies / 1.2e6)))
        bw, peaking = measure.bandwidth(self.frequencies, gains)
        self.assertAlmostEqual(bw / 1.2e6, 1.0, delta=0.02)
        self.assertLess(abs(peaking), 0.05)

    def test_second_order_with_peaking(self):
        fine = np.geomspace(1e3, 1e8, 200001)
        exact = 20 * np.log10(np.abs(second_order(fine, 0.5e6, 0.5)))
        exact_bw = fine[np.nonzero(exact < -3)[0][0]]
        gains = 20 * np.log10(np.abs(second_order(self.frequencies, 0.5e6, 0.5)))
        bw, peaking = measure.bandwidth(self.frequencies, gains)
        self.assertAlmostEqual(bw / exact_bw, 1.0, delta=0.03)
        self.assertAlmostEqual(peaking, exact.max(), delta=0.1)
        self.assertGreater(peaking, 1.0)

    def test_out_of_range_fails(self):
        gains = 20 * np.log10(np.abs(1 / (1 + 1j * self.frequencies / 1e9)))
        with self.assertRaises(ValueError):
            measure.bandwidth(self.frequencies, gains)
        gains = 20 * np.log10(np.abs(1 / (1 + 1j * self.frequencies / 1e3)))
        with self.assertRaises(ValueError):
            measure.bandwidth(self.frequencies, gains)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            measure.bandwidth(self.frequencies[::-1], np.zeros(40))
        with self.assertRaises(ValueError):
            measure.bandwidth([1e6], [0.0])


class IntegratedJitter(unittest.TestCase):
    samples = 32768

    def test_tone_inside_band(self):
        index = np.arange(self.samples)
        tone = 10e-12 * np.sin(2 * np.pi * 1e6 * index * T)
        self.assertAlmostEqual(measure.integrated_jitter(tone, T, 10e3, 25e6) / (10e-12 / math.sqrt(2)), 1.0,
                               delta=0.02)

    def test_tone_below_band(self):
        index = np.arange(self.samples)
        tone = 10e-12 * np.sin(2 * np.pi * 1.5e3 * index * T)
        self.assertLess(measure.integrated_jitter(tone, T, 10e3, 25e6), 0.5e-12)

    def test_white_noise(self):
        noise = np.random.default_rng(3).normal(0, 5e-12, self.samples)
        self.assertAlmostEqual(measure.integrated_jitter(noise, T, 10e3, 25e6) / 5e-12, 1.0, delta=0.03)
        half = measure.integrated_jitter(noise, T, 12.5e6, 25e6)
        self.assertAlmostEqual(half / (5e-12 / math.sqrt(2)), 1.0, delta=0.03)

    def test_frequency_offset_is_no_jitter(self):
        ramp = 1e-15 * np.arange(self.samples)
        self.assertLess(measure.integrated_jitter(ramp, T, 10e3, 25e6), 1e-16)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            measure.integrated_jitter(np.zeros(1000), T, 10e3, 25e6)
        noise = np.zeros(self.samples)
        noise[5] = np.inf
        with self.assertRaises(ValueError):
            measure.integrated_jitter(noise, T, 10e3, 25e6)
        with self.assertRaises(ValueError):
            measure.integrated_jitter(np.zeros(self.samples), T, 10e3, 50e6)


class Worst(unittest.TestCase):
    def test_bandwidth_nearest_a_limit_both_orders(self):
        self.assertEqual(measure.worst_bandwidth([0.9e6, 1.5e6, 1.0e6], 0.6e6, 1.6e6), 1.5e6)
        self.assertEqual(measure.worst_bandwidth([1.0e6, 1.5e6, 0.9e6], 0.6e6, 1.6e6), 1.5e6)
        self.assertEqual(measure.worst_bandwidth([0.65e6, 1.3e6], 0.6e6, 1.6e6), 0.65e6)
        self.assertEqual(measure.worst_bandwidth([1.3e6, 0.65e6], 0.6e6, 1.6e6), 0.65e6)

    def test_ratio_farthest_from_one_both_orders(self):
        self.assertEqual(measure.worst_ratio([0.8, 1.1]), 0.8)
        self.assertEqual(measure.worst_ratio([1.1, 0.8]), 0.8)
        self.assertEqual(measure.worst_ratio([0.9, 1.2]), 1.2)
        self.assertEqual(measure.worst_ratio([1.2, 0.9]), 1.2)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            measure.worst_ratio([1.0, -1.0])
        with self.assertRaises(ValueError):
            measure.worst_bandwidth([], 0.6e6, 1.6e6)


GOOD_LOG = """run auto ndiv 24 seed 1 noise 1 temp 27.00
mark reset 2 42.2500
c 0 2.000000 2.250000 nan 8 0 0 0 16 0 64 0 IDLE 27.000
c 1 22.000000 22.250000 -3.500 0 1 0 0 24 0 66 1 LOCKED 27.000
mark lock 1 22.2600
gain lock 0.0859 0.00215 1.7e6 1.2e9 3.04e-11 27.000
mark end 2 42.2600
end
"""


class LogFile(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_reads_a_whole_log(self):
        log = measure.Log(self.write(GOOD_LOG))
        self.assertEqual(list(log.cycles["lock"]), [0, 1])
        self.assertTrue(math.isnan(log.cycles["error_ps"][0]))
        self.assertEqual(log.cycles["error_ps"][1], -3.5)
        cycle, when = log.mark("lock")
        self.assertEqual(cycle, 1)
        self.assertAlmostEqual(when, 22.26e-9, delta=1e-18)
        self.assertEqual(log.gains["lock"]["kf_hz"], 1.7e6)

    def test_run_that_stops_early_fails(self):
        with self.assertRaises(ModelRunError):
            measure.Log(self.write(GOOD_LOG.replace("end\n", "")))

    def test_garbled_line_fails(self):
        with self.assertRaises(ModelRunError):
            measure.Log(self.write(GOOD_LOG.replace("-3.500 0 1", "-3.500 x 1")))
        with self.assertRaises(ModelRunError):
            measure.Log(self.write(GOOD_LOG.replace("LOCKED 27.000", "LOCKED")))

    def test_assertion_and_timeout_fail(self):
        with self.assertRaises(ModelRunError):
            measure.Log(self.write(GOOD_LOG + "assert divider_window 900.0 input 1.5 GHz\n"))
        with self.assertRaises(ModelRunError):
            measure.Log(self.write(GOOD_LOG + "timeout 1000.0\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(ModelRunError):
            measure.Log("/nonexistent/run.log")


if __name__ == "__main__":
    unittest.main()
