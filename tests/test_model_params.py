"""Model parameter sets: the schema's fields, and what the model is handed."""

import copy
import json
import pathlib
import sys
import tempfile
import unittest

import numpy as np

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
            lambda d: d["divider"]["hi"].__setitem__("fmax_hz", [0.2e9, 0.2e9]),
            lambda d: d["dco"]["fine_curve"][1][0].__setitem__(5, d["dco"]["fine_curve"][1][0][4] - 1e-3),
            lambda d: d["dco"]["fine_curve"][0][0].__setitem__(-1, 0.98),
            lambda d: d["dco"]["fine_curve"][0][0].__setitem__(7, float("inf")),
            lambda d: d["dco"].__setitem__("curve_bands", [16, 20]),
            lambda d: d["dco"].__setitem__("curve_bands", [32]),
            lambda d: d["dco"]["dither_lsb"].__setitem__(0, [1.0, 1.0]),
            lambda d: d["dco"]["dither_lsb"].__setitem__(0, [[0.25, 0.5]]),
            lambda d: d["dco"]["dither_lsb"][1].__setitem__(0, [0.25, -0.25, 0.5]),
            lambda d: d["tdc"]["thresholds_s"][1].__setitem__(3, d["tdc"]["thresholds_s"][1][2] + 1e-12),
            lambda d: d["tdc"]["thresholds_s"][0].pop(),
            lambda d: d["dco"]["fine_codes"].__setitem__(-1, 126),
            lambda d: d["dco"].pop("fine_codes"),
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


class FineCurve(unittest.TestCase):
    codes = [0, 15, 16, 127]
    curve = [0.0, 0.15, 0.17, 1.0]

    def test_known_steps(self):
        shares = params.fine_shares(self.codes, self.curve)
        self.assertEqual(len(shares), 128)
        steps = [b - a for a, b in zip(shares, shares[1:])]
        # 0.01 a code up to 15, the measured 0.02 at the carry, then 0.83 over 111 codes
        for code in range(15):
            self.assertAlmostEqual(steps[code], 0.01, places=12)
        self.assertAlmostEqual(steps[15], 0.02, places=12)
        for code in range(16, 127):
            self.assertAlmostEqual(steps[code], 0.83 / 111, places=12)
        self.assertEqual((shares[0], shares[127]), (0.0, 1.0))

    def test_band_frequency_on_the_curve(self):
        data = json.loads((CASES / "model_tt.json").read_text())
        data["dco"]["fine_codes"] = self.codes
        data["dco"]["fine_curve"] = [[self.curve], [[0.0, 0.1, 0.2, 1.0]]]
        f0 = data["dco"]["f_fine0_hz"][0][20]
        f127 = data["dco"]["f_fine127_hz"][0][20]
        self.assertAlmostEqual(params.band_frequency(data, 20, 16, -40), f0 + 0.17 * (f127 - f0), delta=1e-3)
        self.assertAlmostEqual(params.band_frequency(data, 20, 15, -40) + 0.02 * (f127 - f0),
                               params.band_frequency(data, 20, 16, -40), delta=1e-3)
        # halfway in temperature the share at 16 is 0.185
        middle = [(a + b) / 2 for a, b in zip(data["dco"]["f_fine0_hz"][0], data["dco"]["f_fine0_hz"][1])]
        top = [(a + b) / 2 for a, b in zip(data["dco"]["f_fine127_hz"][0], data["dco"]["f_fine127_hz"][1])]
        self.assertAlmostEqual(params.band_frequency(data, 20, 16, 42.5), middle[20] + 0.185 * (top[20] - middle[20]),
                               delta=1e-3)

    def test_bad_curves_fail(self):
        for codes, curve in (
            ([0, 15, 16, 127], [0.0, 0.15, 0.15, 1.0]),
            ([0, 15, 16, 127], [0.0, 0.16, 0.15, 1.0]),
            ([0, 15, 16, 127], [0.0, 0.15, float("nan"), 1.0]),
            ([0, 15, 16, 127], [0.0, 0.15, 0.17, 0.9]),
            ([0, 16, 15, 127], [0.0, 0.15, 0.17, 1.0]),
            ([0, 15.5, 16, 127], [0.0, 0.15, 0.17, 1.0]),
            ([1, 15, 16, 127], [0.0, 0.15, 0.17, 1.0]),
            ([0, 15, 127], [0.0, 0.15, 0.17, 1.0]),
        ):
            with self.subTest(codes=codes, curve=curve):
                with self.assertRaises(ValueError):
                    params.fine_shares(codes, curve)


def two_bands(data):
    """The set with a second curve band at 28 whose curve is straight, its dither units 0.2, 0.3 and 0.5 and
    those of band 16 0.3, 0.2 and 0.6."""
    data = copy.deepcopy(data)
    straight = [code / 127 for code in data["dco"]["fine_codes"]]
    data["dco"]["curve_bands"] = [16, 28]
    data["dco"]["fine_curve"] = [[ends[0], straight] for ends in data["dco"]["fine_curve"]]
    data["dco"]["dither_lsb"] = [[[0.3, 0.2, 0.6], [0.2, 0.3, 0.5]]] * 2
    return data


