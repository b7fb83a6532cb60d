import os
import shutil
import tempfile
import unittest

from meas import divsweep


def figures(rlo_fmin, rhi_fmax=2.5, rlo_fmax=2.8, rlo_miscounts=0):
    return {"rhi_fmin_ghz": 0.33, "rhi_fmin_past_glide": 1, "rhi_fmax_ghz": rhi_fmax, "rhi_fmax_past_glide": 0,
            "rlo_fmin_ghz": rlo_fmin, "rlo_fmin_past_glide": 0, "rlo_fmax_ghz": rlo_fmax, "rlo_fmax_past_glide": 0,
            "rhi_miscounts": 0, "rlo_miscounts": rlo_miscounts}


def sweep(edges, **changes):
    """Runs at every N with R_lo's lower edge from edges (N: GHz, 0.6 elsewhere)."""
    runs = {n: figures(edges.get(n, 0.6)) for n in divsweep.SWEEP_N}
    for n, figure in changes.items():
        runs[int(n[1:])] = figure
    return runs


class Hardest(unittest.TestCase):
    def test_highest_lower_edge_either_order(self):
        for first, second in ((0.8, 0.7), (0.7, 0.8)):
            with self.subTest(first=first):
                marks = divsweep.hardest(sweep({17: first, 21: second}))
                self.assertEqual(marks["low"][0], 17 if first > second else 21)
                self.assertEqual(marks["low"][1], 0.8)

    def test_lowest_top_and_least_edge(self):
        runs = sweep({19: 0.5}, n22=figures(0.6, rhi_fmax=2.1), n16=figures(0.6, rlo_fmax=2.0, rlo_miscounts=3))
        marks = divsweep.hardest(runs)
        self.assertEqual(marks["top"], (16, 2.0, "rlo"))
        self.assertEqual(marks["least"], (19, 0.5))
        self.assertEqual(marks["miscounts"], (16, 3))

    def test_failed_run_is_left_out_of_the_ranking(self):
        runs = sweep({17: 0.8}, n18="the glide stops at 0.5 GHz")
        self.assertEqual(divsweep.hardest(runs)["low"][0], 17)


class Vote(unittest.TestCase):
    def test_most_points_wins(self):
        sweeps = {("tt", -40): sweep({17: 0.7}), ("ss", 125): sweep({21: 0.9}), ("ff", -40): sweep({17: 0.95})}
        self.assertEqual(divsweep.vote(sweeps, max), 17)

    def test_tie_goes_to_the_more_extreme_edge_either_order(self):
        for a, b in ((0.7, 0.9), (0.9, 0.7)):
            with self.subTest(a=a):
                sweeps = {("tt", -40): sweep({17: a}), ("ss", 125): sweep({21: b})}
                self.assertEqual(divsweep.vote(sweeps, max), 17 if a > b else 21)
                low = {("tt", -40): sweep({17: a - 0.3}), ("ss", 125): sweep({21: b - 0.3})}
                self.assertEqual(divsweep.vote(low, min), 17 if a < b else 21)

    def test_edges_on_the_same_period_share_the_vote(self):
        # 0.5924 and 0.5926 are one glide period; 0.5 elsewhere is lower still
        sweeps = {("tt", -40): sweep({20: 0.5924, 24: 0.5926}, ), ("ss", 125): sweep({24: 0.45})}
        self.assertEqual(divsweep.vote({("tt", -40): sweeps[("tt", -40)]}, max), 16)
        self.assertEqual(divsweep.vote(sweeps, max), 16)
        tied = {("tt", -40): sweep({n: 0.7 for n in divsweep.SWEEP_N} | {20: 0.5924, 24: 0.5926})}
        self.assertEqual(divsweep.vote(tied, min), 20)


class Record(unittest.TestCase):
    def test_record_names_the_commit_and_the_worst_n(self):
        sweeps = {("tt", -40): sweep({17: 0.8}), ("ff", 125): sweep({17: 0.95, 21: 0.9})}
        text, chosen = divsweep.record(sweeps, "abc1234")
        self.assertEqual(chosen, (17, 16))
        self.assertIn("commit abc1234", text)
        self.assertIn("at the most points): 17.", text)
        self.assertIn("| tt | -40 | 16 | at most 0.330 | 2.500 | 0.600 | 2.800 | 0 | 0 |", text)

    def test_failed_run_is_recorded_and_leaves_no_worst_n(self):
        sweeps = {("tt", -40): sweep({17: 0.8}, n20="no right prescaler period")}
        text, chosen = divsweep.record(sweeps, "abc1234")
        self.assertIsNone(chosen)
        self.assertIn("tt, -40 C, N = 20: no right prescaler period", text)


class Folders(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_runs_short_of_the_range_are_refused(self):
        for n in (16, 17):
            run = os.path.join(self.folder, f"run{n}")
            os.mkdir(run)
            with open(os.path.join(run, "div_plan.txt"), "w") as stream:
                stream.write(f"divider runs\nreset 4e-9\nsweep {n}\n")
        with self.assertRaisesRegex(ValueError, "not 16 to 24"):
            divsweep.collect(self.folder)

    def test_folder_that_is_not_a_sweep_run_is_refused(self):
        os.mkdir(os.path.join(self.folder, "run"))
        with self.assertRaisesRegex(ValueError, "not a sweep run"):
            divsweep.collect(self.folder)

    def test_missing_points_fail_the_command(self):
        self.assertNotEqual(divsweep.main(["divsweep", "--commit", "x", "--out", os.path.join(self.folder, "r.md"),
                                           "--worst", os.path.join(self.folder, "w.sp"), f"tt:-40:{self.folder}/none"]), 0)


if __name__ == "__main__":
    unittest.main()
