import math
import unittest

import numpy as np

from meas import correction

F0 = 1.2e9
T_REF = 20e-9


def LINEAR_2MHZ(word):
    return 2e6 * word


def LINEAR_1P7MHZ(word):
    return 1.7e6 * word


def sampled_loop(e0, kp, ki, kf, delay, cycles, step=30e-12, frequency=None, start=64.0):
    """Phase errors and TDC codes of a sampled PI loop whose word of edge j acts from j + delay.

    The word is rounded to 1/256 LSB as the filter rounds it, and moves the DCO
    by kf a fine LSB, or by frequency(word) - frequency(start) where given.
    """
    frequency = frequency or (lambda word: kf * word)
    errors, codes, words, integral = [e0], [], [], start
    for k in range(cycles):
        code = -int(round(errors[k] / step))
        codes.append(code)
        words.append(math.floor((integral - kp * code) * 256 + 0.5) / 256)
        integral -= ki * code
        offset = sum((frequency(word) - frequency(start)) * max(0.0, min(j + delay + 1, k + 1) - max(j + delay, k))
                     for j, word in enumerate(words))
        errors.append(errors[k] - T_REF * offset / F0)
    return np.array(errors[:cycles]), codes


def gapped(word):
    """A DCO whose dither reaches only 0.75 of the step to the next whole code."""
    return 1.7e6 * (math.floor(word) + 0.75 * (word - math.floor(word)))


class FrequencyChange(unittest.TestCase):
    def test_known_answer(self):
        late = [100e-12, 100e-12, 90e-12, 80e-12]
        self.assertAlmostEqual(correction.frequency_change(late, [0, 0, 0, 0], T_REF, F0, 1, 3), 0.6e6, delta=1)
        # the twin's own drift cancels
        drift = np.array([0, 5e-12, 10e-12, 15e-12])
        self.assertAlmostEqual(correction.frequency_change(late + drift, drift, T_REF, F0, 1, 3), 0.6e6, delta=1)
        # swapped runs give the opposite sign
        self.assertAlmostEqual(correction.frequency_change([0, 0, 0, 0], late, T_REF, F0, 1, 3), -0.6e6, delta=1)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            correction.frequency_change([1e-12, 2e-12], [0, 0], T_REF, F0, 0, 2)
        with self.assertRaises(ValueError):
            correction.frequency_change([1e-12, math.nan, 0], [0, 0, 0], T_REF, F0, 0, 2)
        with self.assertRaises(ValueError):
            correction.frequency_change([1e-12, 2e-12, 0], [0, 0, 0], -T_REF, F0, 0, 2)
        with self.assertRaises(ValueError):
            correction.frequency_change([1e-12, 2e-12, 0], [0, 0, 0], T_REF, F0, 2, 2)
        with self.assertRaises(ValueError):
            correction.frequency_change([1e-12], [0], T_REF, F0, 0, 1)


class ExpectedChange(unittest.TestCase):
    def test_known_answer(self):
        # code -3 from the first edge: words 3 Kp + 3 Ki j, acting half in the window at each end; the
        # gains are whole 1/256 LSB, so the rounding leaves the words as they are
        kp, ki = 0.125, 1 / 256
        found = correction.expected_change(kp, ki, LINEAR_2MHZ, 64.0, [-3] * 4, [0] * 4, 2, 5, 1.5)
        self.assertAlmostEqual(found, 2e6 * (3 * kp + 4.5 * ki), delta=1e-3)
        # the twin's codes are taken off, and a code of the other sign turns the answer over
        self.assertAlmostEqual(correction.expected_change(kp, ki, LINEAR_2MHZ, 64.0, [-2] * 4, [1] * 4, 2, 5, 1.5),
                               found, delta=1e-3)
        self.assertAlmostEqual(correction.expected_change(kp, ki, LINEAR_2MHZ, 64.0, [0] * 4, [-3] * 4, 2, 5, 1.5),
                               -found, delta=1e-3)

    def test_matches_a_sampled_loop(self):
        for delay in (1.2, 1.85):
            late, codes_a = sampled_loop(100e-12, 0.09, 0.09 / 40, 1.7e6, delay, 11)
            twin, codes_b = sampled_loop(0.0, 0.09, 0.09 / 40, 1.7e6, delay, 11)
            self.assertGreater(len(set(codes_a)), 1)
            measured = correction.frequency_change(late, twin, T_REF, F0, 2, 10)
            expected = correction.expected_change(0.09, 0.09 / 40, LINEAR_1P7MHZ, 64.0, codes_a, codes_b, 2, 10, delay)
            self.assertAlmostEqual(measured / expected, 1.0, places=9)
            self.assertEqual(correction.judge(measured, expected), (True, True))
            # twice the gain the register holds is caught
            doubled = correction.expected_change(0.18, 0.18 / 40, LINEAR_1P7MHZ, 64.0, codes_a, codes_b, 2, 10, delay)
            self.assertEqual(correction.judge(measured, doubled), (True, False))

    def test_a_gap_at_the_whole_code_is_followed(self):
        # the words cross 64.0 on their way up from 63.8; a single fine step would predict 25 % wrong
        late, codes_a = sampled_loop(100e-12, 0.14, 0.14 / 40, 1.7e6, 1.33, 11, frequency=gapped, start=63.8)
        twin, codes_b = sampled_loop(0.0, 0.14, 0.14 / 40, 1.7e6, 1.33, 11, frequency=gapped, start=63.8)
        measured = correction.frequency_change(late, twin, T_REF, F0, 2, 10)
        expected = correction.expected_change(0.14, 0.14 / 40, gapped, 63.8, codes_a, codes_b, 2, 10, 1.33)
        self.assertAlmostEqual(measured / expected, 1.0, places=9)
        straight = correction.expected_change(0.14, 0.14 / 40, LINEAR_1P7MHZ, 63.8, codes_a, codes_b, 2, 10, 1.33)
        self.assertGreater(abs(straight / expected - 1), 0.1)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            correction.expected_change(0.1, 0.0025, LINEAR_2MHZ, 64.0, [-3] * 3, [0] * 3, 2, 5, 1.5)
        with self.assertRaises(ValueError):
            correction.expected_change(0.1, 0.0025, lambda word: math.nan, 64.0, [-3] * 4, [0] * 4, 2, 5, 1.5)
        with self.assertRaises(ValueError):
            correction.expected_change(0.1, 0.0025, LINEAR_2MHZ, 64.0, [-3.5] * 4, [0] * 4, 2, 5, 1.5)
        with self.assertRaises(ValueError):
            correction.expected_change(-0.1, 0.0025, LINEAR_2MHZ, 64.0, [-3] * 4, [0] * 4, 2, 5, 1.5)
        with self.assertRaises(ValueError):
            correction.expected_change(0.1, 0.0025, LINEAR_2MHZ, 64.0, [-3] * 4, [0] * 4, 5, 2, 1.5)
        with self.assertRaises(ValueError):
            correction.expected_change(0.1, 0.0025, LINEAR_2MHZ, 64.0, [True] * 4, [0] * 4, 2, 5, 1.5)


