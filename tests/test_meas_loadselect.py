import unittest

import numpy as np

from meas import loadselect


class NearestBand(unittest.TestCase):
    def test_nearest_band_either_side(self):
        bands = [0.6e9, 0.7e9, 0.9e9, 1.05e9, 1.2e9, 1.4e9, 1.5e9]
        self.assertEqual(loadselect.probe_bands(bands), [0, 3, 5])
        self.assertEqual(loadselect.nearest_band(bands, 1.21e9), 4)
        self.assertEqual(loadselect.nearest_band(bands[::-1], 1.21e9), 2)

    def test_target_beyond_the_range_takes_the_end_band(self):
        bands = [0.7e9, 0.9e9, 1.3e9]
        self.assertEqual(loadselect.probe_bands(bands), [0, 1, 2])

    def test_bad_input_fails(self):
        for bands in ([], [1e9, np.nan], [1e9, -1e9], [1e9, 0.0]):
            with self.assertRaises(ValueError):
                loadselect.nearest_band(bands, 1e9)
        with self.assertRaises(ValueError):
            loadselect.nearest_band([1e9], -1.0)


class PickLoad(unittest.TestCase):
    def test_both_pass_takes_r_hi(self):
        self.assertEqual(loadselect.pick_load({0: [True] * 3, 1: [True] * 3}), 0)

    def test_one_load_passing_wins_either_way(self):
        self.assertEqual(loadselect.pick_load({0: [True, True, False], 1: [True] * 3}), 1)
        self.assertEqual(loadselect.pick_load({0: [True] * 3, 1: [False, True, True]}), 0)
        self.assertEqual(loadselect.pick_load({1: [True] * 3, 0: [True, False, True]}), 1)

    def test_none_passing_picks_none(self):
        self.assertIsNone(loadselect.pick_load({0: [True, True, False], 1: [False, True, True]}))

    def test_r_lo_untried_when_r_hi_passes(self):
        self.assertEqual(loadselect.pick_load({0: [True] * 3, 1: None}), 0)
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: [True, False, True], 1: None})

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: None, 1: [True] * 3})
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: [True] * 3})
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: [True] * 3, 1: [True] * 2})
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: [1, 1, 1], 1: [True] * 3})
        with self.assertRaises(ValueError):
            loadselect.pick_load({0: [True] * 3, 2: [True] * 3})


if __name__ == "__main__":
    unittest.main()
