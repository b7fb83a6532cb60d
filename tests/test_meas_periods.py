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


if __name__ == "__main__":
    unittest.main()
