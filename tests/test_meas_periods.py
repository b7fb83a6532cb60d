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


class PhaseCycles(unittest.TestCase):
    # 1.35 GHz input, a divide-by-16 output whose delay drifts from 28 ps short of
    # one input period to 3 ps past it, as the extracted divider did after reset
    def setUp(self):
        self.period = 1e-9 / 1.35
        self.inputs = np.arange(120) * self.period
        self.lags = self.period + np.array([-28, -5.5, 1.0, 3.0, 3.0]) * 1e-12

    def test_delay_across_an_input_edge_reads_right(self):
        outputs = self.inputs[4:84:16] + self.lags
        # plain counting reads one period a cycle long
        self.assertEqual(periods.cycles_per_period(self.inputs, outputs).tolist(), [16, 17, 16, 16])
        self.assertEqual(periods.phase_cycles(self.inputs, outputs).tolist(), [16, 16, 16, 16])

    def test_a_real_slip_still_counts_in_either_direction(self):
        for shift, counts in ((1, [16, 17, 16, 16]), (-1, [16, 15, 16, 16])):
            with self.subTest(shift=shift):
                index = np.array([4, 20, 36 + shift, 52 + shift, 68 + shift])
                outputs = self.inputs[index] + self.lags
                self.assertEqual(periods.phase_cycles(self.inputs, outputs).tolist(), counts)

    def test_delay_over_one_period_along_a_downward_glide(self):
        # 1.7 GHz gliding down 2 % a cycle to 0.3 GHz, divide by 5 with a fixed
        # 650 ps delay, more than one input period at the start
        edges, t, f = [], 0.0, 1.7e9
        while f > 0.3e9:
            edges.append(t)
            t += 1 / f
            f *= np.exp(-0.02)
        inputs = np.array(edges)
        outputs = inputs[3:inputs.size - 2:5] + 650e-12
        counts = periods.phase_cycles(inputs, outputs)
        self.assertTrue(np.all(counts == 5), counts)
        # a swallowed cycle half-way down is still one period of 6
        slipped = np.concatenate((outputs[:8], outputs[8:] + np.interp(outputs[8:], inputs[1:], np.diff(inputs))))
        self.assertEqual(np.flatnonzero(periods.phase_cycles(inputs, slipped) != 5).tolist(), [7])

    def test_output_before_the_inputs_fails(self):
        with self.assertRaises(ValueError):
            periods.phase_cycles(self.inputs[5:], [self.inputs[5] - 1e-12, self.inputs[20]])
        with self.assertRaises(ValueError):
            periods.phase_cycles(self.inputs, [self.inputs[20], self.inputs[10]])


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


class MeanOverPeriods(unittest.TestCase):
    def setUp(self):
        # a 1 GHz ripple of 45 mV peak to peak on a bias that rises 1 mV every 10 ns
        self.t = np.linspace(0, 100e-9, 100001)
        self.edges = np.arange(101) * 1e-9 + 0.25e-9
        self.slope = 1e-3 / 10e-9
        self.wave = 1.0 + 22.5e-3 * np.sin(2 * np.pi * 1e9 * self.t) + self.slope * self.t

    def test_ripple_averages_out(self):
        # four periods ending at the last edge by 50 ns, 45.25 to 49.25 ns, centred on 47.25 ns
        found = periods.mean_over_periods(self.t, self.wave, self.edges, 50e-9, 4)
        self.assertAlmostEqual(found, 1.0 + self.slope * 47.25e-9, delta=1e-6)
        # two periods move the centre to 48.25 ns
        found = periods.mean_over_periods(self.t, self.wave, self.edges, 50e-9, 2)
        self.assertAlmostEqual(found, 1.0 + self.slope * 48.25e-9, delta=1e-6)

    def test_drift_has_its_sign(self):
        later = periods.mean_over_periods(self.t, self.wave, self.edges, 70e-9, 4)
        earlier = periods.mean_over_periods(self.t, self.wave, self.edges, 50e-9, 4)
        self.assertAlmostEqual(later - earlier, 2e-3, delta=1e-6)
        falling = 2.0 - self.wave
        self.assertAlmostEqual(periods.mean_over_periods(self.t, falling, self.edges, 70e-9, 4)
                               - periods.mean_over_periods(self.t, falling, self.edges, 50e-9, 4), -2e-3, delta=1e-6)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t, self.wave, self.edges, 2e-9, 4)
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t, self.wave, self.edges, 50e-9, 0)
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t, self.wave, self.edges[::-1], 50e-9, 4)
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t, np.append(self.wave[:-1], np.nan), self.edges, 50e-9, 4)
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t, self.wave[:-1], self.edges, 50e-9, 4)
        with self.assertRaises(ValueError):
            periods.mean_over_periods(self.t[:500], self.wave[:500], self.edges, 50e-9, 4)


if __name__ == "__main__":
    unittest.main()
