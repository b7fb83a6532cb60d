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
STEPS = [(16, 0, 58), (17, 58, 119), (18, 119, 183), (19, 183, 250), (20, 250, 320),
         (21, 320, 393), (22, 393, 469), (23, 469, 548), (24, 548, 630)]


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


def divider_edges(tap, n, fault=None, first=None, stop=None):
    """pclk and div_clk rising edges (as tap indices) of a right 4/5 prescaler and P/S counter,
    and the modulus that mc asks for in each prescaler period.

    The count starts two cycles after reset (or at tap index first) and ends
    at index stop. fault(k, ghz, modulus) may return another modulus for the
    k-th prescaler period.
    """
    p, s = divmod(n, 4)
    pattern = [5] * s + [4] * (p - s)
    index = int(np.searchsorted(tap, RESET)) + 2 if first is None else first
    stop = tap.size if stop is None else stop
    pclk, div, asked, k = [], [], [], 0
    while index < stop:
        if k % len(pattern) == 0:
            div.append(index)
        pclk.append(index)
        modulus = pattern[k % len(pattern)]
        asked.append(modulus)
        if fault is not None and index + 1 < tap.size:
            modulus = fault(k, 1e-9 / (tap[index + 1] - tap[index]), modulus)
        index += modulus
        k += 1
    return pclk, div, asked


def write_run(path, tap, pclk, div, asked=None, delay=150e-12):
    """wrdata columns tap, pclk, div_clk and, given the moduli asked, mc.

    mc takes the value for a prescaler period 300 ps after the pclk edge
    before it, as the counter does.
    """
    period = np.min(np.diff(tap))
    t = np.arange(0, tap[-1] + period, period / 20)
    high = lambda edges, width: (tap[edges] + delay, [tap[min(i + width, tap.size - 1)] + delay for i in edges])
    columns = [wave(t, tap, tap + np.append(np.diff(tap), period) / 2), wave(t, *high(pclk, 2)), wave(t, *high(div, 4))]
    if asked is not None:
        changes = np.concatenate([[-1.0], tap[pclk[:-1]] + delay + 300e-12])
        values = np.array([VDD * (m == 5) for m in asked])
        columns.append(values[np.searchsorted(changes, t, side="right") - 1])
    with open(path, "w") as stream:
        for row in zip(*[value for column in columns for value in (t, column)]):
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
            pclk, div, _ = divider_edges(tap, 23, fault(ghz) if fault else None)
            write_run(self.path(f"select_{load}_{ghz}.txt"), tap, pclk, div)
            self.lines.append(f"select {load} {ghz} 23")

    def counts(self, fault=None):
        for ghz in COUNT_GHZ:
            tap = input_edges(float(ghz), 630.5 / float(ghz) * 1e-9)
            pclk, div = [], []
            for n, start, end in STEPS:
                found = divider_edges(tap, n, fault(ghz, n) if fault else None, start + 5, end)[:2]
                pclk += found[0]
                div += found[1]
                self.lines.append(f"count {ghz} {n} {start} {end}")
            write_run(self.path(f"count_{ghz}.txt"), tap, pclk, div)

    def glides(self, up_fault=None, down_fault=None, ways=("up", "down"), load=0, stop=None):
        """Glides of one load from 1.0 GHz to 2.5 and 0.2 GHz; stop (GHz) cuts a glide short."""
        hold = RESET + 30e-9
        for way, beta, end, fault in (("up", 0.01, 2.5, up_fault), ("down", -0.01, 0.2, down_fault)):
            if way not in ways:
                continue
            tap = input_edges(1.0, 2e-6, beta, hold, end if stop is None else stop)
            pclk, div, asked = divider_edges(tap, 23, fault)
            write_run(self.path(f"glide_{load}_{way}.txt"), tap, pclk, div, asked)
            self.lines.append(f"glide {load} {way} 23 1.0 {end}")

    def both_glides(self, rhi=(None, None), rlo=(None, None)):
        """Both loads' glides; each pair is (up_fault, down_fault)."""
        self.glides(*rhi, load=0)
        self.glides(*rlo, load=1)

    def supply(self, load, vdd=1.8, ipre=-0.6e-3, iunit=-20e-6):
        t = np.linspace(0, 100e-9, 201)
        with open(self.path(f"supply_{load}.txt"), "w") as stream:
            for value in t:
                stream.write(f"{value:.6e} {vdd} {value:.6e} {ipre} {value:.6e} {iunit}\n")
        self.lines.append(f"supply {load}")

    def hold(self, load, ipre=-0.6e-3, later=-0.9e-3):
        """A glide's supply: ipre over the hold window (10 to 30 ns), later after it."""
        t = np.linspace(0, 60e-9, 601)
        with open(self.path(f"hold_{load}.txt"), "w") as stream:
            for value in t:
                current = ipre if value <= 30.05e-9 else later
                stream.write(f"{value:.6e} 1.8 {value:.6e} {current}\n")
        self.lines.append(f"hold {load} 1e-8 3e-8")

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
        self.both_glides()
        self.supply(0)
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 0)
        self.assertEqual(figures["rhi_select_passes"], 3)
        self.assertEqual(figures["miscounts"], 0)
        # the glides end near 2.5 and 0.2 GHz, one prescaler period short
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.5, delta=0.15)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, delta=0.015)
        self.assertEqual(figures["rhi_fmin_past_glide"], 1)
        self.assertEqual(figures["rlo_fmax_past_glide"], 1)
        self.assertNotIn("rlo_select_passes", figures)

    def test_power_and_bias(self):
        self.select(0)
        self.counts()
        self.both_glides()
        self.supply(0, vdd=1.8, ipre=-0.6e-3, iunit=-20e-6)
        self.hold(0, ipre=-0.5e-3)
        self.hold(1, ipre=-0.8e-3)
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["prescaler_mw"], 1.08, places=6)
        self.assertAlmostEqual(figures["bias_ua"], 20.0, places=6)
        # the hold window alone, not the glide after it
        self.assertAlmostEqual(figures["rhi_prescaler_mw"], 0.9, places=6)
        self.assertAlmostEqual(figures["rlo_prescaler_mw"], 1.44, places=6)

    def test_prints_figures(self):
        self.select(0)
        self.counts()
        self.both_glides(rlo=(wrong_above(2.0), wrong_below(0.6)))
        self.finish(0)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0\n", out)
        self.assertIn("band_move_pct = ", out)
        self.assertIn("note: lower band edge of rhi lies past its glide", out)
        self.assertNotIn("edge of rlo", out)


