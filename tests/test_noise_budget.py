import math
import os
import tempfile
import unittest

import numpy as np

from benches import noise
from model import noise_budget as nb

LOOP = {"ndiv": 24, "kp": 11 / 128, "ki": 141 / 65536, "kf_hz": 1.7e6, "tdc_step_s": 30e-12, "delay_cycles": 1.5}


def type_one(a):
    """A loop with gain a a cycle, no integrator and no delay: L = a / (z - 1)."""
    f0 = 24 * nb.F_REF
    return {"ndiv": 24, "kp": a * f0 * 30e-12 / (nb.T_REF * 1.7e6), "ki": 0.0, "kf_hz": 1.7e6,
            "tdc_step_s": 30e-12, "delay_cycles": 0.0}


def params(c=1e-17, k=1e3, units=(0.25, 0.25, 0.5), reference=0.5e-12, thermal=0.3e-12):
    return {"temps": [-40, 125], "dco": {"curve_bands": [16], "dither_lsb": [[list(units)], [list(units)]]},
            "tdc": {"step_s": [30e-12, 30e-12], "offset_lsb": [0.2, -0.1]},
            "noise": {"dco_white_c_s": [c, 2 * c], "dco_flicker_hz3": [k, k], "ref_jitter_s": reference,
                      "tdc_jitter_s": thermal}}


class Integration(unittest.TestCase):
    def test_power_law(self):
        f = np.geomspace(1e4, 25e6, 4000)
        rms = nb.integrate(f, 1e-20 / f ** 2)
        self.assertAlmostEqual(rms ** 2 / (1e-20 * (1 / 1e4 - 1 / 25e6)), 1, places=4)

    def test_flat(self):
        f = np.geomspace(1e4, 25e6, 4000)
        self.assertAlmostEqual(nb.integrate(f, np.full_like(f, 4e-30)) ** 2 / (4e-30 * (25e6 - 1e4)), 1, places=4)

    def test_bad_grid_fails(self):
        f = np.geomspace(1e4, 25e6, 10)
        with self.assertRaises(ValueError):
            nb.integrate(f[::-1], np.ones(10))
        with self.assertRaises(ValueError):
            nb.integrate(f, np.full(10, np.nan))


class LoopTransfer(unittest.TestCase):
    def test_type_one_closed_form(self):
        a = 0.2
        f = np.geomspace(1e3, 25e6, 50)
        z = np.exp(2j * np.pi * f * nb.T_REF)
        np.testing.assert_allclose(nb.open_loop(type_one(a), f), a / (z - 1), rtol=1e-12)
        np.testing.assert_allclose(nb.low_pass(type_one(a), f), a ** 2 / np.abs(z - 1 + a) ** 2, rtol=1e-12)

    def test_white_through_type_one(self):
        # e[k+1] = (1 - a) e[k] + a r[k] passes a white r of variance s^2 as s^2 a / (2 - a)
        a, sigma = 0.2, 1e-12
        f = np.geomspace(1e-3, nb.F_REF / 2, 20000)
        spectrum = nb.sampled_white_spectrum(sigma, f) * nb.low_pass(type_one(a), f)
        self.assertAlmostEqual(nb.integrate(f, spectrum) ** 2 / (sigma ** 2 * a / (2 - a)), 1, places=3)

    def test_delay_of_one_cycle(self):
        f = np.array([1e6])
        z = np.exp(2j * np.pi * f * nb.T_REF)
        one = dict(type_one(0.1), delay_cycles=1.0)
        half = dict(type_one(0.1), delay_cycles=0.5)
        np.testing.assert_allclose(nb.open_loop(one, f), 0.1 / (z - 1) / z)
        np.testing.assert_allclose(nb.open_loop(half, f), 0.1 / (z - 1) * (0.5 / z + 0.5))

    def test_high_pass_shapes(self):
        self.assertLess(nb.high_pass(LOOP, np.array([1e4]))[0], 1e-3)
        self.assertGreater(nb.high_pass(LOOP, np.array([20e6]))[0], 0.5)

    def test_missing_or_bad_loop_fails(self):
        with self.assertRaises(ValueError):
            nb.open_loop({k: v for k, v in LOOP.items() if k != "kp"}, [1e6])
        with self.assertRaises(ValueError):
            nb.open_loop(dict(LOOP, tdc_step_s=float("nan")), [1e6])


