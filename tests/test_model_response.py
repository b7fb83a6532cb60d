"""Tone sets sized from the loop's error transfer, and the bandwidth and peaking of averaged responses."""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure, response  # noqa: E402


class ErrorTransfer(unittest.TestCase):
    def test_known_answer(self):
        # no delay: L = a (1 + r / (z - 1)) / (z - 1) with a = 0.085 g and r = 1/40
        f = np.array([0.1e6, 1e6, 5e6])
        z = np.exp(2j * np.pi * f * response.T_REF)
        for gain in (0.5, 2.0):
            a = response.DESIGN_GAIN * gain
            expected = 1 / (1 + a * (1 + response.KI_RATIO / (z - 1)) / (z - 1))
            np.testing.assert_allclose(response.error_transfer(f, gain, 0.0), expected, rtol=1e-12)

    def test_high_pass_and_gain(self):
        f = response.tone_frequencies()
        low = np.abs(response.error_transfer(f, 1.0, 1.5))
        self.assertLess(low[0], 0.3)
        self.assertGreater(low[-1], 0.9)
        # twice the gain halves the error at the lowest tone, near enough
        double = np.abs(response.error_transfer(f, 2.0, 1.5))
        self.assertAlmostEqual(low[0] / double[0], 2, delta=0.25)
        with self.assertRaises(ValueError):
            response.error_transfer(f, 0.0, 1.5)


class Tones(unittest.TestCase):
    def test_single_tone_through_the_transfer(self):
        bins = (7,)
        transfer = np.array([0.5 * np.exp(0.3j)])
        wave = response.error_wave([2.0], [0.1], transfer, bins)
        k = np.arange(response.RECORD)
        np.testing.assert_allclose(wave, 1.0 * np.cos(2 * np.pi * 7 * k / response.RECORD + 0.4), atol=1e-12)
        with self.assertRaises(ValueError):
            response.error_wave([2.0, 1.0], [0.1], transfer, bins)

    def test_set_holds_its_peak_over_the_design_range(self):
        amplitudes, phases = response.tone_set(3)
        self.assertEqual(len(amplitudes), len(response.BINS))
        self.assertTrue(np.all(amplitudes == amplitudes[0]))
        f = response.tone_frequencies()
        peaks = [np.max(np.abs(response.error_wave(amplitudes, phases, response.error_transfer(f, gain, delay))))
                 for gain in response.GAINS for delay in response.DELAYS]
        self.assertAlmostEqual(max(peaks), response.PEAK_STEPS, places=9)
        other, other_phases = response.tone_set(4)
        self.assertFalse(np.allclose(phases, other_phases))
        np.testing.assert_array_equal(response.tone_set(3)[1], phases)
        with self.assertRaises(ValueError):
            response.tone_set(3, peak_steps=0.0)

    def test_file_and_modulation_agree(self):
        amplitudes, phases = response.tone_set(1)
        with tempfile.TemporaryDirectory() as folder:
            path = response.write_tones(pathlib.Path(folder) / "tones.txt", amplitudes, phases, 30e-12)
            bins, read, _ = response.read_tones(path)
            applied = response.modulation(path, response.RECORD)
            self.assertEqual(tuple(bins.astype(int)), response.BINS)
            np.testing.assert_allclose(read, amplitudes * 30e-12, rtol=1e-5)
            spectrum = np.abs(np.fft.rfft(applied)) * 2 / response.RECORD
            np.testing.assert_allclose(spectrum[list(response.BINS)], amplitudes * 30e-12, rtol=1e-4)
            path.write_text("5 0.01\n")
            with self.assertRaises(ValueError):
                response.read_tones(path)
            with self.assertRaises(ValueError):
                response.write_tones(path, amplitudes, phases, 0.0)


class Figures(unittest.TestCase):
    def closed_loop(self, gain):
        return 1 - response.error_transfer(response.tone_frequencies(), gain, 1.5)

    def test_known_loop(self):
        # the tones' own H(z) against a fine grid of the same loop
        bandwidth, peaking, gains_db = response.figures([self.closed_loop(1.0)])
        fine = np.geomspace(0.1e6, 4e6, 20000)
        dense = 20 * np.log10(np.abs(1 - response.error_transfer(fine, 1.0, 1.5)))
        self.assertAlmostEqual(bandwidth / fine[np.argmax(dense < -3)], 1, delta=0.03)
        self.assertAlmostEqual(peaking, np.max(gains_db))
        self.assertAlmostEqual(peaking, dense.max(), delta=0.1)
        # twice the gain: a wider loop with less peaking
        wider, flatter, _ = response.figures([self.closed_loop(2.0)])
        self.assertGreater(wider, 1.6 * bandwidth)
        self.assertLess(flatter, peaking)

    def test_realisations_average(self):
        truth = self.closed_loop(1.0)
        error = 0.05 * np.exp(1j * np.arange(len(truth)))
        mean = response.figures([truth + error, truth - error])
        alone = response.figures([truth])
        self.assertAlmostEqual(mean[0], alone[0], places=6)
        self.assertAlmostEqual(mean[1], alone[1], places=9)

    def test_garbled_fails(self):
        truth = self.closed_loop(1.0)
        for bad in ([], [truth[:-1]], [np.where(np.arange(len(truth)) == 3, np.nan, truth)]):
            with self.assertRaises(ValueError):
                response.figures(bad)


class Window(unittest.TestCase):
    def log(self, codes, locks):
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00", "mark pm 0 0.0"]
        for index, (code, lock) in enumerate(zip(codes, locks)):
            lines.append(f"c {index} {20.0 * index:.6f} {20.0 * index + 0.3:.6f} 1.0 {code} {lock} 0 0 24 0 66 1 LOCKED 27.000")
        lines += [f"mark pm_end {len(codes)} 1.0", "end"]
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "run.log"
        path.write_text("\n".join(lines) + "\n")
        return measure.Log(path)

    def test_counts(self):
        log = self.log([0, 3, -8, 1, 8, -4], [1, 1, 1, 0, 1, 1])
        self.assertEqual(response.window_check(log, np.arange(6)), (2, 1, 8))
        log = self.log([0, -4, 2], [1, 1, 1])
        self.assertEqual(response.window_check(log, np.arange(3)), (0, 0, 4))


if __name__ == "__main__":
    unittest.main()
