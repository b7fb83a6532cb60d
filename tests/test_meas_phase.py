import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from meas import phase

PERIOD = 20e-9


def clock(t, edges, vdd, high=PERIOD / 2, rise=100e-12):
    """Square wave with linear ramps, crossing vdd/2 half a ramp after each edge."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / rise, 0, 1) - np.clip((t - edge - high) / rise, 0, 1)
    return vdd * v


def write_wrdata(test, t, vectors):
    handle, path = tempfile.mkstemp(suffix=".txt")
    with os.fdopen(handle, "w") as stream:
        np.savetxt(stream, np.column_stack([column for v in vectors for column in (t, v)]))
    test.addCleanup(os.remove, path)
    return path


class PhaseErrors(unittest.TestCase):
    def setUp(self):
        self.ref = np.arange(1, 21) * PERIOD

    def test_late_divider_is_positive(self):
        times, errors = phase.phase_errors(self.ref, self.ref + 150e-12, PERIOD)
        np.testing.assert_allclose(times, self.ref)
        np.testing.assert_allclose(errors, 150e-12, rtol=1e-9)

    def test_swapping_the_clocks_flips_the_sign(self):
        _, errors = phase.phase_errors(self.ref + 150e-12, self.ref, PERIOD)
        np.testing.assert_allclose(errors, -150e-12, rtol=1e-9)

    def test_each_cycle_pairs_with_its_own_edge(self):
        # errors up to 0.45 period either way still pair with the nearest edge
        offsets = np.linspace(-0.45, 0.45, self.ref.size) * PERIOD
        _, errors = phase.phase_errors(self.ref, self.ref + offsets, PERIOD)
        np.testing.assert_allclose(errors, offsets, atol=1e-18)

    def test_reference_edges_past_the_divider_run_are_skipped(self):
        div = self.ref[5:15] + 1e-9
        times, errors = phase.phase_errors(self.ref, div, PERIOD)
        np.testing.assert_allclose(times, self.ref[5:15])
        np.testing.assert_allclose(errors, 1e-9, rtol=1e-9)

    def test_missing_divider_edge_inside_the_run_fails(self):
        div = np.delete(self.ref + 1e-9, 8)
        with self.assertRaises(ValueError):
            phase.phase_errors(self.ref, div, PERIOD)

    def test_divider_at_half_the_rate_fails(self):
        with self.assertRaises(ValueError):
            phase.phase_errors(self.ref, self.ref[::2], PERIOD)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            phase.phase_errors(self.ref, [], PERIOD)
        with self.assertRaises(ValueError):
            phase.phase_errors(self.ref[::-1], self.ref, PERIOD)
        with self.assertRaises(ValueError):
            phase.phase_errors(np.append(self.ref, np.nan), self.ref, PERIOD)
        with self.assertRaises(ValueError):
            phase.phase_errors(self.ref, self.ref, 0.0)


class SettlingTime(unittest.TestCase):
    def setUp(self):
        self.times = np.arange(10.0)

    def test_settles_after_the_last_excursion_either_size(self):
        # a large early excursion and a small late one, then the reverse
        errors = np.array([0, 9, 0, 0, 2, 0, 0, 0, 0, 0.5])
        self.assertEqual(phase.settling_time(self.times, errors, 1.0, 0.0), 5.0)
        errors = np.array([0, 2, 0, 0, 9, 0, 0, 0, 0, 0.5])
        self.assertEqual(phase.settling_time(self.times, errors, 1.0, 0.0), 5.0)
        self.assertEqual(phase.settling_time(self.times, -errors, 1.0, 0.0), 5.0)

    def test_band_edge_counts_as_inside(self):
        errors = np.array([5, 1, 1, -1, 1, 1, 1, 1, 1, 1])
        self.assertEqual(phase.settling_time(self.times, errors, 1.0, 0.0), 1.0)

    def test_starts_at_after(self):
        errors = np.zeros(10)
        self.assertEqual(phase.settling_time(self.times, errors, 1.0, 3.5), 4.0)
        errors[2] = 5
        self.assertEqual(phase.settling_time(self.times, errors, 1.0, 3.5), 4.0)

    def test_never_settled_is_none(self):
        errors = np.zeros(10)
        errors[-1] = 3
        self.assertIsNone(phase.settling_time(self.times, errors, 1.0, 0.0))
        self.assertIsNone(phase.settling_time(self.times, np.zeros(10), 1.0, 20.0))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            phase.settling_time(self.times, np.zeros(9), 1.0, 0.0)
        with self.assertRaises(ValueError):
            phase.settling_time(self.times, np.zeros(10), 0.0, 0.0)
        with self.assertRaises(ValueError):
            phase.settling_time(self.times, np.full(10, np.nan), 1.0, 0.0)


class CommandLine(unittest.TestCase):
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = phase.main(argv)
        return status, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def loop_file(self, errors):
        ref = np.arange(1, len(errors) + 1) * PERIOD
        t = np.arange(0, (len(errors) + 1.5) * PERIOD, 10e-12)
        return write_wrdata(self, t, [clock(t, ref, 1.8), clock(t, ref + errors, 1.8)])

    def test_decaying_error(self):
        errors = 2e-9 * 0.7 ** np.arange(40)
        status, figures = self.run_main([self.loop_file(errors), "--vdd", "1.8", "--band", "10e-12"])
        self.assertEqual(status, 0)
        first = int(np.argmax(errors <= 10e-12))
        self.assertEqual(int(figures["cycles"]), 40)
        self.assertAlmostEqual(float(figures["settling_us"]), ((first + 1) * PERIOD + 50e-12) * 1e6, places=6)
        self.assertAlmostEqual(float(figures["phase_error_final_ps"]), errors[-1] * 1e12, places=2)
        self.assertAlmostEqual(float(figures["phase_error_settled_max_ps"]), errors[first] * 1e12, places=2)

    def test_unsettled_run_fails(self):
        errors = np.full(30, 200e-12)
        status, _ = self.run_main([self.loop_file(errors), "--vdd", "1.8", "--band", "10e-12"])
        self.assertNotEqual(status, 0)

    def test_missing_or_garbled_file_fails(self):
        status, _ = self.run_main(["/nonexistent/loop.txt", "--vdd", "1.8", "--band", "10e-12"])
        self.assertNotEqual(status, 0)
        t = np.linspace(0, 1e-6, 100)
        status, _ = self.run_main([write_wrdata(self, t, [t]), "--vdd", "1.8", "--band", "10e-12"])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()


class MeanFrequency(unittest.TestCase):
    def test_known_clock(self):
        edges = np.arange(200) / 1.2e9 + 0.3e-9
        self.assertAlmostEqual(phase.mean_frequency(edges, 10e-9, 50e-9) / 1.2e9, 1.0, places=9)

    def test_faster_half_reads_faster_either_order(self):
        slow, fast = 1.0e9, 1.2e9
        first = np.arange(100) / slow
        second = first[-1] + np.arange(1, 121) / fast
        edges = np.concatenate((first, second))
        self.assertAlmostEqual(phase.mean_frequency(edges, 5e-9, 95e-9) / slow, 1.0, places=9)
        self.assertAlmostEqual(phase.mean_frequency(edges, 105e-9, 195e-9) / fast, 1.0, places=9)
        first = np.arange(120) / fast
        second = first[-1] + np.arange(1, 101) / slow
        edges = np.concatenate((first, second))
        self.assertAlmostEqual(phase.mean_frequency(edges, 5e-9, 95e-9) / fast, 1.0, places=9)
        self.assertAlmostEqual(phase.mean_frequency(edges, 105e-9, 195e-9) / slow, 1.0, places=9)

    def test_bad_input_fails(self):
        edges = np.arange(100) / 1e9
        for args in ((edges, 50e-9, 10e-9), (edges, 10e-9, 10.5e-9), (edges, 50e-9, 200e-9), ([], 0, 1e-9),
                     (edges[::-1], 10e-9, 50e-9), (np.append(edges, np.nan), 10e-9, 50e-9)):
            with self.assertRaises(ValueError):
                phase.mean_frequency(*args)
