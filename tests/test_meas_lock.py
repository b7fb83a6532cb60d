import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from meas import lock

VDD = 1.8
PERIOD = 20e-9


def step(t, times, rise=100e-12):
    """Logic level toggling at each of the given times, starting low."""
    v = np.zeros_like(t)
    for index, time in enumerate(times):
        ramp = np.clip((t - time) / rise, 0, 1)
        v += ramp if index % 2 == 0 else -ramp
    return VDD * v


def bit_waves(t, codes):
    """Five bit waveforms (LSB first) holding codes[k] from k periods on."""
    waves = []
    for position in range(5):
        bits = [(code >> position) & 1 for code in codes]
        toggles = [k * PERIOD + 1e-9 for k in range(len(bits)) if bits[k] != (bits[k - 1] if k else 0)]
        waves.append(step(t, toggles))
    return waves


class CodesFromBits(unittest.TestCase):
    def test_twos_complement_lsb_first(self):
        codes = [-8, -1, 0, 1, 7, -16, 15, 5, 2, -2]
        t = np.arange(0, len(codes) * PERIOD, 50e-12)
        samples = (np.arange(len(codes)) + 0.5) * PERIOD
        self.assertEqual(lock.codes_from_bits(t, bit_waves(t, codes), samples, VDD), codes)
        # bits in the wrong order read as other codes
        self.assertNotEqual(lock.codes_from_bits(t, bit_waves(t, codes)[::-1], samples, VDD), codes)

    def test_bad_input_fails(self):
        t = np.arange(0, 4 * PERIOD, 50e-12)
        waves = bit_waves(t, [1, 2, 3, 4])
        with self.assertRaises(ValueError):
            lock.codes_from_bits(t, waves[:4], [PERIOD / 2], VDD)
        with self.assertRaises(ValueError):
            lock.codes_from_bits(t, waves, [5 * PERIOD], VDD)
        # a sample in the middle of a code change
        with self.assertRaises(ValueError):
            lock.codes_from_bits(t, waves, [PERIOD + 1.05e-9], VDD)
        with self.assertRaises(ValueError):
            lock.codes_from_bits(t, [w[:-1] for w in waves], [PERIOD / 2], VDD)


class Locked(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 2e-6, 1e-9)
        self.lock = step(self.t, [1.2e-6])
        self.lol = np.zeros_like(self.t)
        self.codes = [8, 8, 6, -3, 2, -1] + [0, 1, -1, 0] * 5

    def check(self, lock_v=None, lol_v=None, codes=None):
        return lock.locked(self.t, self.lock if lock_v is None else lock_v, self.lol if lol_v is None else lol_v,
                           self.codes if codes is None else codes, VDD)

    def test_clean_lock(self):
        value, reason = self.check()
        self.assertEqual(value, 1, reason)

    def test_lock_flag_that_falls_fails(self):
        self.assertEqual(self.check(lock_v=step(self.t, [0.8e-6, 1.5e-6]))[0], 0)
        self.assertEqual(self.check(lock_v=step(self.t, [0.8e-6, 1.0e-6, 1.2e-6]))[0], 0)

    def test_lock_flag_that_never_rises_fails(self):
        self.assertEqual(self.check(lock_v=np.zeros_like(self.t))[0], 0)
        self.assertEqual(self.check(lock_v=np.full_like(self.t, VDD))[0], 0)

    def test_loss_of_lock_pulse_fails(self):
        value, reason = self.check(lol_v=step(self.t, [0.5e-6, 0.52e-6]))
        self.assertEqual(value, 0)
        self.assertIn("loss-of-lock", reason)

    def test_code_outside_one_in_the_last_ten_fails(self):
        for code in (2, -2):
            codes = list(self.codes)
            codes[-10] = code
            self.assertEqual(self.check(codes=codes)[0], 0)
            # one cycle earlier is outside the window
            codes = list(self.codes)
            codes[-11] = code
            self.assertEqual(self.check(codes=codes)[0], 1)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            self.check(codes=[0] * 9)
        with self.assertRaises(ValueError):
            self.check(codes=self.codes[:-1] + [0.5])
        with self.assertRaises(ValueError):
            self.check(lol_v=self.lol[:-1])
        with self.assertRaises(ValueError):
            self.check(lock_v=np.full_like(self.t, np.nan))


class LoopLocked(unittest.TestCase):
    def test_every_part_must_hold(self):
        self.assertEqual(lock.loop_locked(1, 0, 0, True), 1)
        self.assertEqual(lock.loop_locked(0, 0, 0, True), 0)
        self.assertEqual(lock.loop_locked(1, 1, 0, True), 0)
        self.assertEqual(lock.loop_locked(1, 0, 3, True), 0)
        self.assertEqual(lock.loop_locked(1, 0, 0, False), 0)

    def test_bad_input_fails(self):
        for args in ((2, 0, 0, True), (1.0, 0, 0, True), (True, 0, 0, True), (1, -1, 0, True), (1, 0, 0.5, True),
                     (1, 0, 0, 1)):
            with self.assertRaises(ValueError):
                lock.loop_locked(*args)


class CommandLine(unittest.TestCase):
    def loop_file(self, codes, lock_time=0.2e-6, lol_times=()):
        t = np.arange(0, (len(codes) + 0.9) * PERIOD, 50e-12)
        ref = step(t, [time for k in range(len(codes) + 1) for time in (k * PERIOD, (k + 0.5) * PERIOD)])
        vectors = [step(t, [lock_time]), step(t, list(lol_times)), ref] + bit_waves(t, codes)
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            np.savetxt(stream, np.column_stack([column for v in vectors for column in (t, v)]))
        self.addCleanup(os.remove, path)
        return path

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = lock.main(argv)
        return status, out.getvalue()

    def test_locked_run(self):
        codes = [8, 5, -4, 2] + [0, -1, 1, 0] * 5
        self.assertEqual(self.run_main([self.loop_file(codes), "--vdd", "1.8"]), (0, "locked = 1\n"))

    def test_unlocked_run(self):
        codes = [8, 5, -4, 2] + [0, -1, 1, 0] * 4 + [3, 0, 0, 0]
        self.assertEqual(self.run_main([self.loop_file(codes), "--vdd", "1.8"]), (0, "locked = 0\n"))
        codes = [0] * 24
        self.assertEqual(self.run_main([self.loop_file(codes, lol_times=[0.3e-6]), "--vdd", "1.8"]),
                         (0, "locked = 0\n"))

    def test_missing_or_garbled_file_fails(self):
        self.assertNotEqual(self.run_main(["/nonexistent/loop.txt", "--vdd", "1.8"])[0], 0)
        # too few reference cycles for the last ten codes
        self.assertNotEqual(self.run_main([self.loop_file([0] * 6), "--vdd", "1.8"])[0], 0)
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write("0 0 0 0\n1e-9 1.8 1e-9 0\n")
        self.addCleanup(os.remove, path)
        self.assertNotEqual(self.run_main([path, "--vdd", "1.8"])[0], 0)


if __name__ == "__main__":
    unittest.main()
