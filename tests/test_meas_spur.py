import contextlib
import io
import math
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from meas import spur

F_REF = 50e6
F_OUT = 1.2e9


def modulated_edges(cycles, tones=(), deviation=0.0, f_out=F_OUT):
    """Rising edges of a clock with phase tones (TIE amplitude in s, harmonic) and FM at f_ref."""
    count = np.arange(round(cycles * f_out / F_REF) + 1)
    t = count / f_out
    for _ in range(6):
        tie = sum(amplitude * np.sin(2 * math.pi * harmonic * F_REF * t + 0.3) for amplitude, harmonic in tones)
        fm = deviation / F_REF * np.sin(2 * math.pi * F_REF * t) / (2 * math.pi * f_out)
        t = count / f_out + tie - fm
    return t


def expected_dbc(tie_amplitude, f_out=F_OUT):
    return 20 * math.log10(2 * math.pi * f_out * tie_amplitude / 2)


class RefSpur(unittest.TestCase):
    def test_one_picosecond_at_the_reference(self):
        edges = modulated_edges(40, tones=[(1e-12, 1)])
        self.assertAlmostEqual(expected_dbc(1e-12), -48.47, places=2)
        self.assertAlmostEqual(spur.ref_spur_dbc(edges, F_REF, 0, 40 / F_REF), -48.47, delta=0.2)

    def test_window_is_cut_to_whole_reference_periods(self):
        edges = modulated_edges(40, tones=[(1e-12, 1)], f_out=F_OUT * 1.0001)
        dbc = spur.ref_spur_dbc(edges, F_REF, 3.3e-9, 3.3e-9 + 30.6 / F_REF)
        self.assertAlmostEqual(dbc, expected_dbc(1e-12, F_OUT * 1.0001), delta=0.2)

    def test_clean_clock_is_very_low(self):
        self.assertLess(spur.ref_spur_dbc(modulated_edges(40), F_REF, 0, 40 / F_REF), -150)

    def test_frequency_modulation(self):
        edges = modulated_edges(40, deviation=1e6)
        self.assertAlmostEqual(spur.ref_spur_dbc(edges, F_REF, 0, 40 / F_REF),
                               20 * math.log10(1e6 / (2 * F_REF)), delta=0.2)

    def test_largest_harmonic_is_reported_either_order(self):
        for small, large in ((1, 2), (2, 1)):
            edges = modulated_edges(40, tones=[(1e-12, small), (3e-12, large)])
            lines = spur.spur_lines_dbc(edges, F_REF, 0, 40 / F_REF)
            self.assertEqual(len(lines), 3)
            self.assertAlmostEqual(lines[small - 1], expected_dbc(1e-12), delta=0.2)
            self.assertAlmostEqual(lines[large - 1], expected_dbc(3e-12), delta=0.2)
            self.assertLess(lines[2], -150)
            self.assertAlmostEqual(spur.ref_spur_dbc(edges, F_REF, 0, 40 / F_REF), expected_dbc(3e-12), delta=0.2)

    def test_quadratic_trend_removes_a_steady_period_drift(self):
        # eight reference periods with the period drifting by 1%
        count = np.arange(round(8 * F_OUT / F_REF) + 1)
        drift = 1e-2 / F_OUT / count[-1]
        base = count / F_OUT + 0.5 * drift * count ** 2
        tone = 1e-12 * np.sin(2 * math.pi * F_REF * base + 0.3)
        edges = base + tone
        with_trend = spur.ref_spur_dbc(edges, F_REF, 0, 8 / F_REF, trend=2)
        self.assertAlmostEqual(with_trend, expected_dbc(1e-12), delta=0.3)
        self.assertGreater(spur.ref_spur_dbc(edges, F_REF, 0, 8 / F_REF), with_trend + 6)
        self.assertLess(spur.ref_spur_dbc(base, F_REF, 0, 8 / F_REF, trend=2), -120)

    def test_trend_other_than_one_or_two_fails(self):
        edges = modulated_edges(40)
        for trend in (0, 3, 1.5):
            with self.assertRaises(ValueError):
                spur.ref_spur_dbc(edges, F_REF, 0, 40 / F_REF, trend=trend)

    def test_bad_input_fails(self):
        edges = modulated_edges(10, tones=[(1e-12, 1)])
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(edges, F_REF, 0, 0.5 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(edges, F_REF, 20 / F_REF, 30 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(np.delete(edges, 100), F_REF, 0, 10 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(np.append(edges, np.nan), F_REF, 0, 10 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(edges[::-1], F_REF, 0, 10 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(edges, -F_REF, 0, 10 / F_REF)
        with self.assertRaises(ValueError):
            spur.ref_spur_dbc(edges, F_REF, 0, 10 / F_REF, harmonics=20)


def toned_edges(cycles, tones, f_out=F_OUT):
    """Rising edges of a clock with time-error tones (amplitude in s, frequency in Hz)."""
    count = np.arange(round(cycles * f_out / F_REF) + 1)
    t = count / f_out
    for _ in range(6):
        t = count / f_out + sum(amplitude * np.sin(2 * math.pi * frequency * t + 0.3) for amplitude, frequency in tones)
    return t


class NearTones(unittest.TestCase):
    window = (0.0, 256 / F_REF)

    def test_a_tone_off_the_reference_reads_in_full(self):
        for frequency in (50e6, 50.2e6, 49.61e6, 50.9e6):
            with self.subTest(frequency=frequency):
                edges = toned_edges(260, [(1e-12, frequency)])
                lines = spur.near_tones_dbc(edges, F_REF, *self.window)
                self.assertAlmostEqual(lines[0], expected_dbc(1e-12), delta=0.1)
                self.assertLess(lines[1], -100)

    def test_half_the_time_error_is_six_db_lower(self):
        full = spur.near_tone_dbc(toned_edges(260, [(2e-12, 50.3e6)]), F_REF, *self.window)[0]
        half = spur.near_tone_dbc(toned_edges(260, [(1e-12, 50.3e6)]), F_REF, *self.window)[0]
        self.assertAlmostEqual(full - half, 20 * math.log10(2), delta=0.05)

    def test_a_tone_outside_the_span_is_left_out(self):
        edges = toned_edges(260, [(1e-12, 50.2e6), (10e-12, 53e6)])
        self.assertAlmostEqual(spur.near_tones_dbc(edges, F_REF, *self.window)[0], expected_dbc(1e-12), delta=0.1)

    def test_largest_harmonic_either_order(self):
        for small, large in ((1, 2), (2, 1)):
            edges = toned_edges(260, [(1e-12, small * F_REF + 0.2e6), (3e-12, large * F_REF - 0.3e6)])
            dbc, harmonic = spur.near_tone_dbc(edges, F_REF, *self.window)
            self.assertEqual(harmonic, large)
            self.assertAlmostEqual(dbc, expected_dbc(3e-12), delta=0.1)

    def test_clean_clock_is_very_low(self):
        self.assertLess(spur.near_tone_dbc(toned_edges(260, []), F_REF, *self.window)[0], -150)

    def test_bad_input_fails(self):
        edges = toned_edges(260, [(1e-12, 50.2e6)])
        cases = [
            (edges, F_REF, 0.0, 40 / F_REF),            # too short to resolve the span
            (edges, F_REF, 100 / F_REF, 356 / F_REF),   # edges stop part-way
            (np.delete(edges, 500), F_REF, *self.window),
            (np.append(edges[:-1], np.nan), F_REF, *self.window),
            (edges[::-1], F_REF, *self.window),
            (edges, -F_REF, *self.window),
            (edges, F_REF, 0.0, math.inf),
        ]
        for args in cases:
            with self.assertRaises(ValueError):
                spur.near_tones_dbc(*args)
        with self.assertRaises(ValueError):
            spur.near_tones_dbc(edges, F_REF, *self.window, span=30e6)
        with self.assertRaises(ValueError):
            spur.near_tones_dbc(edges, F_REF, *self.window, harmonics=13)

    def test_a_tone_that_is_not_finite_fails(self):
        edges = toned_edges(260, [(1e-12, 50.2e6)])
        with mock.patch.object(spur, "near_tones_dbc", return_value=np.array([-60.0, math.nan, -70.0])):
            with self.assertRaises(ValueError):
                spur.near_tone_dbc(edges, F_REF, *self.window)


class NotFinite(unittest.TestCase):
    def test_a_line_that_is_not_finite_fails(self):
        edges = modulated_edges(10, tones=[(1e-12, 1)])
        for bad in (-math.inf, math.nan, math.inf):
            with mock.patch.object(spur, "spur_lines_dbc", return_value=np.array([-60.0, bad, -70.0])):
                with self.assertRaises(ValueError):
                    spur.ref_spur_dbc(edges, F_REF, 0, 10 / F_REF)


class CommandLine(unittest.TestCase):
    def clock_file(self, edges, stop):
        t = np.arange(0, stop, 10e-12)
        period = 1 / F_OUT
        v = np.zeros_like(t)
        for edge in edges:
            v += np.clip((t - edge) / 100e-12, 0, 1) - np.clip((t - edge - period / 2) / 100e-12, 0, 1)
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            np.savetxt(stream, np.column_stack([t, 1.8 * v]))
        self.addCleanup(os.remove, path)
        return path

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = spur.main(argv)
        return status, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_spur_of_a_waveform(self):
        path = self.clock_file(modulated_edges(12, tones=[(1e-12, 1)]), 12 / F_REF)
        status, figures = self.run_main([path, "--vdd", "1.8", "--start", "20e-9", "--stop", "220e-9"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["spur_dbc"]), -48.47, delta=0.2)
        self.assertEqual(figures["spur_dbc"], figures["spur_h1_dbc"])

    def test_missing_or_short_input_fails(self):
        status, _ = self.run_main(["/nonexistent/out.txt", "--vdd", "1.8", "--start", "0", "--stop", "1e-6"])
        self.assertNotEqual(status, 0)
        path = self.clock_file(modulated_edges(4), 4 / F_REF)
        status, _ = self.run_main([path, "--vdd", "1.8", "--start", "0", "--stop", "1e-6"])
        self.assertNotEqual(status, 0)
        status, _ = self.run_main([path, "--vdd", "1.8", "--start", "0", "--stop", "5e-9"])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
