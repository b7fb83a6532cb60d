import contextlib
import io
import unittest

from meas import prescaler
from tests import test_meas_divider
from tests.test_meas_divider import RESET, divider_edges, input_edges, write_run

COUNT_GHZ = ("0.7", "1.0", "1.35")


class Folder(test_meas_divider.Folder):
    """The divider tests' folder with the prescaler bench's plan and runs."""

    def setUp(self):
        super().setUp()
        self.lines = ["prescaler runs", f"reset {RESET}"]

    def counts(self, fault=None, stop=None, asked_fault=None, ghz_list=COUNT_GHZ):
        """Count runs at N = 23; fault(k, ghz, modulus) bends a period, stop ends pclk at a tap index."""
        for ghz in ghz_list:
            tap = input_edges(float(ghz), RESET + 200e-9 / float(ghz))
            pclk, div, asked = divider_edges(tap, 23, fault, stop=stop)
            if asked_fault is not None:
                asked = [asked_fault(k, m) for k, m in enumerate(asked)]
            write_run(self.path(f"count_{ghz}.txt"), tap, pclk, div, asked)
            self.lines.append(f"count {ghz}")

    def finish(self, load):
        self.lines.append(f"load {load}")
        with open(self.path("pre_plan.txt"), "w") as stream:
            stream.write("\n".join(self.lines) + "\n")

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = prescaler.main(["prescaler", self.folder])
        return code, out.getvalue() + err.getvalue()


class Counts(Folder):
    def test_right_prescaler_counts_clean_with_r_hi(self):
        self.select(0)
        self.counts()
        self.finish(0)
        found = prescaler.figures(self.folder)
        self.assertEqual(found["load_selected"], 0)
        self.assertEqual(found["miscounts"], 0)
        # about 43 pclk periods a run less those before the first output edge
        self.assertGreaterEqual(found["periods"], 3 * 35)

    def test_one_long_period_is_one_miscount(self):
        self.select(0)
        self.counts(fault=lambda k, ghz, m: 6 if k == 20 else m)
        self.finish(0)
        self.assertEqual(prescaler.figures(self.folder)["miscounts"], 3)

    def test_five_where_mc_asks_four_and_four_where_it_asks_five(self):
        # the same count in either direction
        for wrong in ({4: 5}, {5: 4}):
            with self.subTest(wrong=wrong):
                self.setUp()
                self.select(0)
                self.counts(fault=lambda k, ghz, m: wrong.get(m, m) if k in (12, 13) else m)
                self.finish(0)
                self.assertEqual(prescaler.figures(self.folder)["miscounts_1p0"], 1)

    def test_prescaler_deaf_to_mc_miscounts_every_swallow(self):
        self.select(0)
        self.counts(fault=lambda k, ghz, m: 4)
        self.finish(0)
        found = prescaler.figures(self.folder)
        # three swallows in each of about eight output periods a run
        self.assertGreaterEqual(found["miscounts_0p7"], 20)

    def test_mc_read_inverted_miscounts(self):
        self.select(0)
        self.counts(asked_fault=lambda k, m: 9 - m)
        self.finish(0)
        self.assertGreaterEqual(prescaler.figures(self.folder)["miscounts"], 100)

    def test_pclk_that_stops_part_way_counts_what_it_missed(self):
        self.select(0)
        self.counts(stop=150)
        self.finish(0)
        found = prescaler.figures(self.folder)
        # the last 54 of 204 input cycles have no pclk: 10 periods of 5
        self.assertGreaterEqual(found["miscounts_1p0"], 9)
        self.assertLessEqual(found["miscounts_1p0"], 12)

    def test_no_load_prints_a_failing_figure(self):
        bad = lambda ghz: (lambda k, g, m: 6) if ghz == "1.45" else None
        self.select(0, bad)
        self.select(1, bad)
        self.counts()
        self.finish(-1)
        self.assertEqual(prescaler.figures(self.folder)["miscounts"], prescaler.NO_LOAD_MISCOUNTS)

    def test_r_lo_when_r_hi_fails(self):
        self.select(0, lambda ghz: (lambda k, g, m: 6) if ghz == "0.65" else None)
        self.select(1)
        self.counts()
        self.finish(1)
        self.assertEqual(prescaler.figures(self.folder)["load_selected"], 1)

    def test_r_hi_untested_is_refused(self):
        self.select(1)
        self.counts()
        self.finish(1)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_deck_load_against_the_rule_is_refused(self):
        self.select(0)
        self.counts()
        self.finish(1)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_prints_figures(self):
        self.select(0)
        self.counts()
        self.finish(0)
        code, text = self.main()
        self.assertEqual(code, 0)
        self.assertIn("miscounts = 0", text)
        self.assertIn("load_selected = 0", text)


class Refused(Folder):
    def test_missing_count_run(self):
        self.select(0)
        self.counts(ghz_list=("0.7", "1.0"))
        self.finish(0)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_missing_plan(self):
        code, text = self.main()
        self.assertEqual(code, 1)

    def test_garbled_plan_line(self):
        self.select(0)
        self.counts()
        self.lines.append("count one")
        self.finish(0)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_count_file_with_a_missing_column(self):
        self.select(0)
        self.counts()
        self.finish(0)
        path = self.path("count_1.0.txt")
        with open(path) as stream:
            rows = [line.split()[:6] for line in stream]
        with open(path, "w") as stream:
            stream.writelines(" ".join(row) + "\n" for row in rows)
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)

    def test_empty_count_file(self):
        self.select(0)
        self.counts()
        self.finish(0)
        open(self.path("count_1.35.txt"), "w").close()
        with self.assertRaises(ValueError):
            prescaler.figures(self.folder)


if __name__ == "__main__":
    unittest.main()