class Schema(unittest.TestCase):
    def setUp(self):
        self.good = json.loads((CASES / "model_tt.json").read_text())

    def test_sets_before_the_curve_bands_and_thresholds_still_read(self):
        # one dither unit an end, from the cell whose three units were alike
        old = copy.deepcopy(self.good)
        del old["dco"]["curve_bands"], old["tdc"]["thresholds_s"]
        old["dco"]["fine_curve"] = [ends[0] for ends in old["dco"]["fine_curve"]]
        old["dco"]["dither_lsb"] = [0.98, 0.97]
        new = copy.deepcopy(self.good)
        new["dco"]["dither_lsb"] = [[[0.98] * 3], [[0.97] * 3]]
        new, read = params.check(new), params.check(old)
        self.assertEqual(read["dco.curve_bands"], [16.0])
        for name in new:
            np.testing.assert_allclose(read[name], new[name], rtol=1e-5, err_msg=name)

    def test_sets_with_one_unit_a_curve_band_still_read(self):
        old = two_bands(self.good)
        old["dco"]["dither_lsb"] = [[0.9, 0.5], [1.0, 0.6]]
        read = params.check(old)
        self.assertEqual(read["dco.dither_lsb"], [0.9] * 3 + [0.5] * 3 + [1.0] * 3 + [0.6] * 3)
        self.assertEqual(params.band_units(old, 22, 1), [0.8] * 3)

    def test_sets_with_dither_bands_still_read(self):
        # one fine curve for every band, the three units at bands 16 and 31
        old = copy.deepcopy(self.good)
        del old["dco"]["curve_bands"]
        curve = old["dco"]["fine_curve"][0][0]
        old["dco"]["fine_curve"] = [curve, curve]
        old["dco"]["dither_bands"] = [16, 31]
        old["dco"]["dither_lsb"] = [[0.25, 0.26, 0.5, 0.2, 0.21, 0.4]] * 2
        read = params.check(old)
        self.assertEqual(read["dco.curve_bands"], [16.0, 31.0])
        self.assertEqual(read["dco.dither_lsb"][:6], [0.25, 0.26, 0.5, 0.2, 0.21, 0.4])
        np.testing.assert_allclose(params.band_units(old, 26, 0), [0.25 - 0.05 * 10 / 15, 0.26 - 0.05 * 10 / 15,
                                                                     0.5 - 0.1 * 10 / 15])
        np.testing.assert_allclose(params.band_curve(old, 3, 1), curve)
        np.testing.assert_allclose(params.band_curve(old, 24, 0), curve)

    def test_ideal_thresholds(self):
        # bit k falls at (7.5 - k + offset) D: code 0 sits between bits 8 and 7, offset D late
        found = params.ideal_thresholds(30e-12, 0.2)
        self.assertAlmostEqual(found[7], 0.7 * 30e-12)
        self.assertAlmostEqual(found[8], -0.3 * 30e-12)
        self.assertAlmostEqual(found[0] - found[15], 15 * 30e-12)

    def test_curves_between_bands(self):
        data = two_bands(self.good)
        values = params.check(data)
        self.assertEqual(len(values["dco.fine_curve"]), 2 * 2 * 16)
        middle = params.band_curve(data, 22, 0)
        expected = [(a + b) / 2 for a, b in zip(data["dco"]["fine_curve"][0][0], data["dco"]["fine_curve"][0][1])]
        np.testing.assert_allclose(middle, expected)
        np.testing.assert_allclose(params.band_curve(data, 3, 1), data["dco"]["fine_curve"][1][0])
        np.testing.assert_allclose(params.band_curve(data, 31, 1), data["dco"]["fine_curve"][1][1])
        np.testing.assert_allclose(params.band_units(data, 19, 0), [0.275, 0.225, 0.575])
        self.assertEqual(params.band_units(data, 29, 1), [0.2, 0.3, 0.5])
        self.assertEqual(params.band_units(data, 2, 1), [0.3, 0.2, 0.6])
        # on the straight curve band 28 at code 64 sits at 64/127 of its range
        f0, f127 = data["dco"]["f_fine0_hz"][0][28], data["dco"]["f_fine127_hz"][0][28]
        self.assertAlmostEqual(params.band_frequency(data, 28, 64, -40), f0 + 64 / 127 * (f127 - f0), delta=1e-3)

    def test_one_sample_for_one_temperature(self):
        sample = {"step_s": 31e-12, "offset_lsb": 0.1, "thresholds_s": params.ideal_thresholds(31e-12, 0.1), "seed": 4}
        data = params.with_tdc(self.good, sample, 27)
        values = params.check(data)
        self.assertEqual(values["tdc.step_s"], [31e-12, 31e-12])
        self.assertEqual(values["tdc.thresholds_s"][:16], values["tdc.thresholds_s"][16:])
        low, high = self.good["tdc"]["pulse_s"]
        self.assertAlmostEqual(values["tdc.pulse_s"][0], low + (high - low) * 67 / 165)
        self.assertEqual(self.good["tdc"]["step_s"], json.loads((CASES / "model_tt.json").read_text())["tdc"]["step_s"])
        with self.assertRaises(ValueError):
            params.with_tdc(self.good, {"step_s": 31e-12}, 27)


if __name__ == "__main__":
    unittest.main()
