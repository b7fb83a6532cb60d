"""The model's spur sweep and step pair: their arithmetic, without a model run."""

import json
import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import pair, spur  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def tt():
    return json.loads((CASES / "model_tt.json").read_text())


class Dither(unittest.TestCase):
    units = (0.27, 0.29, 0.48)

    def test_levels_of_each_pair(self):
        d0, d1, d2 = self.units
        for fraction, expected in ((0.0, 0.0), (0.125, d0 / 2), (0.25, d0), (0.375, d0 + d1 / 2),
                                   (0.5, d2), (0.625, d2 + d0 / 2), (0.75, d0 + d2), (0.875, d0 + d2 + d1 / 2)):
            with self.subTest(fraction=fraction):
                self.assertAlmostEqual(spur.dither_mean(self.units, fraction), expected, places=12)

    def test_swapped_quarters_swap_the_pairs_they_serve(self):
        swapped = (0.29, 0.27, 0.48)
        self.assertAlmostEqual(spur.dither_mean(swapped, 0.25), 0.29, places=12)
        self.assertAlmostEqual(spur.dither_mean(self.units, 0.25), 0.27, places=12)

    def test_fraction_outside_fails(self):
        for fraction in (-0.01, 1.0, math.nan):
            with self.assertRaises(ValueError):
                spur.dither_mean(self.units, fraction)


class BandUnits(unittest.TestCase):
    def test_linear_between_the_curve_bands_and_held_outside(self):
        params = tt()
        curve = params["dco"]["fine_curve"][0][0]
        params["dco"]["curve_bands"] = [16, 31]
        params["dco"]["fine_curve"] = [[curve, curve]] * 2
        params["dco"]["dither_lsb"] = [[[0.3, 0.3, 0.6], [0.15, 0.18, 0.3]]] * 2
        self.assertEqual(spur.band_units(params, 16, 27), [0.3, 0.3, 0.6])
        self.assertEqual(spur.band_units(params, 31, 27), [0.15, 0.18, 0.3])
        np.testing.assert_allclose(spur.band_units(params, 26, 27), [0.2, 0.22, 0.4], rtol=1e-12)
        self.assertEqual(spur.band_units(params, 4, 27), [0.3, 0.3, 0.6])
        params["dco"]["dither_lsb"] = [[[0.15, 0.18, 0.3], [0.3, 0.3, 0.6]]] * 2
        np.testing.assert_allclose(spur.band_units(params, 26, 27), [0.25, 0.26, 0.5], rtol=1e-12)

    def test_linear_in_temperature(self):
        params = tt()
        params["dco"]["dither_lsb"] = [[[0.2, 0.2, 0.4]], [[0.3, 0.4, 0.5]]]
        self.assertEqual(spur.band_units(params, 20, -40), [0.2, 0.2, 0.4])
        np.testing.assert_allclose(spur.band_units(params, 20, 42.5), [0.25, 0.3, 0.45], rtol=1e-12)
        np.testing.assert_allclose(spur.band_units(params, 20, 125), [0.3, 0.4, 0.5], rtol=1e-12)


class LockPoint(unittest.TestCase):
    def test_word_frequency_steps_by_the_fine_curve(self):
        params = tt()
        band = spur.nearest_band(params, 1.2e9, 27)
        code = spur.lock_code(params, band, 1.2e9, 27)
        low = spur.word_frequency(params, band, code, 27)
        high = spur.word_frequency(params, band, code + 1, 27)
        self.assertLessEqual(low, 1.2e9)
        self.assertGreater(high, low)
        self.assertTrue(1.0e6 < high - low < 3.0e6)

    def test_lock_word_puts_the_model_on_the_target(self):
        params = tt()
        band = spur.nearest_band(params, 1.2e9, 27)
        word = pair.lock_word(params, band, 24, 27) / spur.FRACTIONS
        below = spur.word_frequency(params, band, word, 27)
        above = spur.word_frequency(params, band, word + 1 / spur.FRACTIONS, 27)
        self.assertLessEqual(below, 1.2e9)
        self.assertGreater(above, 1.2e9)

    def test_band_out_of_reach_fails(self):
        params = tt()
        with self.assertRaises(ValueError):
            spur.lock_code(params, 0, 1.2e9, 27)
        with self.assertRaises(ValueError):
            spur.lock_code(params, 31, 0.8e9, 27)


class Gain(unittest.TestCase):
    def test_design_gain(self):
        register = spur.gain_register(1.7e6, 30e-12, 24)
        kp, ki = (register & 0xFF) / 512, (register >> 8) / 32768
        self.assertAlmostEqual(kp * 1.7e6 * 20e-9 / (1.2e9 * 30e-12), 0.085, delta=0.001)
        self.assertAlmostEqual(ki / kp, 1 / 40, delta=0.002)

    def test_gain_that_does_not_fit_fails(self):
        with self.assertRaises(ValueError):
            spur.gain_register(0.05e6, 30e-12, 24)


class Summary(unittest.TestCase):
    def test_worst_in_either_order(self):
        runs = [{"ndiv": 24, "fraction": 85, "dbc": -50.0}, {"ndiv": 16, "fraction": 32, "dbc": -52.5},
                {"ndiv": 24, "fraction": 10, "dbc": -70.0}]
        for order in (runs, runs[::-1]):
            found = spur.summary(order)
            self.assertEqual((found["worst"]["ndiv"], found["worst"]["fraction"]), (24, 85))
            self.assertEqual(found["by_ndiv"][16]["dbc"], -52.5)
            self.assertEqual(found["by_ndiv"][24]["fraction"], 85)

    def test_empty_or_not_finite_fails(self):
        with self.assertRaises(ValueError):
            spur.summary([])
        with self.assertRaises(ValueError):
            spur.summary([{"ndiv": 24, "fraction": 1, "dbc": math.nan}])


class PairInputs(unittest.TestCase):
    def test_garbled_input_fails_before_any_run(self):
        good = {"band": 26, "gain": 0x442B, "ndiv": 24, "step_s": 100e-12, "cycles": 10}
        for change in ({"band": 40}, {"gain": math.nan}, {"ndiv": 30}, {"cycles": 0}, {"step_s": math.inf},
                       {"band": True}):
            with self.subTest(change=change), self.assertRaises(ValueError):
                pair.step_pair(tt(), **dict(good, **change), folder="/nonexistent/folder")


if __name__ == "__main__":
    unittest.main()
