import os
import tempfile
import unittest

import numpy as np

from meas import edges


class Crossings(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 10e-9, 10001)
        self.v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * self.t)

    def test_rising_edges_of_a_sine(self):
        rise = edges.crossings(self.t, self.v, 0.9, "rise")
        # a sine crosses its mean rising at whole periods
        np.testing.assert_allclose(rise, np.arange(1, 10) * 1e-9, atol=1e-13)

    def test_falling_edges_are_half_a_period_later(self):
        fall = edges.crossings(self.t, self.v, 0.9, "fall")
        np.testing.assert_allclose(fall, (np.arange(10) + 0.5) * 1e-9, atol=1e-13)

    def test_interpolates_between_samples(self):
        self.assertAlmostEqual(edges.crossings([0, 1], [0, 2], 0.5)[0], 0.25)
        self.assertAlmostEqual(edges.crossings([0, 1], [2, 0], 0.5, "fall")[0], 0.75)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            edges.crossings([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(ValueError):
            edges.crossings([0, 1], [0, 1], 0.5, "up")


class WrdataReader(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_two_vectors(self):
        path = self.write("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
        t, (a, b) = edges.read_wrdata(path)
        np.testing.assert_allclose(t, [0, 1e-9, 2e-9])
        np.testing.assert_allclose(a, [1, 2, 3])
        np.testing.assert_allclose(b, [5, 6, 7])

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            edges.read_wrdata("/nonexistent/wave.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            edges.read_wrdata(self.write("0 1\n1e-9 oops\n"))
        with self.assertRaises(ValueError):
            edges.read_wrdata(self.write("0 1 2\n1 2 3\n"))
        with self.assertRaises(ValueError):
            edges.read_wrdata(self.write("0 1\n2 2\n1 3\n"))


if __name__ == "__main__":
    unittest.main()
