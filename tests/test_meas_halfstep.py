import os
import shutil
import tempfile
import unittest

from meas import halfstep


class Halfstep(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.figures = {}
        halfstep.MEASURES["fake"] = lambda run: self.figures[run.parent.parent.parent.name]
        self.addCleanup(halfstep.MEASURES.pop, "fake")

    def output(self, name, figures, rows):
        os.makedirs(os.path.join(self.folder, name, "spec", "div", "tt_temp_-40"))
        self.figures[name] = figures
        with open(os.path.join(self.folder, name + ".log"), "w") as stream:
            stream.write("div tt temp=-40: miscounts=0\n")
            stream.writelines(f"row {row}, {verdict}: 0 count (at most 0) at tt temp=-40\n" for row, verdict in rows.items())
        return os.path.join(self.folder, name)

    def test_same_verdict(self):
        own = self.output("own", {"load_selected": 0, "fin_min_ghz": 0.452}, {"div_counts": "met"})
        half = self.output("half", {"load_selected": 0, "fin_min_ghz": 0.451}, {"div_counts": "met"})
        lines, same = halfstep.compare("fake", "tt, -40 C", (own, own + ".log"), (half, half + ".log"))
        self.assertTrue(same)
        self.assertIn("| fin_min_ghz | 0.452 | 0.451 |", lines)

    def test_other_verdict_or_load_in_either_order(self):
        for first, second in (("met", "not met"), ("not met", "met")):
            with self.subTest(first=first):
                own = self.output(f"own{first}", {"load_selected": 0}, {"div_counts": first})
                half = self.output(f"half{first}", {"load_selected": 0}, {"div_counts": second})
                self.assertFalse(halfstep.compare("fake", "tt", (own, own + ".log"), (half, half + ".log"))[1])
        own = self.output("ownload", {"load_selected": 0}, {"div_counts": "met"})
        half = self.output("halfload", {"load_selected": 1}, {"div_counts": "met"})
        self.assertFalse(halfstep.compare("fake", "tt", (own, own + ".log"), (half, half + ".log"))[1])

    def test_log_without_verdicts_fails(self):
        path = os.path.join(self.folder, "empty.log")
        open(path, "w").close()
        with self.assertRaises(ValueError):
            halfstep.verdicts(path)

    def test_missing_run_fails_the_command(self):
        out = os.path.join(self.folder, "record.md")
        code = halfstep.main(["halfstep", "--commit", "x", "--out", out, f"div:tt:{self.folder}/a:{self.folder}/b"])
        self.assertEqual(code, 1)
        with open(out) as stream:
            self.assertIn("Failed:", stream.read())


if __name__ == "__main__":
    unittest.main()
