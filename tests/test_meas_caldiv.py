import contextlib
import io
import os
import shutil
import tempfile
import unittest

import numpy as np

from meas import caldiv

VDD = 1.8


def square(t, period, delay=0.0):
    """Rail-to-rail square wave with 20 ps linear edges, rising at delay + k period."""
    phase = np.mod(t - delay, period) / period
    edge = 20e-12 / period
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1)
    return VDD * wave


def divided(t, period, counts, delay=150e-12):
    """Output that rises after each run of `counts` input cycles, high for half of it."""
    rises = delay + period * np.concatenate([[0], np.cumsum(counts)])
    out = np.zeros_like(t)
    for start, stop in zip(rises[:-1], rises[1:]):
        out[(t >= start) & (t < (start + stop) / 2)] = VDD
    return out


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def plan(self, text):
        with open(os.path.join(self.folder, caldiv.PLAN), "w") as stream:
            stream.write(text)

    def run_file(self, word, counts=None, cycles=66, output=None):
        period = 1e-9 / float(word)
        t = np.arange(0, cycles * period, period / 50)
        ck = square(t, period)
        fclk = divided(t, period, counts or [8] * 9) if output is None else output(t, period)
        with open(os.path.join(self.folder, f"caldiv_{word}.txt"), "w") as stream:
            for row in zip(t, ck, t, fclk):
                stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = caldiv.main([self.folder])
        return code, out.getvalue()


class RightCounts(Folder):
    def test_divide_by_eight_has_no_miscount(self):
        self.plan("0.2 2.4\n")
        self.run_file("0.2")
        self.run_file("2.4")
        figures = caldiv.measure(self.folder)
        self.assertEqual(figures["miscounts"], 0)
        # 66 cycles: start-up, then seven periods of which six are judged each
        self.assertGreaterEqual(figures["periods"], 12)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, places=3)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.4, places=3)

    def test_plan_order_does_not_swap_the_ends(self):
        self.plan("2.4 0.2 1.0")
        for word in ("2.4", "0.2", "1.0"):
            self.run_file(word)
        figures = caldiv.measure(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, places=3)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.4, places=3)

    def test_prints_figures(self):
        self.plan("1.0")
        self.run_file("1.0")
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0\n", out)
        self.assertIn("fin_max_ghz = 1.0000\n", out)


class WrongCounts(Folder):
    def test_divide_by_four_is_every_period_wrong(self):
        self.plan("1.0")
        self.run_file("1.0", counts=[4] * 18)
        figures = caldiv.measure(self.folder)
        self.assertEqual(figures["miscounts"], figures["periods"])
        self.assertGreaterEqual(figures["miscounts"], 12)

    def test_divide_by_sixteen_is_every_period_wrong(self):
        self.plan("2.4")
        self.run_file("2.4", counts=[16] * 5, cycles=90)
        figures = caldiv.measure(self.folder)
        self.assertEqual(figures["miscounts"], figures["periods"])
        self.assertGreaterEqual(figures["miscounts"], 3)

    def test_one_lost_cycle_is_two_wrong_periods(self):
        # a period of 7 shifts no later edge, the next period of 9 restores it
        self.plan("2.4")
        self.run_file("2.4", counts=[8, 8, 7, 9, 8, 8, 8, 8])
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 2)

    def test_miscounts_add_over_frequencies_in_either_order(self):
        for order in ("0.2 2.4", "2.4 0.2"):
            self.plan(order)
            self.run_file("0.2", counts=[8, 8, 9, 8, 8, 8, 8])
            self.run_file("2.4", counts=[8, 8, 8, 8, 7, 8, 8, 8])
            self.assertEqual(caldiv.measure(self.folder)["miscounts"], 2)

    def test_stuck_output_counts_every_period(self):
        self.plan("0.5")
        self.run_file("0.5", output=lambda t, period: np.zeros_like(t))
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 66 // 8 - 1)


class BadInput(Folder):
    def test_missing_plan_fails(self):
        self.run_file("1.0")
        code, out = self.main()
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_run_fails(self):
        self.plan("0.2 2.4")
        self.run_file("0.2")
        self.assertEqual(self.main()[0], 1)

    def test_garbled_run_fails(self):
        self.plan("1.0")
        with open(os.path.join(self.folder, "caldiv_1.0.txt"), "w") as stream:
            stream.write("0 0 0 0\n1e-9 garbage 1e-9 1.8\n")
        self.assertEqual(self.main()[0], 1)

    def test_garbled_plan_fails(self):
        self.plan("0.2 fast")
        self.run_file("0.2")
        self.assertEqual(self.main()[0], 1)
        self.plan("")
        self.assertEqual(self.main()[0], 1)

    def test_run_at_another_frequency_fails(self):
        self.plan("2.4")
        self.run_file("2.4")
        os.rename(os.path.join(self.folder, "caldiv_2.4.txt"), os.path.join(self.folder, "caldiv_1.2.txt"))
        self.plan("1.2")
        self.assertEqual(self.main()[0], 1)

    def test_short_run_fails(self):
        self.plan("1.0")
        self.run_file("1.0", cycles=20)
        self.assertEqual(self.main()[0], 1)


if __name__ == "__main__":
    unittest.main()