class Spectra(unittest.TestCase):
    def test_white_fm_phase_noise(self):
        # L(f) = c f0^2 / f^2 for white FM
        c = 1e-17
        dbc = nb.phase_noise_dbc(nb.dco_spectrum(c, 0.0, np.array([1e6])))[0]
        self.assertAlmostEqual(dbc, 10 * math.log10(c * nb.F_OUT ** 2 / 1e12), places=6)

    def test_flicker_phase_noise(self):
        k = 1e4
        dbc = nb.phase_noise_dbc(nb.dco_spectrum(0.0, k, np.array([1e5])))[0]
        self.assertAlmostEqual(dbc, 10 * math.log10(k / 1e15 / 2), places=6)

    def test_dither_low_frequency(self):
        # far below fclk the first-order shaping and the integration cancel: white at step^2 / (6 fclk^3)
        f0 = 24 * nb.F_REF
        step = 1.7e6 / f0
        low = nb.dither_spectrum(LOOP, 1.0, np.array([1e3]))[0]
        self.assertAlmostEqual(low / (step ** 2 / (6 * (f0 / 8) ** 3)), 1, places=4)


class Budget(unittest.TestCase):
    def test_quantisation_and_total(self):
        terms = nb.budget(params(), LOOP)
        self.assertAlmostEqual(terms["tdc_quantisation"], 30 / math.sqrt(12), places=9)
        rss = math.sqrt(sum(terms[name] ** 2 for name in nb.TERMS))
        self.assertAlmostEqual(terms["total"], rss, places=9)

    def test_quantisation_from_the_centre_bin(self):
        # code 0 lies between the thresholds of bits 8 and 7; a 40 ps wide one at the hot end alone
        wide = params()
        wide["tdc"]["thresholds_s"] = [[(7.5 - k) * 30e-12 for k in range(16)],
                                       [(7.5 - k) * 30e-12 + (5e-12 if k <= 7 else -5e-12) for k in range(16)]]
        self.assertAlmostEqual(nb.budget(wide, dict(LOOP, temp_c=-40))["tdc_quantisation"], 30 / math.sqrt(12), places=9)
        self.assertAlmostEqual(nb.budget(wide, dict(LOOP, temp_c=125))["tdc_quantisation"], 40 / math.sqrt(12), places=9)
        swapped = params()
        swapped["tdc"]["thresholds_s"] = [[(k - 7.5) * 30e-12 for k in range(16)]] * 2
        with self.assertRaises(ValueError):
            nb.budget(swapped, LOOP)
        del swapped["tdc"]
        with self.assertRaises(ValueError):
            nb.budget(swapped, LOOP)

    def test_dither_unit_of_the_band_at_n_f_ref(self):
        # the larger quarter unit is d0 at band 10 and d1 at band 30
        low = [0.5e9 + 0.03e9 * band for band in range(32)]
        found = params()
        found["dco"] = {"f_fine0_hz": [low, low], "f_fine127_hz": [[f * 1.2 for f in low]] * 2,
                        "fine_codes": [0, 127], "curve_bands": [10, 30], "fine_curve": [[[0.0, 1.0], [0.0, 1.0]]] * 2,
                        "dither_lsb": [[[0.3, 0.2, 0.5], [0.2, 0.4, 0.5]]] * 2}
        band, _ = nb.choose_code(found, 0, 24 * nb.F_REF)
        share = (band - 10) / 20
        expected = max(0.3 - 0.1 * share, 0.2 + 0.2 * share)
        self.assertAlmostEqual(nb.dither_unit(found, LOOP, 0), expected, places=12)
        self.assertEqual(nb.dither_unit(params(units=(0.6, 0.7, 1.2)), LOOP, 1), 0.7)
        found["dco"]["dither_lsb"] = [[[0.3, 0.2, 0.5], [0.2, float("nan"), 0.5]]] * 2
        with self.assertRaises(ValueError):
            nb.dither_unit(found, LOOP, 0)

    def test_worse_end_is_kept_in_either_order(self):
        forward = params()
        backward = params()
        backward["noise"]["dco_white_c_s"] = forward["noise"]["dco_white_c_s"][::-1]
        self.assertEqual(nb.budget(forward, LOOP)["temp_c"], 125)
        self.assertEqual(nb.budget(backward, LOOP)["temp_c"], -40)
        self.assertAlmostEqual(nb.budget(forward, LOOP)["dco"], nb.budget(backward, LOOP)["dco"], places=9)

    def test_dco_term_grows_as_sqrt_c(self):
        one = nb.budget(params(c=1e-17, k=0.0), dict(LOOP, temp_c=-40))["dco"]
        four = nb.budget(params(c=4e-17, k=0.0), dict(LOOP, temp_c=-40))["dco"]
        self.assertAlmostEqual(four / one, 2, places=6)

    def test_dither_term_follows_the_larger_quarter_unit(self):
        loop = dict(LOOP, temp_c=-40)
        quarter = nb.budget(params(units=(0.25, 0.25, 0.5)), loop)["dither"]
        for units in ((0.5, 0.25, 0.5), (0.25, 0.5, 0.5)):
            with self.subTest(units=units):
                self.assertAlmostEqual(nb.budget(params(units=units), loop)["dither"] / quarter, 2, places=6)
        self.assertAlmostEqual(nb.budget(params(units=(0.25, 0.25, 0.9)), loop)["dither"], quarter, places=12)

    def test_garbled_dither_units_fail(self):
        for rows in ([[0.25, 0.5]], [[0.25, 0.25, math.nan]], [[0.25, 0.0, 0.5]], [[0.25, 0.25, 0.5]] * 2,
                     [0.25, 0.25, 0.5] * 2):
            broken = params()
            broken["dco"]["dither_lsb"] = [rows, rows]
            with self.subTest(rows=rows), self.assertRaises(ValueError):
                nb.budget(broken, LOOP)

    def test_missing_field_fails(self):
        broken = params()
        del broken["noise"]["tdc_jitter_s"]
        with self.assertRaises(ValueError):
            nb.budget(broken, LOOP)
        broken = params()
        broken["noise"]["dco_white_c_s"] = [1e-17]
        with self.assertRaises(ValueError):
            nb.budget(broken, LOOP)


