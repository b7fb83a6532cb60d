import os
import subprocess
import sys
import tempfile
import unittest

from meas import bands

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# six bands of 150 MHz fine range, 100 MHz apart: every overlap is 50/150
EVEN = [
    (0, 0.70e9, 0.85e9),
    (1, 0.80e9, 0.95e9),
    (2, 0.90e9, 1.05e9),
    (3, 1.00e9, 1.15e9),
    (4, 1.10e9, 1.25e9),
    (5, 1.20e9, 1.35e9),
]


def table(rows, header=True):
    lines = ["# band f_fine0_hz f_fine127_hz"] if header else []
    lines += [" ".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def moved(rows, band, low, high):
    return [(b, low, high) if b == band else (b, lo, hi) for b, lo, hi in rows]


class BandFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="bands.txt"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def result(self, rows):
        return bands.figures(bands.read_bands(self.write(table(rows))))

    def run_module(self, path):
        return subprocess.run([sys.executable, "-m", "meas.bands", path],
                              cwd=ROOT, capture_output=True, text=True)

    def test_even_bands(self):
        result = self.result(EVEN)
        self.assertAlmostEqual(result["f_lowest_ghz"], 0.70)
        self.assertAlmostEqual(result["f_highest_ghz"], 1.35)
        self.assertAlmostEqual(result["overlap_min_pct"], 100 / 3)
        # largest step is the first one at fine 0: 0.8 / 0.7
        self.assertAlmostEqual(result["band_step_max_pct"], 100 * (0.8 / 0.7 - 1))
        self.assertAlmostEqual(result["fine_to_step_min"], 1.5)
        self.assertAlmostEqual(result["f_highest_over_caldiv_top"], 1.35 / 2.4)

    def test_worst_pair_at_either_end(self):
        low_end = self.result(moved(EVEN, 1, 0.82e9, 0.97e9))
        high_end = self.result(moved(EVEN, 4, 1.12e9, 1.27e9))
        self.assertAlmostEqual(low_end["overlap_min_pct"], 20.0)
        self.assertAlmostEqual(high_end["overlap_min_pct"], 20.0)

    def test_overlap_is_a_share_of_the_narrower_band(self):
        # 50 MHz shared by bands of 200 and 100 MHz
        rows = [(0, 0.70e9, 0.90e9), (1, 0.85e9, 0.95e9)]
        self.assertAlmostEqual(self.result(rows)["overlap_min_pct"], 50.0)

    def test_rows_in_any_order(self):
        reordered = self.result(list(reversed(EVEN)))
        self.assertAlmostEqual(reordered["overlap_min_pct"], 100 / 3)
        self.assertAlmostEqual(reordered["f_lowest_ghz"], 0.70)

    def test_gap_at_the_window_edge_is_negative(self):
        rows = [(0, 0.60e9, 0.78e9), (1, 0.82e9, 1.00e9), (2, 0.95e9, 1.25e9)]
        self.assertAlmostEqual(self.result(rows)["overlap_min_pct"], -100 * 0.04 / 0.18)

    def test_pairs_outside_the_window_do_not_count(self):
        rows = [
            (0, 0.30e9, 0.34e9),
            (1, 0.40e9, 0.44e9),
            (2, 0.60e9, 0.75e9),
            (3, 0.72e9, 0.87e9),
            (4, 0.80e9, 0.95e9),
            (5, 0.90e9, 1.05e9),
            (6, 1.00e9, 1.15e9),
            (7, 1.10e9, 1.25e9),
            (8, 1.22e9, 1.37e9),
            (9, 1.60e9, 1.75e9),
        ]
        # gaps below band 2 and above band 8 lie outside; (2, 3) and (7, 8) count
        self.assertAlmostEqual(self.result(rows)["overlap_min_pct"], 20.0)
        self.assertAlmostEqual(self.result(moved(rows, 2, 0.60e9, 0.70e9))["overlap_min_pct"], -20.0)
        self.assertAlmostEqual(self.result(moved(rows, 8, 1.24e9, 1.39e9))["overlap_min_pct"], 100 * 0.01 / 0.15)

    def test_band_past_the_caldiv_sweep(self):
        result = self.result(moved(EVEN, 5, 2.0e9, 2.5e9))
        self.assertAlmostEqual(result["f_highest_over_caldiv_top"], 2.5 / 2.4)

    def test_fine_step_near_1g2_and_1g0(self):
        rows = [(0, 0.95e9, 1.08e9), (1, 1.05e9, 1.30e9), (2, 1.25e9, 1.40e9)]
        result = self.result(rows)
        self.assertAlmostEqual(result["kf_mhz"], 250 / 127)
        self.assertAlmostEqual(result["kf_1g0_mhz"], 130 / 127)

    def test_command_prints_figures(self):
        run = self.run_module(self.write(table(EVEN)))
        self.assertEqual(run.returncode, 0, run.stderr)
        printed = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(printed["overlap_min_pct"]), 100 / 3, places=3)
        self.assertAlmostEqual(float(printed["f_highest_ghz"]), 1.35)

    def test_no_band_in_the_window_fails(self):
        rows = [(0, 2.0e9, 2.2e9), (1, 2.1e9, 2.3e9)]
        self.assertNotEqual(self.run_module(self.write(table(rows))).returncode, 0)

    def test_bad_input_fails(self):
        bad = {
            "missing band": table([EVEN[0], EVEN[1], EVEN[3]]),
            "repeated band": table([EVEN[0], EVEN[1], EVEN[1]]),
            "two columns": table([row[:2] for row in EVEN]),
            "text": table(EVEN) + "6 fast slow\n",
            "fine lowers frequency": table(moved(EVEN, 2, 1.05e9, 0.90e9)),
            "negative": table(moved(EVEN, 0, -0.70e9, 0.85e9)),
            "not finite": table(moved(EVEN, 3, float("nan"), 1.15e9)),
            "one band": table(EVEN[:1]),
            "empty": "",
        }
        for name, text in bad.items():
            with self.subTest(name):
                path = self.write(text)
                with self.assertRaises(ValueError):
                    bands.read_bands(path)
                self.assertNotEqual(self.run_module(path).returncode, 0)
        self.assertNotEqual(self.run_module(os.path.join(self.folder.name, "none.txt")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
