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
WORST = 17
LEAST = 20
SELECT_NS = (23, WORST)
NS = (23, WORST, LEAST)
SELECT_GHZ = (0.65, 1.0, 1.45)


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


def modulus_pattern(n):
    p, s = divmod(n, 4)
    return [5] * s + [4] * (p - s)


def divider_edges(tap, n, fault=None, first=None, stop=None):
    """pclk and div_clk rising edges (as tap indices) of a right 4/5 prescaler and P/S counter,
    and the modulus that mc asks for in each prescaler period.

    The count starts two cycles after reset (or at tap index first) and ends
    at index stop. fault(k, ghz, modulus) may return another modulus for the
    k-th prescaler period.
    """
    pattern = modulus_pattern(n)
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


def walk_edges(periods, fault=None, shift=0):
    """Tap edge times and the pclk and div_clk edges (tap indices) of a walk, as the deck runs it.

    The anchor falls three cycles past the first ANCHOR_CYCLES after the reset,
    with a start-up edge seven cycles before it. The frequency switches on the input cycle
    after a period's planned start, as the deck's schedule puts it whatever the
    divider does. fault(k, n) may give the k-th period another length; shift
    moves every edge from the anchor on by that many input cycles.
    """
    f0 = periods[0][1] * 1e9
    anchor = int(np.ceil((RESET + divider.ANCHOR_CYCLES / f0) * f0)) + 3
    starts = anchor + np.concatenate([[0], np.cumsum([n for n, _ in periods])])
    total = starts[-1] + 3
    rates = np.full(total, f0)
    for k, (_, ghz) in enumerate(periods):
        rates[starts[k] + 1:] = ghz * 1e9
    tap = np.concatenate([[0.0], np.cumsum(1 / rates[:-1])])

    div, at = [anchor - 7], anchor + shift
    for k, (n, _) in enumerate(periods):
        div.append(at)
        at += n if fault is None else fault(k, n)
    if at < tap.size - 1:
        div.append(at)
    div = [index for index in div if index < tap.size - 1]
    pclk, asked = [], []
    for begin, end in zip(div, div[1:] + [tap.size - 1]):
        index = begin
        for modulus in modulus_pattern(max(16, end - begin)):
            if index >= end:
                break
            pclk.append(index)
            asked.append(modulus)
            index += modulus
    return tap, pclk, div, asked, tap[anchor + shift] + 150e-12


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
        self.lines = ["divider runs", f"reset {RESET}", f"nominal 23 worst {WORST} least {LEAST}"]

    def path(self, name):
        return os.path.join(self.folder, name)

    def walk(self, kind, load, periods, fault=None, shift=0, anchor_moved=0.0, file_periods=None):
        """A walk's run and plan lines; file_periods runs another stimulus than the plan says."""
        tap, pclk, div, asked, anchor = walk_edges(file_periods or periods, fault, shift)
        write_run(self.path(f"walk_{kind}_{load}.txt"), tap, pclk, div, asked)
        self.lines.append(f"walk {kind} {load} {anchor + anchor_moved:.6e}")
        self.lines += [f"expect {kind} {load} {n} {ghz:g}" for n, ghz in periods]

    def select(self, load, fault=None, ns=SELECT_NS):
        self.walk("select", load, divider.select_walk(ns), fault)

    def counts(self, load=0, fault=None, **options):
        self.walk("count", load, divider.count_walk(), fault, **options)

    def glide(self, load, way, n, fault=None, start=None, end=None, stop=None):
        """One glide at 2 % a cycle from start; stop (GHz) cuts it short of end."""
        start = start or (1.45 if load == 0 else 1.7)
        end = end or (0.4 if load == 0 else 0.45)
        beta = 0.02 if way == "up" else -0.02
        hold = RESET + (n + 20) / (start * 1e9)
        tap = input_edges(start, 2e-6, beta, hold, end if stop is None else stop)
        pclk, div, asked = divider_edges(tap, n, fault)
        write_run(self.path(f"glide_{load}_{way}_{n}.txt"), tap, pclk, div, asked)
        self.lines.append(f"glide {load} {way} {n} {start} {end}")

    def glides(self, faults=None, loads=(0, 1), ns=NS, bottom=None):
        """Downward glides; faults maps (load, n) to a prescaler fault."""
        for load in loads:
            for n in ns:
                self.glide(load, "down", n, (faults or {}).get((load, n)), end=bottom)

    def supply(self, load, vdd=1.8, ipre=-0.6e-3, iunit=-20e-6):
        t = np.linspace(0, 400e-9, 801)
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

    def bench(self, faults=None, load=0):
        """A whole bench run with R_hi chosen."""
        self.select(0)
        self.counts(load)
        self.glides(faults)
        self.finish(load)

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