class Sensitivity(unittest.TestCase):
    def edges(self, shifts, cycles=120, period=0.833e-9, grid=0.0):
        """Edges of the positive and negative twins; grid adds the same error to both runs."""
        base = 1e-9 + np.arange(cycles) * period + grid * np.sin(np.arange(cycles))
        plus, minus = base.copy(), base.copy()
        for cycle, shift in shifts:
            plus[cycle + 1:] += shift
            minus[cycle + 1:] -= shift
        return plus, minus

    def test_known_kick_response(self):
        base = 1e-9 + np.arange(120) * 0.833e-9
        plan = noise.kick_plan(base)
        truth = [0.5e-12 * math.sin(2 * math.pi * phase) * (1 + node) for node, _, phase, _ in plan]
        plus, minus = self.edges([(cycle, value) for (_, _, _, cycle), value in zip(plan, truth)], grid=0.2e-12)
        responses = noise.kick_responses(plan, plus, minus)
        np.testing.assert_allclose([value * noise.KICK_CHARGE for _, _, value in responses], truth, atol=1e-18)
        h = noise.sensitivity(responses, 1, np.array([0.25, 0.75]))
        np.testing.assert_allclose(h * noise.KICK_CHARGE, [1e-12, -1e-12], rtol=0.05)

    def test_too_few_edges_fails(self):
        with self.assertRaises(ValueError):
            noise.kick_plan(1e-9 + np.arange(40) * 0.833e-9)

    def test_runaway_kick_fails(self):
        base = 1e-9 + np.arange(120) * 0.833e-9
        plan = noise.kick_plan(base)
        plus, minus = self.edges([(plan[3][3], 0.4e-9)])
        with self.assertRaises(ValueError):
            noise.kick_responses(plan, plus, minus)

    def test_runs_cut_short_fail(self):
        base = 1e-9 + np.arange(120) * 0.833e-9
        plan = noise.kick_plan(base)
        with self.assertRaises(ValueError):
            noise.kick_responses(plan, base[:60], base[:60])


