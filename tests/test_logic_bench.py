import math
import unittest

from benches import logic_bench


def ramp(phase_ps, lol=0, saturated_run=0, moves=3):
    return {"ramp_phase_ps": phase_ps, "ramp_lol_events": lol, "band_moves": moves,
            "saturated_codes": saturated_run, "saturated_run": saturated_run}


class Scatter(unittest.TestCase):
    def test_known_values(self):
        found = logic_bench.scatter({"a": 40.0, "b": 120.0, "c": 70.0})
        self.assertEqual((found["least"], found["least_at"]), (40.0, "a"))
        self.assertEqual((found["worst"], found["worst_at"]), (120.0, "b"))
        self.assertEqual(found["median"], 70.0)

    def test_worst_in_either_order(self):
        for values in ({"first": 90.0, "second": 150.5}, {"second": 150.5, "first": 90.0}):
            found = logic_bench.scatter(values)
            self.assertEqual(found["worst_at"], "second")
            self.assertEqual(found["least_at"], "first")

    def test_even_count_median(self):
        self.assertEqual(logic_bench.scatter({"a": 1.0, "b": 2.0, "c": 3.0, "d": 10.0})["median"], 2.5)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.scatter({})
        for bad in (math.nan, math.inf, None, "80", True):
            with self.assertRaises(ValueError):
                logic_bench.scatter({"a": 50.0, "b": bad})


class RampSummary(unittest.TestCase):
    def test_pass(self):
        problems, detail = logic_bench.ramp_summary({(1, 16, "cold"): ramp(60.0), (2, 24, "hot"): ramp(95.0)})
        self.assertEqual(problems, [])
        self.assertIn("worst 95.0 (seed 2, N = 24, from hot)", detail)
        self.assertIn("least 60.0 ps (seed 1, N = 16, from cold)", detail)

    def test_each_limit_fails(self):
        cases = {"phase error 150.1": ramp(150.1), "1 LOL events": ramp(60.0, lol=1),
                 "3 saturated codes in a row": ramp(60.0, saturated_run=3)}
        for words, bad in cases.items():
            problems, _ = logic_bench.ramp_summary({(1, 16, "cold"): ramp(60.0), (5, 24, "hot"): bad})
            self.assertEqual(len(problems), 1, words)
            self.assertIn("seed 5, N = 24, from hot", problems[0])
            self.assertIn(words, problems[0])

    def test_at_the_limits_passes(self):
        problems, _ = logic_bench.ramp_summary({(1, 16, "cold"): ramp(150.0, saturated_run=2)})
        self.assertEqual(problems, [])

    def test_no_band_move_fails(self):
        problems, _ = logic_bench.ramp_summary({(1, 16, "cold"): ramp(60.0, moves=0)})
        self.assertEqual(problems, ["the band never moved in any ramp"])

    def test_no_ramps_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.ramp_summary({})


if __name__ == "__main__":
    unittest.main()
