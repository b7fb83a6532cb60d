import contextlib
import io
import os
import shutil
import tempfile
import unittest

import numpy as np

from meas import divider

VDD = 1.8
RESET = 4e-9
COUNT_GHZ = ("0.7", "1.0", "1.35")
COUNT_N = range(16, 25)


def wave(t, rises, falls):
    """Rail-to-rail wave with 20 ps edges at the given rise and fall times."""
    points = [(-1.0, 0.0)]
    for rise, fall in sorted(zip(rises, falls)):
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, VDD), (fall - 10e-12, VDD), (fall + 10e-12, 0.0)]
    x, y = zip(*points)
    return np.interp(t, x, y)


def input_edges(f0_ghz, stop, beta=0.0, hold=0.0, end_ghz=None):
    """Rising edges of the tap: f0 until hold, then a glide of beta in ln f a cycle up to end_ghz."""
    edges, t, f = [], 0.0, f0_ghz * 1e9
    while t < stop:
        edges.append(t)
        if t >= hold:
            f *= np.exp(beta)
            if end_ghz is not None and (f - end_ghz * 1e9) * beta > 0:
                break
        t += 1 / f
    return np.array(edges)


def divider_edges(tap, n, fault=None):
    """pclk and div_clk rising edges of a right 4/5 prescaler and P/S counter after reset.

    fault(k, ghz) may return another modulus for the k-th prescaler period.
    """
    p, s = divmod(n, 4)
    pattern = [5] * s + [4] * (p - s)
    index = int(np.searchsorted(tap, RESET)) + 2
    pclk, div, k = [], [], 0
    while index < tap.size:
        if k % len(pattern) == 0:
            div.append(index)
        pclk.append(index)
        modulus = pattern[k % len(pattern)]
        if fault is not None and index + 1 < tap.size:
            modulus = fault(k, 1e-9 / (tap[index + 1] - tap[index]), modulus)
        index += modulus
        k += 1
    return [i for i in pclk], [i for i in div]


def write_run(path, tap, pclk, div, delay=150e-12):
    period = np.min(np.diff(tap))
    t = np.arange(0, tap[-1] + period, period / 20)
    high = lambda edges, width: (tap[edges] + delay, [tap[min(i + width, tap.size - 1)] + delay for i in edges])
    tap_wave = wave(t, tap, tap + np.append(np.diff(tap), period) / 2)
    pclk_wave = wave(t, *high(pclk, 2))
    div_wave = wave(t, *high(div, 4))
    with open(path, "w") as stream:
        for row in zip(t, tap_wave, t, pclk_wave, t, div_wave):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.lines = ["divider runs", f"reset {RESET}"]

    def path(self, name):
        return os.path.join(self.folder, name)

    def select(self, load, fault=None):
        for ghz in ("0.65", "1.0", "1.45"):
            tap = input_edges(float(ghz), RESET + 98e-9 / float(ghz))
            pclk, div = divider_edges(tap, 23, fault(ghz) if fault else None)
            write_run(self.path(f"select_{load}_{ghz}.txt"), tap, pclk, div)
            self.lines.append(f"select {load} {ghz} 23")

    def counts(self, fault=None):
        for ghz in COUNT_GHZ:
            for n in COUNT_N:
                tap = input_edges(float(ghz), RESET + (2 * n + 6) / float(ghz) * 1e-9)
                pclk, div = divider_edges(tap, n, fault(ghz, n) if fault else None)
                write_run(self.path(f"count_{ghz}_{n}.txt"), tap, pclk, div)
                self.lines.append(f"count {ghz} {n}")

    def glides(self, up_fault=None, down_fault=None):
        hold = RESET + 30e-9
        for way, beta, end, fault in (("up", 0.004, 2.2, up_fault), ("down", -0.004, 0.45, down_fault)):
            tap = input_edges(1.0, 1e-6, beta, hold, end)
            pclk, div = divider_edges(tap, 23, fault)
            write_run(self.path(f"glide_{way}.txt"), tap, pclk, div)
            self.lines.append(f"glide {way} 23")

    def supply(self, load, vdd=1.8, ipre=-0.6e-3, ibias=-40e-6):
        t = np.linspace(0, 100e-9, 201)
        with open(self.path(f"supply_{load}.txt"), "w") as stream:
            for value in t:
                stream.write(f"{value:.6e} {vdd} {value:.6e} {ipre} {value:.6e} {ibias}\n")
        self.lines.append(f"supply {load}")

    def finish(self, load):
        self.lines.append(f"load {load}")
        with open(self.path("div_plan.txt"), "w") as stream:
            stream.write("\n".join(self.lines) + "\n")

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = divider.main(["divider", self.folder])
        return code, out.getvalue()


def wrong_above(ghz_limit, modulus=6):
    return lambda k, ghz, right: modulus if ghz > ghz_limit else right


def wrong_below(ghz_limit, modulus=3):
    return lambda k, ghz, right: modulus if ghz < ghz_limit else right