class Judge(unittest.TestCase):
    def test_within_and_outside_either_side(self):
        self.assertEqual(correction.judge(0.6e6, 0.5e6), (True, True))
        self.assertEqual(correction.judge(0.5e6, 0.6e6), (True, True))
        self.assertEqual(correction.judge(1.0e6, 0.5e6), (True, False))
        self.assertEqual(correction.judge(0.5e6, 1.0e6), (True, False))

    def test_wrong_sign(self):
        self.assertEqual(correction.judge(-0.5e6, 0.5e6), (False, False))
        self.assertEqual(correction.judge(-0.5e6, -0.5e6), (False, False))
        self.assertEqual(correction.judge(-0.5e6, -0.5e6, late=False), (True, True))
        self.assertEqual(correction.judge(0.5e6, 0.0), (True, False))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            correction.judge(math.nan, 0.5e6)
        with self.assertRaises(ValueError):
            correction.judge(0.5e6, math.inf)
        with self.assertRaises(ValueError):
            correction.judge(0.5e6, 0.5e6, tolerance=1.5)


class Agreement(unittest.TestCase):
    @staticmethod
    def response(gain, delay=1.33):
        """(a) minus (b) of a sampled loop at a multiple of the design's Kp and Ki, over 11 edges."""
        kp = 0.09 * gain
        late, _ = sampled_loop(100e-12, kp, kp / 40, 1.7e6, delay, 11)
        twin, _ = sampled_loop(3e-12, kp, kp / 40, 1.7e6, delay, 11)
        return correction.step_response(late, twin)

    def test_half_and_twice_the_loop_gain_fail(self):
        for delay in (1.33, 1.9):
            nominal = self.response(1.0, delay)
            for gain in (0.5, 2.0):
                with self.subTest(delay=delay, gain=gain):
                    self.assertGreater(correction.agreement_pct(nominal, self.response(gain, delay), 10), 20)
                    self.assertGreater(correction.agreement_pct(self.response(gain, delay), nominal, 10), 20)
            self.assertEqual(correction.agreement_pct(nominal, nominal, 10), 0.0)

    def test_known_answer(self):
        self.assertAlmostEqual(correction.correction_reached([100e-12, 90e-12, 60e-12], 2), 40e-12)
        self.assertAlmostEqual(correction.agreement_pct([100e-12, 90e-12, 60e-12], [100e-12, 80e-12, 70e-12], 2),
                               25.0)
        self.assertAlmostEqual(correction.agreement_pct([100e-12, 90e-12, 60e-12], [100e-12, 80e-12, 50e-12], 2),
                               25.0)

    def test_wrong_sign_or_bad_input_fails(self):
        with self.assertRaises(ValueError):
            correction.agreement_pct([100e-12, 110e-12, 120e-12], [100e-12, 80e-12, 60e-12], 2)
        with self.assertRaises(ValueError):
            correction.agreement_pct([100e-12, math.nan, 60e-12], [100e-12, 80e-12, 60e-12], 2)
        with self.assertRaises(ValueError):
            correction.agreement_pct([100e-12, 90e-12, 60e-12], [100e-12, 80e-12], 2)
        for last in (0, 3, 1.5):
            with self.assertRaises(ValueError):
                correction.agreement_pct([100e-12, 90e-12, 60e-12], [100e-12, 80e-12, 60e-12], last)


if __name__ == "__main__":
    unittest.main()
