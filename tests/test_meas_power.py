import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from meas import power


class WindowMean(unittest.TestCase):
    def test_ramp_between_samples(self):
        t = np.array([0.0, 1.0, 2.0, 4.0])
        # the mean of t over [0.5, 3] is 1.75
        self.assertAlmostEqual(power.window_mean(t, t, 0.5, 3.0), 1.75, places=12)
        self.assertAlmostEqual(power.window_mean(t, 2 * t, 0.5, 3.0), 3.5, places=12)


class AveragePower(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 1e-6, 101)

    def test_source_current_is_negative_when_delivering(self):
        current = np.full_like(self.t, -10e-3)
        self.assertAlmostEqual(power.average_power_mw(self.t, current, 1.8, 0, 1e-6), 18.0, places=9)
        self.assertAlmostEqual(power.average_power_mw(self.t, current, 1.8, 0, 1e-6, sign=1), -18.0, places=9)

    def test_current_into_the_circuit_with_positive_sign(self):
        current = np.full_like(self.t, 10e-3)
        self.assertAlmostEqual(power.average_power_mw(self.t, current, 1.8, 0, 1e-6, sign=1), 18.0, places=9)
        self.assertAlmostEqual(power.average_power_mw(self.t, current, 1.8, 0, 1e-6), -18.0, places=9)

    def test_window_ends_between_samples(self):
        # -20 mA ramp, so the mean over [0.255, 0.755] us is the value at 0.505 us
        current = -20e-3 * self.t / 1e-6
        expected = 1.8 * 20e-3 * 0.505 * 1e3
        self.assertAlmostEqual(power.average_power_mw(self.t, current, 1.8, 0.255e-6, 0.755e-6), expected, places=9)

    def test_uneven_samples_are_weighted_by_time(self):
        # dense samples during a short 100 mA pulse must not count more than its length
        t = np.concatenate(([0], np.linspace(1e-9, 2e-9, 50), [3e-9, 100e-9]))
        current = np.where((t >= 1e-9) & (t <= 2e-9), -100e-3, 0.0)
        charge = 100e-3 * (1e-9 + 3e-9) / 2
        expected = 1.8 * charge / 100e-9 * 1e3
        self.assertAlmostEqual(power.average_power_mw(t, current, 1.8, 0, 100e-9), expected, places=9)

    def test_supply_waveform(self):
        current = np.full_like(self.t, -10e-3)
        vdd = np.where(self.t < 0.5e-6, 1.8, 1.7)
        self.assertAlmostEqual(power.average_power_mw(self.t, current, vdd, 0.6e-6, 1e-6), 17.0, places=9)

    def test_bad_input_fails(self):
        current = np.full_like(self.t, -10e-3)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, current, 1.8, 0.5e-6, 0.5e-6)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, current, 1.8, 0, 2e-6)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, current[:-1], 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, np.append(current[:-1], np.nan), 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, current, 1.8, 0, 1e-6, sign=2)
        with self.assertRaises(ValueError):
            power.average_power_mw(self.t, current, np.ones(5), 0, 1e-6)


class SupplyPower(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 1e-6, 101)

    def test_two_supplies_add(self):
        ring = np.full_like(self.t, -3e-3)
        rest = np.full_like(self.t, -2e-3)
        total, each = power.supply_power_mw(self.t, [ring, rest], 1.8, 0, 1e-6)
        self.assertAlmostEqual(total, 9.0, places=9)
        self.assertAlmostEqual(each[0], 5.4, places=9)
        self.assertAlmostEqual(each[1], 3.6, places=9)
        total, each = power.supply_power_mw(self.t, [rest, ring], 1.8, 0, 1e-6)
        self.assertAlmostEqual(total, 9.0, places=9)
        self.assertAlmostEqual(each[0], 3.6, places=9)

    def test_wrong_sign_or_no_power_fails(self):
        ring = np.full_like(self.t, -3e-3)
        with self.assertRaises(ValueError):
            power.supply_power_mw(self.t, [ring, -ring], 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.supply_power_mw(self.t, [-ring], 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.supply_power_mw(self.t, [ring, np.zeros_like(self.t)], 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.supply_power_mw(self.t, [], 1.8, 0, 1e-6)
        with self.assertRaises(ValueError):
            power.supply_power_mw(self.t, [np.append(ring[:-1], np.inf)], 1.8, 0, 1e-6)


class CommandLine(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = power.main(argv)
        return status, out.getvalue()

    def test_power_of_a_file(self):
        path = self.write("0 -0.01\n1e-6 -0.01\n2e-6 -0.03\n")
        status, out = self.run_main([path, "--vdd", "1.8", "--start", "0", "--stop", "2e-6"])
        self.assertEqual(status, 0)
        self.assertEqual(out, "power_mw = 27\n")
        # read with the wrong sign the supply seems to take power back, which fails
        status, out = self.run_main([path, "--vdd", "1.8", "--start", "0", "--stop", "1e-6", "--sign", "1"])
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")

    def test_missing_or_garbled_file_fails(self):
        args = ["--vdd", "1.8", "--start", "0", "--stop", "1e-6"]
        self.assertNotEqual(self.run_main(["/nonexistent/supply.txt"] + args)[0], 0)
        self.assertNotEqual(self.run_main([self.write("0 -0.01\n1e-6 nan\n")] + args)[0], 0)
        self.assertNotEqual(self.run_main([self.write("0 -0.01\n0.5e-6 -0.01\n")] + args)[0], 0)


if __name__ == "__main__":
    unittest.main()
