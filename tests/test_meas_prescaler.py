import contextlib
import io
import unittest

from meas import divider, prescaler
from tests import test_meas_divider
from tests.test_meas_divider import LEAST, RESET, SELECT_NS as NS, WORST, walk_edges, write_run


class Folder(test_meas_divider.Folder):
    """The divider tests' folder with the prescaler bench's plan and walks."""

    def setUp(self):
        super().setUp()
        self.lines = ["prescaler runs", f"reset {RESET}", f"nominal 23 worst {WORST} least {LEAST}"]

    def pre_walk(self, kind, load, frequencies, fault=None, asked_fault=None, stop=None):
        """A walk whose pclk periods may be bent: fault(k, modulus) gives the k-th pclk period another length."""
        periods = prescaler.pre_walk(NS, frequencies)
        tap, pclk, div, asked, anchor = walk_edges(periods)
        if fault is not None or stop is not None:
            moved, at = [], pclk[0]
            for k, modulus in enumerate(asked):
                if stop is not None and at >= stop:
                    break
                moved.append(at)
                at += fault(k, modulus) if fault else modulus
            pclk = [index for index in moved if index < tap.size - 1]
            asked = asked[:len(pclk)]
        if asked_fault is not None:
            asked = [asked_fault(k, m) for k, m in enumerate(asked)]
        write_run(self.path(f"walk_{kind}_{load}.txt"), tap, pclk, div, asked)
        self.lines.append(f"walk {kind} {load} {anchor:.6e}")
        self.lines += [f"expect {kind} {load} {n} {ghz:g}" for n, ghz in periods]

    def counts(self, load=0, **options):
        self.pre_walk("count", load, prescaler.COUNT_GHZ, **options)

    def band(self, **options):
        self.pre_walk("band", 1, prescaler.BAND_GHZ, **options)

    def finish(self, load):
        self.lines.append(f"load {load}")
        with open(self.path(prescaler.PLAN), "w") as stream:
            stream.write("\n".join(self.lines) + "\n")

    def run_all(self, load=0, **options):
        self.select(0)
        self.counts(load, **options)
        self.band()
        self.finish(load)
        return prescaler.figures(self.folder)

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = prescaler.main(["prescaler", self.folder])
        return code, out.getvalue() + err.getvalue()


class Counts(Folder):
    def test_right_prescaler_counts_clean_with_both_loads(self):
        found = self.run_all()
        self.assertEqual(found["load_selected"], 0)
        self.assertEqual(found["miscounts"], 0)
        self.assertEqual(found["rlo_miscounts"], 0)
        # two periods of 23 and of 17 at each frequency: about 18 pclk periods each
        self.assertGreaterEqual(found["periods"], 3 * 16)
        self.assertGreaterEqual(found["rlo_periods"], 2 * 16)

    def test_one_long_period_is_one_miscount(self):
        # the 45th pclk period after the start-up edge, at 0.7 GHz
        found = self.run_all(fault=lambda k, m: m + 1 if k == 45 else m)
        self.assertEqual(found["miscounts_0p7"], 1)
        self.assertEqual(found["miscounts"], 1)

    def test_five_where_mc_asks_four_and_four_where_it_asks_five(self):
        # the same count in either direction
        for wrong in ({4: 5}, {5: 4}):
            with self.subTest(wrong=wrong):
                self.setUp()
                found = self.run_all(fault=lambda k, m: wrong.get(m, m) if k in (40, 41, 42, 43) else m)
                self.assertGreaterEqual(found["miscounts"], 1)
                self.assertLessEqual(found["miscounts"], 4)

    def test_prescaler_deaf_to_mc_miscounts_every_swallow(self):
        found = self.run_all(fault=lambda k, m: 4)
        self.assertGreaterEqual(found["miscounts"], 20)

    def test_mc_read_inverted_miscounts(self):
        found = self.run_all(asked_fault=lambda k, m: 9 - m)
        self.assertGreaterEqual(found["miscounts"], 40)

    def test_pclk_that_stops_part_way_counts_what_it_missed(self):
        # pclk stops at input cycle 120, inside the walk's 1.0 GHz part
        found = self.run_all(stop=120)
        self.assertGreaterEqual(found["miscounts_1p0"], 5)
        self.assertGreaterEqual(found["miscounts_0p7"], 12)
        self.assertEqual(found["miscounts_1p35"], 0)

    def test_r_lo_fault_shows_in_its_own_figure(self):
        self.select(0)
        self.counts()
        self.band(fault=lambda k, m: 6 if k == 10 else m)
        self.finish(0)
        found = prescaler.figures(self.folder)
        self.assertEqual(found["miscounts"], 0)
        self.assertEqual(found["rlo_miscounts_1p7"], 1)

    def test_no_load_prints_a_failing_figure(self):
        fault = test_meas_divider.longer({5})
        self.select(0, fault)
        self.select(1, fault)
        self.counts()
        self.band()
        self.finish(-1)
        self.assertEqual(prescaler.figures(self.folder)["miscounts"], prescaler.NO_LOAD_MISCOUNTS)

    def test_r_lo_when_r_hi_fails(self):
        self.select(0, test_meas_divider.longer({0}))
        self.select(1)
        self.counts(1)
        self.band()
        self.finish(1)
        self.assertEqual(prescaler.figures(self.folder)["load_selected"], 1)

    def test_deck_load_against_the_rule_is_refused(self):
        self.select(0)
        self.counts(1)
        self.band()
        self.finish(1)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_prints_figures(self):
        self.run_all()
        code, text = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0", text)
        self.assertIn("rlo_miscounts = 0", text)
        self.assertIn("load_selected = 0", text)


class Refused(Folder):
    def test_missing_band_walk(self):
        self.select(0)
        self.counts()
        self.finish(0)
        with self.assertRaisesRegex(ValueError, "band walk"):
            prescaler.figures(self.folder)

    def test_missing_plan(self):
        code, text = self.main()
        self.assertEqual(code, 1)

    def test_garbled_plan_line(self):
        self.select(0)
        self.counts()
        self.band()
        self.lines.append("count one")
        self.finish(0)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_walk_file_with_a_missing_column(self):
        self.run_all()
        path = self.path("walk_count_0.txt")
        with open(path) as stream:
            rows = [line.split()[:6] for line in stream]
        with open(path, "w") as stream:
            stream.writelines(" ".join(row) + "\n" for row in rows)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_empty_walk_file(self):
        self.run_all()
        open(self.path("walk_band_1.txt"), "w").close()
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_short_walk_is_refused(self):
        # a walk that holds too few periods at a frequency to judge
        self.select(0)
        periods = [(23, 0.7), (23, 1.0), (23, 1.35)]
        self.walk("count", 0, periods)
        self.band()
        self.finish(0)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)


if __name__ == "__main__":
    unittest.main()