class BandEdges(Folder):
    def setUp(self):
        super().setUp()
        self.select(0)
        self.counts()

    def test_upper_edge_at_the_first_wrong_period(self):
        self.both_glides(rhi=(wrong_above(1.6), None))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_max_ghz"], 1.6, delta=0.06)
        self.assertEqual(figures["rhi_fmax_past_glide"], 0)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.2, delta=0.015)

    def test_lower_edge_at_the_first_wrong_period(self):
        self.both_glides(rhi=(None, wrong_below(0.6)))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.6, delta=0.03)
        self.assertEqual(figures["rhi_fmin_past_glide"], 0)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.5, delta=0.15)

    def test_first_fault_ends_the_range_in_either_order(self):
        # a modulus slip (4 for 5, still a legal modulus) and a prescaler period
        # of 7: whichever comes first ends the range
        def slip(right):
            return 4 if right == 5 else right

        def early_slip(k, ghz, right):
            return 7 if ghz > 1.8 else (slip(right) if 1.3 < ghz < 1.4 else right)

        def early_seven(k, ghz, right):
            return 7 if 1.3 < ghz < 1.4 else (slip(right) if ghz > 1.8 else right)

        for fault in (early_slip, early_seven):
            self.lines = [line for line in self.lines if not line.startswith(("glide", "load"))]
            self.both_glides(rhi=(fault, None))
            self.finish(0)
            # one period below the first fault, which lies between 1.3 and 1.4 GHz
            edge = divider.figures(self.folder)["fin_max_ghz"]
            self.assertTrue(1.2 < edge < 1.4, edge)

    def test_modulus_deaf_to_mc_ends_the_range(self):
        # above 1.5 GHz the prescaler divides by 4 whatever mc says: every
        # period is legal and the pattern still repeats, but it is wrong
        self.both_glides(rhi=(lambda k, ghz, right: 4 if ghz > 1.5 else right, None))
        self.finish(0)
        self.assertAlmostEqual(divider.figures(self.folder)["fin_max_ghz"], 1.5, delta=0.07)

    def test_counter_fault_alone_leaves_the_prescaler_band(self):
        # the output flop slips one pclk period late above 1.7 GHz while the
        # prescaler periods stay right: a count fault, not a band edge
        self.both_glides()
        path = self.path("glide_0_up.txt")
        data = np.loadtxt(path)
        t, div = data[:, 4], data[:, 5]
        rises = np.nonzero((div[:-1] < VDD / 2) & (div[1:] >= VDD / 2))[0]
        late = rises[t[rises] > t[np.argmax(t > 0.6 * t[-1])]]
        if late.size:
            shift = int(np.argmax(t > t[late[0]] + 2e-9)) - late[0]
            data[late[0]:, 5] = np.roll(div, shift)[late[0]:]
        np.savetxt(path, data, fmt="%.9e")
        self.finish(0)
        self.assertAlmostEqual(divider.figures(self.folder)["fin_max_ghz"], 2.5, delta=0.15)

    def test_pclk_that_stops_is_an_edge_not_a_band_past_the_glide(self):
        self.both_glides(rhi=(lambda k, ghz, right: 1000 if ghz > 1.8 else right, None))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_max_ghz"], 1.8, delta=0.09)
        self.assertEqual(figures["rhi_fmax_past_glide"], 0)

    def test_no_right_period_fails(self):
        # a band edge not found is no figure at all
        self.both_glides(rlo=(lambda k, ghz, right: 3, None))
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)
        self.assertNotEqual(self.main()[0], 0)

    def test_glide_that_stops_part_way_fails(self):
        self.glides(load=0)
        self.glides(load=1, ways=("up",))
        self.glides(load=1, ways=("down",), stop=0.45)
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "stops at"):
            divider.figures(self.folder)
        self.assertNotEqual(self.main()[0], 0)

    def test_glide_from_the_wrong_start_fails(self):
        self.both_glides()
        self.lines = [line.replace("glide 1 up 23 1.0 2.5", "glide 1 up 23 1.4 2.5") for line in self.lines]
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "starts at"):
            divider.figures(self.folder)