def longer(at):
    """A walk fault: the periods listed in at run one input cycle long."""
    return lambda k, n: n + 1 if k in at else n


class RightDivider(Folder):
    def test_right_divider_picks_r_hi_and_counts_clean(self):
        self.bench()
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 0)
        self.assertEqual(figures["rhi_select_passes"], 3)
        self.assertEqual(figures["miscounts"], 0)
        # the upper edge is the glides' start, a bound; the lower one the glides'
        # last period, a prescaler period above their 0.4 GHz bottom
        self.assertEqual(figures["fin_max_ghz"], 1.45)
        self.assertEqual(figures["rhi_fmax_past_glide"], 1)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.42, delta=0.03)
        self.assertEqual(figures["rhi_fmin_past_glide"], 1)
        self.assertEqual(figures["n_worst"], WORST)
        self.assertNotIn("rlo_select_passes", figures)

    def test_power_and_bias(self):
        self.select(0)
        self.counts()
        self.glides()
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

    def test_prints_figures_and_bounds(self):
        self.bench({(1, 23): wrong_below(0.6), (1, WORST): wrong_below(0.7)})
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0\n", out)
        self.assertIn("band_move_pct = ", out)
        self.assertIn("note: lower band edge of rhi lies past its glide; rhi_fmin_ghz is at most that", out)
        self.assertIn("note: upper band edge of rhi lies past its glide; rhi_fmax_ghz is at least that", out)
        self.assertNotIn("lower band edge of rlo", out)

    def test_worst_n_equal_to_the_nominal_runs_once(self):
        self.lines[2] = "nominal 23 worst 23 least 23"
        self.select(0, ns=(23,))
        self.counts()
        self.glides(ns=(23,))
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["miscounts"], 0)
        self.assertNotIn(f"rhi_fmin_n{WORST}_ghz", figures)


class BandEdges(Folder):
    def setUp(self):
        super().setUp()
        self.select(0)
        self.counts()

    def test_lower_edge_at_the_first_wrong_period(self):
        self.glides({(0, 23): wrong_below(0.6)})
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["rhi_fmin_n23_ghz"], 0.6, delta=0.03)
        self.assertEqual(figures["rhi_fmin_n23_past_glide"], 0)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.6, delta=0.03)
        self.assertEqual(figures["rhi_fmin_past_glide"], 0)

    def test_worst_lower_edge_over_n_either_order(self):
        # the higher lower edge is the worst, whichever N holds it
        for first, second in ((0.6, 0.5), (0.5, 0.6)):
            with self.subTest(first=first, second=second):
                self.lines = [line for line in self.lines if not line.startswith(("glide", "load"))]
                self.glides({(0, 23): wrong_below(first), (0, WORST): wrong_below(second)})
                self.finish(0)
                self.assertAlmostEqual(divider.figures(self.folder)["fin_min_ghz"], max(first, second), delta=0.03)

    def test_first_fault_ends_the_range_in_either_order(self):
        # a modulus slip (4 for 5, still a legal modulus) and a prescaler period
        # of 7: whichever comes first on the way down ends the range
        def slip(right):
            return 4 if right == 5 else right

        def early_slip(k, ghz, right):
            return 7 if ghz < 0.5 else (slip(right) if 0.8 < ghz < 1.0 else right)

        def early_seven(k, ghz, right):
            return 7 if 0.8 < ghz < 1.0 else (slip(right) if ghz < 0.5 else right)

        for fault in (early_slip, early_seven):
            self.lines = [line for line in self.lines if not line.startswith(("glide", "load"))]
            self.glides({(0, 23): fault})
            self.finish(0)
            edge = divider.figures(self.folder)["rhi_fmin_n23_ghz"]
            self.assertTrue(0.8 < edge < 1.1, edge)

    def test_modulus_deaf_to_mc_ends_the_range(self):
        # below 0.8 GHz the prescaler divides by 4 whatever mc says: every
        # period is legal and the pattern still repeats, but it is wrong
        self.glides({(0, WORST): lambda k, ghz, right: 4 if ghz < 0.8 else right})
        self.finish(0)
        self.assertAlmostEqual(divider.figures(self.folder)["rhi_fmin_ghz"], 0.8, delta=0.05)

    def test_pclk_that_stops_is_an_edge_not_a_band_past_the_glide(self):
        self.glides({(0, 23): lambda k, ghz, right: 1000 if ghz < 0.7 else right})
        self.finish(0)
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["rhi_fmin_ghz"], 0.7, delta=0.04)
        self.assertEqual(figures["rhi_fmin_past_glide"], 0)

    def test_no_right_period_fails(self):
        # a band edge not found is no figure at all
        self.glides({(1, WORST): lambda k, ghz, right: 3})
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)
        self.assertNotEqual(self.main()[0], 0)

    def test_glide_that_stops_part_way_fails(self):
        self.glides(loads=(0,))
        self.glides(loads=(1,), ns=(23, LEAST))
        self.glide(1, "down", WORST, stop=0.6)
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "stops at"):
            divider.figures(self.folder)
        self.assertNotEqual(self.main()[0], 0)

    def test_glide_from_the_wrong_start_fails(self):
        self.glides()
        self.lines = [line.replace("glide 1 down 23 1.7 0.45", "glide 1 down 23 1.4 0.45") for line in self.lines]
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "starts at"):
            divider.figures(self.folder)


