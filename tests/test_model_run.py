"""The model runner's own arithmetic: gain ratio, divider phase, tones."""

import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure, run  # noqa: E402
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


class Tones(unittest.TestCase):
    def test_file_and_modulation_agree(self):
        with tempfile.TemporaryDirectory() as folder:
            path = run.write_tones(folder, 30e-12)
            bins, amplitudes, phases = run.read_tones(path)
            applied = run.modulation(path, run.PM_RECORD)
        self.assertEqual(tuple(bins.astype(int)), run.PM_BINS)
        np.testing.assert_allclose(amplitudes, run.PM_STEPS * 30e-12, rtol=1e-5)
        spectrum = np.abs(np.fft.rfft(applied)) * 2 / run.PM_RECORD
        np.testing.assert_allclose(spectrum[list(run.PM_BINS)], run.PM_STEPS * 30e-12, rtol=1e-4)
        # Schroeder phases keep the peak within about three times the rms
        self.assertLess(np.max(np.abs(applied)) / np.std(applied), 3.2)


if __name__ == "__main__":
    unittest.main()