class DcoNoise(unittest.TestCase):
    phases = np.arange(24) / 24

    def test_white_known_answer(self):
        h = np.full(24, 2e3)
        devices = {0: [{"m1": (1e-23, 0.0)} for _ in range(24)]}
        c, k = nb.dco_noise(self.phases, {0: h}, devices)
        self.assertAlmostEqual(c / (0.5 * 4e6 * 1e-23), 1, places=9)
        self.assertEqual(k, 0.0)

    def test_flicker_cancels_over_a_symmetric_cycle(self):
        h = np.where(self.phases < 0.5, 2e3, -2e3)
        shared = {0: [{"m1": (0.0, 1e-20)} for _ in range(24)]}
        self.assertAlmostEqual(nb.dco_noise(self.phases, {0: h}, shared)[1], 0.0)
        # each device noisy only in its own half: nothing cancels
        split = {0: [{"mn": (0.0, 1e-20 * (p < 0.5)), "mp": (0.0, 1e-20 * (p >= 0.5))} for p in self.phases]}
        k = nb.dco_noise(self.phases, {0: h}, split)[1]
        expected = nb.F_OUT ** 2 * 2 * (0.5 * 2e3 * math.sqrt(1e-20 * nb.NOISE_FREQUENCY)) ** 2
        self.assertAlmostEqual(k / expected, 1, places=9)

    def test_mismatched_points_fail(self):
        with self.assertRaises(ValueError):
            nb.dco_noise(self.phases, {0: np.ones(23)}, {0: [{}] * 24})


class DeviceNoise(unittest.TestCase):
    def test_reads_white_and_flicker(self):
        text = ("frequency = 1.000000e+06\n"
                "onoise.m.xa.xm1.msky130_fd_pr__pfet_01v8 = 3.0e-12\n"
                "onoise.m.xa.xm1.msky130_fd_pr__pfet_01v8.1overf = 2.0e-12\n"
                "onoise.m.xa.xm1.msky130_fd_pr__pfet_01v8.id = 2.2e-12\n"
                "onoise_spectrum = 3.0e-12\n")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as stream:
                stream.write(text)
            found = noise.read_device_noise(path)
        white, flicker = found["m.xa.xm1.msky130_fd_pr__pfet_01v8"]
        self.assertAlmostEqual(flicker, 4e-24)
        self.assertAlmostEqual(white, 5e-24)

    def test_generator_that_is_not_a_number(self):
        text = ("onoise.m.xa.xm3.msky130_fd_pr__nfet_01v8 = 3.7e-17\n"
                "onoise.m.xa.xm3.msky130_fd_pr__nfet_01v8.1overf = 7.3e-18\n"
                "onoise.m.xa.xm3.msky130_fd_pr__nfet_01v8.id = -nan\n")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as stream:
                stream.write(text)
            unreadable = set()
            found = noise.read_device_noise(path, unreadable)
        self.assertEqual(unreadable, {"m.xa.xm3.msky130_fd_pr__nfet_01v8.id"})
        self.assertAlmostEqual(found["m.xa.xm3.msky130_fd_pr__nfet_01v8"][1], 7.3e-18 ** 2)

    def test_garbled_or_empty_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as stream:
                stream.write("onoise.m.xa.xm1.msky130_fd_pr__pfet_01v8 = nan\n")
            with self.assertRaises(ValueError):
                noise.read_device_noise(path)
            with open(path, "w") as stream:
                stream.write("nothing here\n")
            with self.assertRaises(ValueError):
                noise.read_device_noise(path)
            with self.assertRaises(ValueError):
                noise.read_device_noise(os.path.join(folder, "missing.txt"))

    def test_stage_jitter(self):
        # sqrt(S t / 2) / I
        self.assertAlmostEqual(nb.stage_jitter(2e-23, 1e-4, 30e-12), math.sqrt(2e-23 * 30e-12 / 2) / 1e-4)
        with self.assertRaises(ValueError):
            nb.stage_jitter(2e-23, 0.0, 30e-12)