class BandMove(Folder):
    """band_move_pct, the least of 100 (rlo_fmin / rhi_fmin - 1) over every N, with R_lo's edge above and below R_hi's."""

    def setUp(self):
        super().setUp()
        self.select(0)
        self.counts()

    def edges(self, rhi, rlo):
        """Glides with the lower edges rhi and rlo (GHz, or one for each N)."""
        rhi = rhi if isinstance(rhi, tuple) else (rhi,) * len(NS)
        rlo = rlo if isinstance(rlo, tuple) else (rlo,) * len(NS)
        faults = {(0, n): wrong_below(edge) for n, edge in zip(NS, rhi)}
        faults |= {(1, n): wrong_below(edge) for n, edge in zip(NS, rlo)}
        self.glides(faults)
        self.finish(0)
        return divider.figures(self.folder)

    def test_r_lo_edge_above(self):
        figures = self.edges(0.5, (0.7, 0.9, 0.8))
        self.assertAlmostEqual(figures["rhi_fmin_ghz"], 0.5, delta=0.025)
        self.assertAlmostEqual(figures["rlo_fmin_ghz"], 0.9, delta=0.045)
        # the least move is at N = 23, where R_lo's edge is lowest
        self.assertAlmostEqual(figures["band_move_pct"], 40, delta=8)
        self.assertEqual(figures["band_move_n"], 23)
        # the selected load's rows read R_hi, not R_lo
        self.assertEqual(figures["fin_min_ghz"], figures["rhi_fmin_ghz"])

    def test_least_move_in_either_order(self):
        for low, high in ((0.7, 0.9), (0.9, 0.7)):
            with self.subTest(low=low, high=high):
                self.lines = [line for line in self.lines if not line.startswith(("glide", "load"))]
                figures = self.edges(0.5, (low, high, 0.95))
                self.assertEqual(figures["band_move_n"], 23 if low < high else WORST)
                self.assertAlmostEqual(figures["band_move_pct"], 100 * (0.7 / figures["rhi_fmin_ghz"] - 1), delta=8)

    def test_r_lo_edge_below(self):
        figures = self.edges(0.7, 0.55)
        self.assertAlmostEqual(figures["band_move_pct"], -21, delta=5)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.7, delta=0.035)

    def test_r_lo_past_its_glide_shows_no_move(self):
        self.glides({(1, 23): wrong_below(0.7), (1, WORST): wrong_below(0.7)})
        self.finish(0)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn(f"band_move_pct = {divider.NO_MOVE_PCT:g}\n", out)
        self.assertIn("note: R_lo shows no lower edge", out)

    def test_selected_r_lo_reads_its_own_edges(self):
        self.lines = [line for line in self.lines if not line.startswith(("walk", "expect"))]
        self.select(0, fault=lambda k, n: n + 1 if k == 5 else n)
        self.select(1)
        self.counts(load=1)
        self.glides({(1, 23): wrong_below(0.6), (1, WORST): wrong_below(0.65), (1, LEAST): wrong_below(0.55)})
        self.finish(1)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["load_selected"], 1)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.65, delta=0.035)
        self.assertEqual(figures["fin_max_ghz"], 1.7)
        self.assertIn("rlo_miscounts", figures)


