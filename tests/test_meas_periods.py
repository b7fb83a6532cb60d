import unittest

import numpy as np

from meas import periods


class Periods(unittest.TestCase):
    def test_divide_by_eight_is_right(self):
        inputs = np.arange(100) * 1e-9
        outputs = inputs[3:90:8] + 0.2e-9
        self.assertEqual(periods.wrong_periods(inputs, outputs, 8), 0)
        # a factor of 2 off is every period wrong
        self.assertEqual(periods.wrong_periods(inputs, outputs, 4), len(outputs) - 1)

    def test_one_swallowed_cycle_is_counted(self):
        inputs = np.arange(60) * 1e-9
        outputs = np.array([2, 6, 10, 15, 19, 23]) * 1e-9 + 0.3e-9
        self.assertEqual(periods.cycles_per_period(inputs, outputs).tolist(), [4, 4, 5, 4, 4])
        self.assertEqual(periods.wrong_periods(inputs, outputs, 4), 1)
        self.assertEqual(periods.wrong_periods(inputs, outputs, 5), 4)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            periods.wrong_periods([0, 1, 2], [0.5], 1)
        with self.assertRaises(ValueError):
            periods.wrong_periods([0, 1, 2, 3], [2.5, 0.5], 1)
        with self.assertRaises(ValueError):
            periods.wrong_periods([1, 2], [0.5, 1.5], 1)
        with self.assertRaises(ValueError):
            periods.wrong_periods(np.arange(10), [0.5, 4.5], 2.5)


class Window(unittest.TestCase):
    def setUp(self):
        # 1 GHz input, a divide-by-8 output from input edge 3 on
        self.inputs = np.arange(200) * 1e-9
        self.outputs = self.inputs[3:200:8] + 0.2e-9

    def test_right_divider_has_no_miscount(self):
        miscounts, seen = periods.window_miscounts(self.inputs, self.outputs, 8, 10e-9, 150e-9)
        self.assertEqual(miscounts, 0)
        self.assertEqual(seen, 17)
        self.assertTrue(periods.counts_right(self.inputs, self.outputs, 8, 10e-9, 150e-9))

    def test_output_that_stops_part_way_is_a_miscount(self):
        stopped = self.outputs[self.outputs < 60e-9]
        miscounts, seen = periods.window_miscounts(self.inputs, stopped, 8, 10e-9, 150e-9)
        self.assertEqual(seen, 6)
        self.assertEqual(miscounts, 16 - 6)
        self.assertFalse(periods.counts_right(self.inputs, stopped, 8, 10e-9, 150e-9))
        # no output at all
        self.assertEqual(periods.window_miscounts(self.inputs, [], 8, 10e-9, 150e-9), (16, 0))

    def test_wrong_ratio_and_a_swallowed_cycle(self):
        self.assertGreater(periods.window_miscounts(self.inputs, self.outputs, 4, 10e-9, 150e-9)[0], 10)
        self.assertGreater(periods.window_miscounts(self.inputs, self.outputs, 16, 10e-9, 150e-9)[0], 7)
        slipped = np.concatenate((self.outputs[:10], self.outputs[10:] + 1e-9))
        self.assertEqual(periods.window_miscounts(self.inputs, slipped, 8, 10e-9, 150e-9)[0], 1)

    def test_too_few_periods_is_not_right(self):
        self.assertTrue(periods.counts_right(self.inputs, self.outputs, 8, 10e-9, 30e-9, least=2))
        self.assertFalse(periods.counts_right(self.inputs, self.outputs, 8, 10e-9, 30e-9, least=3))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            periods.window_miscounts(self.inputs, self.outputs, 8, 150e-9, 10e-9)
        with self.assertRaises(ValueError):
            periods.window_miscounts(self.inputs, self.outputs, 8, 10e-9, 300e-9)
        with self.assertRaises(ValueError):
            periods.window_miscounts(self.inputs, self.outputs[::-1], 8, 10e-9, 150e-9)
        with self.assertRaises(ValueError):
            periods.window_miscounts(self.inputs, np.append(self.outputs, np.nan), 8, 10e-9, 150e-9)
        with self.assertRaises(ValueError):
            periods.window_miscounts(self.inputs, self.outputs, 7.5, 10e-9, 150e-9)


if __name__ == "__main__":
    unittest.main()
