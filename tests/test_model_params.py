"""Model parameter sets: the schema's fields, and what the model is handed."""

import copy
import json
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import params  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Check(unittest.TestCase):
    def setUp(self):
        self.good = json.loads((CASES / "model_tt.json").read_text())

    def test_every_case_passes(self):
        for path in sorted(CASES.glob("model_*.json")):
            with self.subTest(path.name):
                values = params.check(json.loads(path.read_text()))
                self.assertEqual(len(values["dco.f_fine0_hz"]), 64)

    def test_absent_field_fails_by_name(self):
        data = copy.deepcopy(self.good)
        del data["tdc"]["offset_lsb"]
        with self.assertRaisesRegex(ValueError, "tdc.offset_lsb"):
            params.check(data)
        data = copy.deepcopy(self.good)
        del data["noise"]
        with self.assertRaisesRegex(ValueError, "noise"):
            params.check(data)
        self.assertIn("tdc.step_s", params.check(data, noise=False))

    def test_wrong_shape_or_value_fails(self):
        for change in (
            lambda d: d["dco"]["f_fine0_hz"][0].pop(),
            lambda d: d["tdc"].__setitem__("step_s", [30e-12]),
            lambda d: d["tdc"].__setitem__("step_s", [0.0, 30e-12]),
            lambda d: d["noise"].__setitem__("ref_jitter_s", [1e-12, 1e-12]),
            lambda d: d["caldiv"].__setitem__("fmin_hz", [float("nan"), 0.2e9]),
            lambda d: d["divider"]["hi"].__setitem__("fmax_hz", [0.4e9, 0.4e9]),
            lambda d: d["dco"]["fine_weights"][1].__setitem__(0, 0.5),
            lambda d: d.__setitem__("temps", [125, -40]),
        ):
            data = copy.deepcopy(self.good)
            change(data)
            with self.assertRaises(ValueError):
                params.check(data)

    def test_written_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = params.write(params.check(self.good), pathlib.Path(folder) / "p.txt")
            lines = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()}
        self.assertEqual(lines["temps"], ["2", "-40", "125"])
        self.assertEqual(int(lines["dco.f_fine127_hz"][0]), 64)
        self.assertEqual(len(lines["dco.f_fine127_hz"]), 65)

    def test_band_frequency_interpolates(self):
        low = params.band_frequency(self.good, 24, 127, -40)
        high = params.band_frequency(self.good, 24, 127, 125)
        middle = params.band_frequency(self.good, 24, 127, 42.5)
        self.assertAlmostEqual(low, self.good["dco"]["f_fine127_hz"][0][24], delta=1e3)
        self.assertAlmostEqual(middle, (low + high) / 2, delta=1)
        self.assertAlmostEqual(params.band_frequency(self.good, 24, 0, -40), self.good["dco"]["f_fine0_hz"][0][24],
                               delta=1)


if __name__ == "__main__":
    unittest.main()