class BandMove(Folder):
    """band_move_pct = 100 (rlo_fmin / rhi_fmin - 1), with R_lo's lower edge above and below R_hi's."""

    def setUp(self):
        super().setUp()
        self.select(0)
        self.counts()

    def test_r_lo_edge_above(self):
        self.both_glides(rhi=(None, wrong_below(0.4)), rlo=(None, wrong_below(0.7)))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["rhi_fmin_ghz"], 0.4, delta=0.02)
        self.assertAlmostEqual(figures["rlo_fmin_ghz"], 0.7, delta=0.035)
        self.assertAlmostEqual(figures["band_move_pct"], 75, delta=8)
        # the selected load's rows read R_hi, not R_lo
        self.assertEqual(figures["fin_min_ghz"], figures["rhi_fmin_ghz"])

    def test_r_lo_edge_below(self):
        self.both_glides(rhi=(None, wrong_below(0.7)), rlo=(None, wrong_below(0.4)))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["band_move_pct"], -43, delta=5)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.7, delta=0.035)

    def test_selected_r_lo_reads_its_own_edges(self):
        self.lines = [line for line in self.lines if not line.startswith("select")]
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1)
        self.both_glides(rhi=(wrong_above(1.4), None), rlo=(wrong_above(2.1), wrong_below(0.6)))
        self.finish(1)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 1)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.6, delta=0.03)
        self.assertAlmostEqual(figures["fin_max_ghz"], 2.1, delta=0.1)
        self.assertAlmostEqual(figures["rhi_fmax_ghz"], 1.4, delta=0.07)


class Counting(Folder):
    def test_one_long_period_is_one_miscount(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: right + 1 if (ghz, n, k) == ("1.35", 21, 7) else right))
        self.both_glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_first_period_after_reset_is_not_judged(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: right + 4 if (ghz, n, k) == ("1.0", 19, 0) else right))
        self.both_glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["miscounts"], 0)

    def test_divide_by_twice_n_miscounts(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: 2 * right if (ghz, n) == ("0.7", 16) else right))
        self.both_glides()
        self.finish(0)
        self.assertGreaterEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_div_clk_that_stops_part_way_is_a_miscount(self):
        # at 1.35 GHz, N = 22, the counter stops after the first judged period
        def stop(ghz, n):
            if (ghz, n) != ("1.35", 22):
                return None
            return lambda k, f, right: 1000 if k == 2 * 6 - 1 else right
        self.select(0)
        self.counts(fault=stop)
        self.both_glides()
        self.finish(0)
        self.assertGreaterEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_silent_step_is_a_miscount(self):
        self.select(0)
        self.counts(fault=lambda ghz, n: (lambda k, f, right: 1000) if (ghz, n) == ("0.7", 18) else None)
        self.both_glides()
        self.finish(0)
        self.assertGreaterEqual(divider.figures(self.folder)["miscounts"], 1)

    def test_missing_n_is_refused(self):
        self.select(0)
        self.counts()
        self.both_glides()
        self.lines.remove("count 1.0 19 183 250")
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)