class RightDivider(Folder):
    def test_right_divider_picks_r_hi_and_counts_clean(self):
        self.select(0)
        self.counts()
        self.glides()
        self.supply(0)
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 0)
        self.assertEqual(figures["rhi_select_passes"], 3)
        self.assertEqual(figures["miscounts"], 0)
        # the glides end near 2.2 and 0.45 GHz, one prescaler period short
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.2, delta=0.05)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.45, delta=0.01)
        self.assertNotIn("rlo_select_passes", figures)

    def test_power_and_bias(self):
        self.select(0)
        self.counts()
        self.glides()
        self.supply(0, vdd=1.8, ipre=-0.6e-3, ibias=-40e-6)
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["prescaler_mw"], 1.08, places=6)
        self.assertAlmostEqual(figures["bias_ua"], 20.0, places=6)

    def test_prints_figures(self):
        self.select(0)
        self.counts()
        self.glides()
        self.finish(0)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0\n", out)
        self.assertIn("fin_min_ghz = ", out)


class BandEdges(Folder):
    def setUp(self):
        super().setUp()
        self.select(0)
        self.counts()

    def test_upper_edge_at_the_first_wrong_period(self):
        self.glides(up_fault=wrong_above(1.6))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_max_ghz"], 1.6, delta=0.03)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.45, delta=0.01)

    def test_lower_edge_at_the_first_wrong_period(self):
        self.glides(down_fault=wrong_below(0.55))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.55, delta=0.012)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.2, delta=0.05)

    def test_first_fault_ends_the_range_in_either_order(self):
        # a modulus slip (4 for 5, only the output period shows it) and a
        # prescaler period of 7: whichever comes first ends the range
        def slip(ghz, right):
            return 4 if right == 5 else right

        def early_slip(k, ghz, right):
            return 7 if ghz > 1.8 else (slip(ghz, right) if 1.3 < ghz < 1.33 else right)

        def early_seven(k, ghz, right):
            return 7 if 1.3 < ghz < 1.33 else (slip(ghz, right) if ghz > 1.8 else right)

        for fault in (early_slip, early_seven):
            self.lines = [line for line in self.lines if not line.startswith("glide") and not line.startswith("load")]
            self.glides(up_fault=fault)
            self.finish(0)
            self.assertAlmostEqual(divider.figures(self.folder)["fin_max_ghz"], 1.3, delta=0.04)

    def test_no_right_period_gives_an_empty_band(self):
        self.glides(up_fault=lambda k, ghz, right: 3)
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["fin_min_ghz"], divider.NO_BAND_MIN_GHZ)
        self.assertEqual(figures["fin_max_ghz"], divider.NO_BAND_MAX_GHZ)


class Counting(Folder):
    def test_one_long_period_is_one_miscount(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: right + 1 if (ghz, n, k) == ("1.35", 21, 2) else right))
        self.glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_divide_by_twice_n_miscounts(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: 2 * right if (ghz, n) == ("0.7", 16) else right))
        self.glides()
        self.finish(0)
        self.assertGreaterEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_missing_n_is_refused(self):
        self.select(0)
        self.counts()
        self.glides()
        self.lines.remove("count 1.0 19")
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)


class LoadSelect(Folder):
    def test_r_lo_when_r_hi_fails_at_the_top(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1)
        self.counts()
        self.glides()
        self.finish(1)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 1)
        self.assertEqual(figures["rhi_select_passes"], 2)
        self.assertEqual(figures["rlo_select_passes"], 3)
        self.assertIn("rlo_fin_max_ghz", figures)

    def test_r_hi_wins_a_tie_in_either_order(self):
        self.select(1)
        self.select(0)
        self.counts()
        self.glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["load_selected"], 0)

    def test_r_hi_when_r_lo_fails(self):
        self.select(0)
        self.select(1, fault=lambda ghz: wrong_below(0.7) if ghz == "0.65" else None)
        self.counts()
        self.glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["load_selected"], 0)

    def test_no_load_prints_failing_figures(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1, fault=lambda ghz: wrong_below(0.7) if ghz == "0.65" else None)
        self.counts()
        self.glides()
        self.finish(-1)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn(f"miscounts = {divider.NO_LOAD_MISCOUNTS}\n", out)
        self.assertIn("fin_max_ghz = 0\n", out)
        self.assertIn("note:", out)

    def test_deck_and_rule_disagree(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1)
        self.counts()
        self.glides()
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)


class BadInput(Folder):
    def complete(self):
        self.select(0)
        self.counts()
        self.glides()
        self.finish(0)

    def test_no_plan_fails(self):
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_missing_run_fails(self):
        self.complete()
        os.remove(self.path("glide_down.txt"))
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_run_fails(self):
        self.complete()
        with open(self.path("count_1.0_20.txt"), "w") as stream:
            stream.write("0 0.1 0\n1e-9 nan 1e-9\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_plan_fails(self):
        self.complete()
        with open(self.path("div_plan.txt"), "a") as stream:
            stream.write("count fast\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_flat_tap_fails(self):
        self.complete()
        t = np.linspace(0, 50e-9, 100)
        with open(self.path("select_0_1.0.txt"), "w") as stream:
            for value in t:
                stream.write(f"{value:.6e} 0.9 {value:.6e} 0 {value:.6e} 0\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