class Codes(unittest.TestCase):
    def test_choose_code(self):
        low = [0.5e9 + 0.03e9 * band for band in range(32)]
        high = [f * 1.2 for f in low]
        codes = [0, 63, 64, 127]
        curve = [0.0, 63 / 127, 64 / 127, 1.0]
        found = {"dco": {"f_fine0_hz": [low, low], "f_fine127_hz": [high, high], "fine_codes": codes,
                         "fine_curve": [curve, curve]}}
        band, fine = nb.choose_code(found, 0)
        # the same curve given at two curve bands
        found["dco"].update(curve_bands=[3, 30], fine_curve=[[curve, curve]] * 2, dither_lsb=[[1.0, 1.0]] * 2)
        self.assertEqual(nb.choose_code(found, 0), (band, fine))
        self.assertTrue(low[band] <= 1.2e9 <= high[band])
        share = (1.2e9 - low[band]) / (high[band] - low[band])
        self.assertLessEqual(abs(fine / 127 - share), 0.5 / 127 + 1e-12)
        with self.assertRaises(ValueError):
            nb.choose_code(found, 0, target=3e9)

    def test_choose_code_on_a_bent_curve(self):
        # half the range in the first 32 codes: the share 0.6 sits at code 32 + 0.1 / 0.5 * 95 = 51
        # bands that do not overlap, so only one holds the target
        low = [0.1e9 * 1.3 ** band for band in range(32)]
        high = [f * 1.2 for f in low]
        curve = [0.0, 0.5, 1.0]
        found = {"dco": {"f_fine0_hz": [low, low], "f_fine127_hz": [high, high], "fine_codes": [0, 32, 127],
                         "fine_curve": [curve, curve]}}
        band = 13
        target = low[band] + 0.6 * (high[band] - low[band])
        self.assertEqual(nb.choose_code(found, 0, target=target), (band, 51))
        # band 13 lies halfway between curve bands 11 and 15, so its curve is their mean, 0.375 at
        # code 32 and 0.625 at 64: the share 0.6 sits at 32 + 0.225 / 0.25 * 32 = 60.8
        found["dco"].update(curve_bands=[11, 15], fine_codes=[0, 32, 64, 127],
                            fine_curve=[[[0.0, 0.25, 0.5, 1.0], [0.0, 0.5, 0.75, 1.0]]] * 2)
        self.assertEqual(nb.choose_code(found, 0, target=target), (band, 61))
        found["dco"].update(curve_bands=[16], fine_codes=[0, 32, 127], fine_curve=[[[0.0, 1.2, 1.0]]] * 2)
        with self.assertRaises(ValueError):
            nb.choose_code(found, 0, target=target)


if __name__ == "__main__":
    unittest.main()
