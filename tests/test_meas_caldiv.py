import contextlib
import io
import os
import shutil
import tempfile
import unittest

import numpy as np

from meas import caldiv

VDD = 1.8
SWEEP = "0.2 0.3 0.5 0.7 1.0 1.35 1.7 2.0 2.4"


def square(t, period, delay=0.0):
    """Rail-to-rail square wave with 20 ps linear edges, rising at delay + k period."""
    phase = np.mod(t - delay, period) / period
    edge = 20e-12 / period
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1)
    return VDD * wave


def divided(t, period, counts, delay=150e-12):
    """Output that rises at the start and after each run of `counts` input cycles, high for half a run."""
    rises = delay + period * np.concatenate([[0], np.cumsum(counts)])
    highs = period * np.append(counts, counts[-1]) / 2
    out = np.zeros_like(t)
    for start, high in zip(rises, highs):
        out[(t >= start) & (t < start + high)] = VDD
    return out


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def plan(self, text):
        with open(os.path.join(self.folder, caldiv.PLAN), "w") as stream:
            stream.write(text)

    def run_file(self, name, counts=None, cycles=66, output=None, ghz=None):
        period = 1e-9 / (ghz or float(name))
        t = np.arange(0, cycles * period, period / 50)
        ck = square(t, period)
        fclk = divided(t, period, counts or [8] * 9) if output is None else output(t, period)
        with open(os.path.join(self.folder, f"caldiv_{name}.txt"), "w") as stream:
            for row in zip(t, ck, t, fclk):
                stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    def sweep(self, words=SWEEP):
        self.plan(words + "\n")
        for word in words.split():
            self.run_file(word)

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = caldiv.main([self.folder])
        return code, out.getvalue()


class RightCounts(Folder):
    def test_divide_by_eight_has_no_miscount(self):
        self.sweep()
        figures = caldiv.measure(self.folder)
        self.assertEqual(figures["miscounts"], 0)
        # 66 cycles: start-up, then seven periods judged in each run
        self.assertEqual(figures["periods"], 9 * 7)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, places=3)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.4, places=3)

    def test_plan_order_does_not_swap_the_ends(self):
        self.sweep("2.4 0.2 1.0")
        figures = caldiv.measure(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, places=3)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.4, places=3)

    def test_prints_figures(self):
        self.sweep("0.2 1.0 2.4")
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0\n", out)
        self.assertIn("fin_max_ghz = 2.4000\n", out)


class WrongCounts(Folder):
    def setUp(self):
        super().setUp()
        self.sweep("0.2 1.0 2.4")

    def test_divide_by_four_is_every_period_wrong(self):
        self.run_file("1.0", counts=[4] * 18)
        figures = caldiv.measure(self.folder)
        self.assertGreaterEqual(figures["miscounts"], 12)

    def test_divide_by_sixteen_is_every_period_wrong(self):
        self.run_file("2.4", counts=[16] * 5, cycles=90)
        self.assertGreaterEqual(caldiv.measure(self.folder)["miscounts"], 3)

    def test_one_lost_cycle_is_two_wrong_periods(self):
        # a period of 7 shifts no later edge, the next period of 9 restores it
        self.run_file("2.4", counts=[8, 8, 7, 9, 8, 8, 8, 8])
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 2)

    def test_miscounts_add_over_runs_in_either_order(self):
        for order in ("0.2 1.0 2.4", "2.4 1.0 0.2"):
            self.plan(order)
            self.run_file("0.2", counts=[8, 8, 9, 8, 8, 8, 8])
            self.run_file("2.4", counts=[8, 8, 8, 8, 7, 8, 8, 8, 8])
            self.assertEqual(caldiv.measure(self.folder)["miscounts"], 2)

    def test_stuck_output_counts_every_period(self):
        self.run_file("1.0", output=lambda t, period: np.zeros_like(t))
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 66 // 8 - 1)

    def test_output_that_stops_part_way_counts_what_it_missed(self):
        # four edges in 66 input cycles, then low: two periods judged right,
        # five missed
        self.run_file("1.0", counts=[8, 8, 8])
        figures = caldiv.measure(self.folder)
        self.assertEqual(figures["miscounts"], 5)
        self.assertEqual(figures["periods"], 3 * 7)

    def test_output_that_stops_after_three_edges_at_the_top(self):
        self.run_file("2.4", counts=[8, 8])
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 6)


class Plan(Folder):
    def test_plan_short_of_the_top_fails(self):
        self.sweep("0.2 1.0 2.0")
        with self.assertRaises(ValueError):
            caldiv.measure(self.folder)
        self.assertEqual(self.main()[0], 1)

    def test_plan_past_the_top_passes(self):
        self.sweep("0.2 1.0 2.6")
        self.assertEqual(caldiv.measure(self.folder)["miscounts"], 0)

    def test_plan_that_starts_above_its_range_fails(self):
        self.sweep("0.3 1.0 2.4")
        self.assertEqual(self.main()[0], 1)

    def test_plan_from_below_its_range_passes(self):
        self.sweep("0.15 1.0 2.4")
        self.assertEqual(self.main()[0], 0)


class BadInput(Folder):
    def test_missing_plan_fails(self):
        self.run_file("1.0")
        code, out = self.main()
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_run_fails(self):
        self.sweep("0.2 2.4")
        os.remove(os.path.join(self.folder, "caldiv_2.4.txt"))
        self.assertEqual(self.main()[0], 1)

    def test_garbled_run_fails(self):
        self.sweep("0.2 1.0 2.4")
        with open(os.path.join(self.folder, "caldiv_1.0.txt"), "w") as stream:
            stream.write("0 0 0 0\n1e-9 garbage 1e-9 1.8\n")
        self.assertEqual(self.main()[0], 1)

    def test_garbled_plan_fails(self):
        self.sweep("0.2 2.4")
        for text in ("0.2 fast 2.4", "", "0.2 0.2 2.4", "0.2 -1 2.4", "0.2 nan 2.4"):
            with self.subTest(text):
                self.plan(text)
                self.assertEqual(self.main()[0], 1)

    def test_run_at_another_frequency_fails(self):
        self.sweep("0.2 2.4")
        self.run_file("2.4", ghz=1.2)
        self.assertEqual(self.main()[0], 1)

    def test_short_run_fails(self):
        self.sweep("0.2 1.0 2.4")
        self.run_file("1.0", cycles=20)
        self.assertEqual(self.main()[0], 1)


if __name__ == "__main__":
    unittest.main()
