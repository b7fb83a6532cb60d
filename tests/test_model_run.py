"""The model runner's own arithmetic: gain ratio, divider phase, tones."""

import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure, response, run  # noqa: E402
from model.measure import ModelRunError  # noqa: E402


def cycle_line(index, pad_ns, stop_ns, error_ps, lock=1):
    return f"c {index} {pad_ns:.6f} {stop_ns:.6f} {error_ps:.3f} 0 {lock} 0 0 24 0 66 1 LOCKED 27.000"


class Folder(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "run.log"
        path.write_text(text)
        return measure.Log(path)


class ColdStart(Folder):
    def test_gain_ratio_and_lock_time(self):
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00", "mark reset 0 40.0"]
        lines += [cycle_line(k, 42.0 + 20 * k, 42.25 + 20 * k, 1.0, lock=int(k >= 30)) for k in range(40)]
        lines += ["gain lock 0.1 0.0025 1.5e6 1.2e9 3.0e-11 27.000", "end"]
        found = run.cold_start_figures(self.write("\n".join(lines) + "\n"))
        # a = Kp Kf T / (f0 D) = 0.1 * 1.5e6 * 20e-9 / (1.2e9 * 30e-12) = 0.0833
        self.assertAlmostEqual(found["gaincal_ratio"], 0.1 * 1.5e6 * 20e-9 / (1.2e9 * 3e-11) / 0.085, places=9)
        self.assertAlmostEqual(found["lock_time_us"], (42.25 + 600 - 40.0) * 1e-3, places=9)

    def test_no_lock_fails(self):
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00", "mark reset 0 40.0",
                 cycle_line(0, 42.0, 42.25, 1.0, lock=0), "mark no_lock 1 62.0 error 2", "end"]
        with self.assertRaises(ModelRunError):
            run.cold_start_figures(self.write("\n".join(lines) + "\n"))


class DividerPhase(Folder):
    def test_against_the_unmodulated_grid(self):
        modulation = 5e-12 * np.sin(np.arange(20))
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00"]
        for k in range(20):
            pad = 1000.0 + 20 * k + modulation[k] * 1e9
            lines.append(cycle_line(k, pad, pad + 0.25, -2.0 + k))
        lines.append("end")
        log = self.write("\n".join(lines) + "\n")
        output = run.divider_phase(log, np.arange(20), modulation)
        expected = modulation + 0.25e-9 + (-2.0 + np.arange(20)) * 1e-12
        np.testing.assert_allclose(output, expected, atol=2e-15)
        with self.assertRaises(ModelRunError):
            run.divider_phase(log, np.arange(20), -modulation)

    def test_unpaired_cycle_fails(self):
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00", cycle_line(0, 1000.0, 1000.25, 1.0),
                 cycle_line(1, 1020.0, 1020.25, 1.0).replace(" 1.000 ", " nan "), "end"]
        log = self.write("\n".join(lines) + "\n")
        with self.assertRaises(ModelRunError):
            run.divider_phase(log, np.arange(2), np.zeros(2))


class Scatter(unittest.TestCase):
    def test_least_median_worst_in_either_order(self):
        entries = [{"ramp_phase_ps": value, "seed": seed} for seed, value in enumerate((40.0, 125.0, 52.0), start=1)]
        for order in (entries, entries[::-1]):
            found = run.scatter(order, "ramp_phase_ps")
            self.assertEqual((found["least"], found["median"]), (40.0, 52.0))
            self.assertEqual(found["worst"]["seed"], 2)
        with self.assertRaises(ValueError):
            run.scatter([], "ramp_phase_ps")


class ResponseEntry(Folder):
    def lines(self, codes, locks):
        lines = ["run auto ndiv 24 seed 1 noise 1 temp 27.00", "mark pm 0 0.0",
                 "gain pm 0.0895 0.0022 1.77e6 1.2e9 3.03e-11 27.000"]
        lines += [f"c {k} {20.0 * k:.6f} {20.0 * k + 0.3:.6f} 1.0 {code} {lock} 0 0 24 0 66 1 LOCKED 27.000"
                  for k, (code, lock) in enumerate(zip(codes, locks))]
        return lines + [f"mark pm_end {len(codes)} 1.0", "end"]

    def test_saturated_code_or_lock_low_fails(self):
        cycles = response.RECORD * response.RECORDS
        for index, (code, lock) in enumerate(((8, 1), (-8, 1), (0, 0))):
            codes, locks = [0] * cycles, [1] * cycles
            codes[100 + index], locks[100 + index] = code, lock
            entry = run.response_entry(self.write("\n".join(self.lines(codes, locks)) + "\n"), None)
            with self.subTest(code=code, lock=lock):
                self.assertIn("failed", entry)
                self.assertNotIn("response", entry)
                self.assertEqual((entry["saturated_codes"], entry["lock_low_cycles"]), (int(lock == 1), int(lock == 0)))
        # the gain line at the modulation's start against the design gain
        self.assertAlmostEqual(entry["gain_ratio"], 0.0895 * 1.77e6 * 20e-9 / (1.2e9 * 3.03e-11) / run.DESIGN_GAIN, places=9)

    def test_short_window_fails(self):
        with self.assertRaises(ModelRunError):
            run.response_entry(self.write("\n".join(self.lines([0] * 100, [1] * 100)) + "\n"), None)


if __name__ == "__main__":
    unittest.main()