class Window(unittest.TestCase):
    """window_periods on a 1 GHz input and a divide-by-8 output that lags it by 0.2 ns."""

    def setUp(self):
        self.inputs = np.arange(200) * 1e-9
        self.outputs = self.inputs[3:200:8] + 0.2e-9

    def test_right_output(self):
        # 18 edges from 11.2 to 147.2 ns: the first period is not judged
        self.assertEqual(divider.window_periods(self.inputs, self.outputs, 8, 10e-9, 150e-9), (0, 16))
        self.assertEqual(divider.window_periods(self.inputs, self.outputs, 8, 10e-9, 150e-9, skip=0), (0, 17))

    def test_output_that_stops_part_way_counts_the_periods_it_missed(self):
        stopped = self.outputs[self.outputs < 60e-9]
        self.assertEqual(divider.window_periods(self.inputs, stopped, 8, 10e-9, 150e-9), (11, 16))
        # three edges and then nothing: one period seen, every later one missed
        self.assertEqual(divider.window_periods(self.inputs, self.outputs[:4], 8, 10e-9, 150e-9), (15, 16))

    def test_no_output_counts_what_the_window_holds(self):
        # 139 input edges inside the window hold 17 periods, one not judged
        self.assertEqual(divider.window_periods(self.inputs, np.zeros(0), 8, 10e-9, 150e-9), (16, 16))

    def test_an_edge_due_at_the_window_end_is_not_missed(self):
        # the next edge would come at 155.2 ns, past a window that ends at 155 ns
        self.assertEqual(divider.window_periods(self.inputs, self.outputs[:19], 8, 10e-9, 155e-9)[0], 0)
        self.assertEqual(divider.window_periods(self.inputs, self.outputs[:19], 8, 10e-9, 156e-9)[0], 1)

    def test_an_edge_due_after_the_last_input_edge_is_not_missed(self):
        # a lag of 0.46 cycles puts the next edge at 199.46 ns, after the last
        # input edge (199 ns) that the record holds and inside the window
        late = self.inputs[7:192:8] + 0.46e-9
        self.assertEqual(divider.window_periods(self.inputs, late, 8, 10e-9, 200e-9), (0, 21))
        # one edge fewer and the edge due at 191.46 ns is missed
        self.assertEqual(divider.window_periods(self.inputs, late[:-1], 8, 10e-9, 200e-9), (1, 21))

    def test_wrong_ratio(self):
        self.assertEqual(divider.window_periods(self.inputs, self.outputs, 7, 10e-9, 150e-9)[0], 16)
        self.assertEqual(divider.window_periods(self.inputs, self.outputs, 16, 10e-9, 150e-9)[0], 16)

    def test_one_slip_is_one_wrong_period(self):
        slipped = np.concatenate((self.outputs[:10], self.outputs[10:] + 1e-9))
        self.assertEqual(divider.window_periods(self.inputs, slipped, 8, 10e-9, 150e-9), (1, 16))

    def test_window_too_short_for_a_judged_period(self):
        self.assertEqual(divider.window_periods(self.inputs, self.outputs, 8, 10e-9, 22e-9), (1, 1))


class Sample(Folder):
    """A mismatch sample: load select and the selected load's downward glide only."""

    def sample(self, down_fault=None, load=0):
        self.lines.append("sample")
        self.select(0)
        self.glides(down_fault=down_fault, ways=("down",), load=load)
        self.finish(0)

    def test_sample_gives_the_lower_edge(self):
        self.sample(down_fault=wrong_below(0.6))
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.6, delta=0.03)
        self.assertNotIn("miscounts", figures)
        self.assertNotIn("fin_max_ghz", figures)
        self.assertNotIn("band_move_pct", figures)

    def test_sample_of_the_other_load_is_refused(self):
        self.sample(load=1)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)

    def test_sample_with_counts_is_refused(self):
        self.counts()
        self.sample()
        with self.assertRaises(ValueError):
            divider.figures(self.folder)

    def test_sample_without_its_glide_is_refused(self):
        self.lines.append("sample")
        self.select(0)
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)

    def test_run_without_counts_is_refused(self):
        self.select(0)
        self.both_glides()
        self.finish(0)
        self.assertNotEqual(self.main()[0], 0)

    def test_run_without_r_lo_glides_is_refused(self):
        self.select(0)
        self.counts()
        self.glides(load=0)
        self.finish(0)
        self.assertNotEqual(self.main()[0], 0)