class Counting(Folder):
    def counted(self, **options):
        self.select(0)
        self.counts(**options)
        self.glides()
        self.finish(0)
        return divider.figures(self.folder)["miscounts"]

    def test_one_long_period_is_one_miscount(self):
        # the 20th period, N = 17 at 0.7 GHz; the periods after it count right
        self.assertEqual(self.counted(fault=longer({19})), 1)

    def test_short_and_long_in_either_order(self):
        for first, second in ((-1, 1), (1, -1)):
            with self.subTest(first=first):
                self.lines = self.lines[:3]
                self.assertEqual(self.counted(fault=lambda k, n: n + {3: first, 11: second}.get(k, 0)), 2)

    def test_divide_by_twice_n_miscounts(self):
        self.assertGreaterEqual(self.counted(fault=lambda k, n: 2 * n if k == 0 else n), 1)

    def test_div_clk_that_stops_part_way_is_a_miscount(self):
        # the counter stops after the 12th period: every later one is missing
        self.assertEqual(self.counted(fault=lambda k, n: 10000 if k == 11 else n), 27 - 11)

    def test_start_up_before_the_anchor_is_not_judged(self):
        # the walk's own anchor, a period later than the pilot's, is refused
        self.assertEqual(self.counted(), 0)
        self.lines = self.lines[:3]
        with self.assertRaisesRegex(ValueError, "pilot"):
            self.counted(anchor_moved=20e-9)

    def test_stimulus_off_its_plan_is_refused(self):
        walk = divider.count_walk()
        moved = [(n, 1.0 if ghz == 0.7 else ghz) for n, ghz in walk]
        self.select(0)
        self.walk("count", 0, walk, file_periods=[walk[0]] + moved[1:])
        self.glides()
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "not 0.7 GHz"):
            divider.figures(self.folder)

    def test_missing_walk_is_refused(self):
        self.select(0)
        self.glides()
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "count walk"):
            divider.figures(self.folder)

    def test_walk_with_a_period_left_out_is_refused(self):
        self.select(0)
        self.counts()
        self.lines.remove("expect count 0 19 1")
        self.glides()
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)

    def test_no_anchor_counts_every_period(self):
        self.select(0)
        self.lines.append("walk count 0 none")
        self.glides()
        self.finish(0)
        self.assertEqual(divider.figures(self.folder)["miscounts"], 27)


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
    """A mismatch sample: load select and the chosen load's downward glides only."""

    def sample(self, fault=None, load=0):
        self.lines.append("sample")
        self.select(0)
        self.glides({(load, WORST): fault}, loads=(load,), ns=SELECT_NS, bottom=0.65)
        self.finish(0)

    def test_sample_gives_the_worst_lower_edge(self):
        self.sample(fault=wrong_below(0.8))
        figures = divider.figures(self.folder)
        self.assertAlmostEqual(figures["fin_min_ghz"], 0.8, delta=0.04)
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

    def test_sample_without_its_glides_is_refused(self):
        self.lines.append("sample")
        self.select(0)
        self.finish(0)
        with self.assertRaises(ValueError):
            divider.figures(self.folder)

    def test_run_without_r_lo_glides_is_refused(self):
        self.select(0)
        self.counts()
        self.glides(loads=(0,))
        self.finish(0)
        self.assertNotEqual(self.main()[0], 0)


class LoadSelect(Folder):
    def fails_at(self, probe):
        """A select walk fault: the first period at probe GHz runs one cycle long."""
        first = [period[1] for period in divider.select_walk(SELECT_NS)].index(probe)
        return longer({first})

    def rest(self, load):
        self.counts(load)
        self.glides()
        self.finish(load)
        return divider.figures(self.folder)

    def test_r_lo_when_r_hi_fails_at_the_top(self):
        self.select(0, fault=self.fails_at(1.45))
        self.select(1)
        figures = self.rest(1)
        self.assertEqual(figures["load_selected"], 1)
        self.assertEqual(figures["rhi_select_passes"], 2)
        self.assertEqual(figures["rlo_select_passes"], 3)

    def test_one_wrong_period_at_the_worst_n_fails_r_hi(self):
        # the first period at the worst N, 0.65 GHz
        self.select(0, fault=longer({3}))
        self.select(1)
        self.assertEqual(self.rest(1)["rhi_select_passes"], 2)

    def test_r_lo_tried_although_r_hi_passed_is_refused(self):
        self.select(0)
        self.select(1)
        with self.assertRaisesRegex(ValueError, "R_lo was tried"):
            self.rest(0)

    def test_r_hi_failing_without_r_lo_is_refused(self):
        self.select(0, fault=self.fails_at(0.65))
        self.counts()
        self.glides()
        self.finish(-1)
        with self.assertRaisesRegex(ValueError, "not tried"):
            divider.figures(self.folder)

    def test_no_load_prints_failing_figures(self):
        self.select(0, fault=self.fails_at(1.45))
        self.select(1, fault=self.fails_at(0.65))
        self.counts()
        self.glides()
        self.finish(-1)
        code, out = self.main()
        self.assertEqual(code, 0)
        self.assertIn(f"miscounts = {divider.NO_LOAD_MISCOUNTS}\n", out)
        self.assertIn("fin_max_ghz = 0\n", out)
        self.assertIn("note: no load", out)

    def test_div_clk_that_stops_fails_load_select(self):
        self.select(0, fault=lambda k, n: 10000 if k == 4 else n)
        self.select(1)
        figures = self.rest(1)
        self.assertLess(figures["rhi_select_passes"], 3)
        self.assertEqual(figures["load_selected"], 1)

    def test_deck_and_rule_disagree(self):
        self.select(0, fault=self.fails_at(1.45))
        self.select(1)
        with self.assertRaisesRegex(ValueError, "rule picks"):
            self.rest(0)