class LoadSelect(Folder):
    def test_r_lo_when_r_hi_fails_at_the_top(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1)
        self.counts()
        self.both_glides()
        self.finish(1)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 1)
        self.assertEqual(figures["rhi_select_passes"], 2)
        self.assertEqual(figures["rlo_select_passes"], 3)
        self.assertIn("rlo_miscounts", figures)

    def test_r_hi_wins_a_tie_in_either_order(self):
        self.select(1)
        self.select(0)
        self.counts()
        self.both_glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["load_selected"], 0)

    def test_r_hi_when_r_lo_fails(self):
        self.select(0)
        self.select(1, fault=lambda ghz: wrong_below(0.7) if ghz == "0.65" else None)
        self.counts()
        self.both_glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["load_selected"], 0)

    def test_no_load_prints_failing_figures(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1, fault=lambda ghz: wrong_below(0.7) if ghz == "0.65" else None)
        self.counts()
        self.both_glides()
        self.finish(-1)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn(f"miscounts = {divider.NO_LOAD_MISCOUNTS}\n", out)
        self.assertIn("fin_max_ghz = 0\n", out)
        self.assertIn("note: no load", out)

    def test_start_up_period_of_a_select_run_is_not_judged(self):
        # the short reset leaves the counter anywhere: a first period of 24 at 0.65 GHz
        self.select(0, fault=lambda ghz: (lambda k, f, right: right + 1 if k == 0 else right) if ghz == "0.65" else None)
        self.counts()
        self.both_glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["rhi_select_passes"], 3)

    def test_wrong_second_period_fails_load_select(self):
        self.select(0, fault=lambda ghz: (lambda k, f, right: right + 1 if k == 6 else right) if ghz == "0.65" else None)
        self.select(1)
        self.counts()
        self.both_glides()
        self.finish(1)
        self.assertEqual(divider.figures(self.folder)["rhi_select_passes"], 2)

    def test_div_clk_that_stops_fails_load_select(self):
        # R_hi at 1.45 GHz stops after three div_clk edges, so R_lo is chosen
        self.select(0, fault=lambda ghz: (lambda k, f, right: 1000 if k == 2 * 6 - 1 else right) if ghz == "1.45" else None)
        self.select(1)
        self.counts()
        self.both_glides()
        self.finish(1)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["rhi_select_passes"], 2)
        self.assertEqual(figures["load_selected"], 1)

    def test_deck_and_rule_disagree(self):
        self.select(0, fault=lambda ghz: wrong_above(1.4) if ghz == "1.45" else None)
        self.select(1)
        self.counts()
        self.both_glides()
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)


class BadInput(Folder):
    def complete(self):
        self.select(0)
        self.counts()
        self.both_glides()
        self.finish(0)

    def test_no_plan_fails(self):
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_missing_run_fails(self):
        self.complete()
        os.remove(self.path("glide_1_down.txt"))
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_run_fails(self):
        self.complete()
        with open(self.path("count_1.0.txt"), "w") as stream:
            stream.write("0 0.1 0\n1e-9 nan 1e-9\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_plan_fails(self):
        self.complete()
        with open(self.path("div_plan.txt"), "a") as stream:
            stream.write("count 1.0 20 320 250\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_glide_going_the_wrong_way_is_refused(self):
        self.complete()
        with open(self.path("div_plan.txt"), "a") as stream:
            stream.write("glide 1 up 23 1.0 0.2\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_missing_hold_fails(self):
        self.select(0)
        self.counts()
        self.both_glides()
        self.lines.append("hold 1 1e-8 3e-8")
        self.finish(0)
        self.assertNotEqual(self.main()[0], 0)

    def test_power_of_the_wrong_sign_fails(self):
        self.select(0)
        self.counts()
        self.both_glides()
        self.hold(1, ipre=0.5e-3)
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "not a positive number"):
            divider.figures(self.folder)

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