class Sweep(Folder):
    """An N sweep run: both loads' count walks at its N and glides both ways."""

    def setUp(self):
        super().setUp()
        self.lines = ["divider runs", f"reset {RESET}", "sweep 19"]
        self.periods = [(19, float(ghz)) for ghz in divider.SWEEP_GHZ for _ in range(2)]

    def sweep(self, rlo_fault=None, rlo_low=None):
        for load in (0, 1):
            self.walk("count", load, self.periods, rlo_fault if load else None)
            self.glide(load, "down", 19, wrong_below(rlo_low) if load and rlo_low else None, end=0.3)
            self.glide(load, "up", 19, wrong_above(3.2 if load else 2.6), end=4.0)
        with open(self.path("div_plan.txt"), "w") as stream:
            stream.write("\n".join(self.lines) + "\n")

    def test_both_loads_edges_and_counts(self):
        # a long period and a short one after it
        self.sweep(rlo_fault=lambda k, n: n + {0: 1, 1: -1}.get(k, 0), rlo_low=0.75)
        figures = divider.figures(self.folder)
        self.assertEqual(figures["n"], 19)
        self.assertAlmostEqual(figures["rhi_fmax_ghz"], 2.6, delta=0.13)
        self.assertAlmostEqual(figures["rlo_fmax_ghz"], 3.2, delta=0.16)
        self.assertAlmostEqual(figures["rlo_fmin_ghz"], 0.75, delta=0.04)
        self.assertEqual(figures["rhi_fmin_past_glide"], 1)
        self.assertEqual(figures["rhi_miscounts"], 0)
        self.assertEqual(figures["rlo_miscounts"], 2)
        self.assertNotIn("miscounts", figures)

    def test_sweep_without_an_upward_glide_is_refused(self):
        self.sweep()
        self.lines = [line for line in self.lines if not line.startswith("glide 1 up")]
        with open(self.path("div_plan.txt"), "w") as stream:
            stream.write("\n".join(self.lines) + "\n")
        with self.assertRaisesRegex(ValueError, "sweep run"):
            divider.figures(self.folder)


class BadInput(Folder):
    def test_no_plan_fails(self):
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_missing_run_fails(self):
        self.bench()
        os.remove(self.path("glide_1_down_23.txt"))
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_run_fails(self):
        self.bench()
        with open(self.path("walk_count_0.txt"), "w") as stream:
            stream.write("0 0.1 0\n1e-9 nan 1e-9\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_garbled_plan_fails(self):
        self.bench()
        with open(self.path("div_plan.txt"), "a") as stream:
            stream.write("expect count 0 20\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_plan_of_both_kinds_fails(self):
        self.lines.append("sweep 19")
        self.bench()
        with self.assertRaisesRegex(ValueError, "or both"):
            divider.figures(self.folder)

    def test_worst_n_outside_the_range_fails(self):
        self.lines[2] = "nominal 23 worst 27 least 20"
        self.bench()
        with self.assertRaisesRegex(ValueError, "worst and least N"):
            divider.figures(self.folder)

    def test_glide_going_the_wrong_way_is_refused(self):
        self.bench()
        with open(self.path("div_plan.txt"), "a") as stream:
            stream.write("glide 1 up 23 1.7 0.2\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)

    def test_missing_hold_fails(self):
        self.lines.append("hold 1 1e-8 3e-8")
        self.bench()
        self.assertNotEqual(self.main()[0], 0)

    def test_power_of_the_wrong_sign_fails(self):
        self.hold(1, ipre=0.5e-3)
        self.bench()
        with self.assertRaisesRegex(ValueError, "not a positive number"):
            divider.figures(self.folder)

    def test_flat_tap_fails(self):
        self.bench()
        t = np.linspace(0, 50e-9, 100)
        with open(self.path("walk_select_0.txt"), "w") as stream:
            for value in t:
                stream.write(f"{value:.6e} 0.9 {value:.6e} 0 {value:.6e} 0 {value:.6e} 0\n")
        code, _ = self.main()
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
