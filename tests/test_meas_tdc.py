import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from meas import tdc

STEP = 30e-12


def ideal_edges(offset_lsb=0.0, step=STEP):
    """Thresholds of a TDC whose code at zero error is offset_lsb."""
    return (7.5 - np.arange(16) + offset_lsb) * step


def sweep(edges, late_at=10e-12, per_step=8, step=STEP, extra=()):
    """Rows of a bench sweep: the code sweep over +-12.25 steps and the arbiter points."""
    count = int(12.25 * per_step)
    phase = np.arange(-count, count + 1) * step / per_step
    phase = np.concatenate([phase, np.array([-9.5e-9, -3.6e-9, -3.5e-9, -1.9e-9, 1.9e-9, 9.5e-9]), np.asarray(extra, float)])
    bits = (phase[:, None] < edges[None, :]).astype(int)
    late = (phase > late_at).astype(int)
    return phase, bits, late


def searched(edges, halvings=3, short=None, step=STEP, reach=12.5, arbiter=True):
    """The bench's plan: an even sweep at half a step over +-reach steps, then halvings of each
    threshold's bracket, and the arbiter points. Threshold `short` gets one halving less."""
    count = int(round(2 * reach))
    phase = np.arange(-count, count + 1) * step / 2
    bits = (phase[:, None] < edges[None, :]).astype(int)
    ones = bits.sum(axis=0)
    below, above = phase[0] + (ones - 1) * step / 2, phase[0] + ones * step / 2
    rows = [phase]
    for sweep in range(halvings):
        probe = (below + above) / 2
        keep = np.array([k != short or sweep < halvings - 1 for k in range(16)])
        passed = probe < edges
        below = np.where(passed & keep, probe, below)
        above = np.where(~passed & keep, probe, above)
        rows.append(probe[keep])
    if arbiter:
        rows.append(np.array([-9.5e-9, -3.6e-9, -3.5e-9, 3.5e-9, 9.5e-9]))
    phase = np.concatenate(rows)
    bits = (phase[:, None] < edges[None, :]).astype(int)
    return phase, bits, (phase > 10e-12).astype(int)


def paired(edges, step=STEP, miss=None, arbiter=False):
    """The bench's search as it ends: for each threshold the two points of the grid of 1/8 step
    from -8.5 steps around it. Threshold `miss` gets both points one cell too low."""
    cell = step / 8
    below = np.floor((edges + 8.5 * step) / cell)
    if miss is not None:
        below[miss] += 1
    phase = np.concatenate([-8.5 * step + below * cell, -8.5 * step + (below + 1) * cell])
    if arbiter:
        outer = np.array([9.5, 11, 12, 12.5]) * step
        phase = np.concatenate([phase, -outer, outer, [-9.5e-9, -3.6e-9, -3.5e-9, 3.5e-9, 9.5e-9]])
    bits = (phase[:, None] < edges[None, :]).astype(int)
    return phase, bits, (phase > 10e-12).astype(int)


def write(rows):
    handle, path = tempfile.mkstemp(suffix=".txt")
    with os.fdopen(handle, "w") as stream:
        stream.write(rows)
    return path


def as_text(phase, bits, late, plan="full"):
    lines = [f"# sweep: {plan}", "# phase_s q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late"]
    for p, row, bit in zip(phase, bits, late):
        lines.append(f"{p:.6g} " + " ".join(str(b) for b in row) + f" {bit}")
    return "\n".join(lines) + "\n"


class Transfer(unittest.TestCase):
    def test_ideal_tdc(self):
        figures = tdc.analyse(*sweep(ideal_edges()))
        self.assertAlmostEqual(figures["step_ps"], 30.0, delta=0.5)
        self.assertAlmostEqual(figures["offset_lsb"], 0.0, delta=0.15)
        self.assertLess(figures["dnl_max_lsb"], 0.3)
        self.assertEqual(figures["code_errors"], 0)
        self.assertEqual(figures["arb_errors"], 0)

    def test_offset_has_the_code_sign(self):
        # thresholds later by 0.6 step: at zero error the code reads +0.6
        self.assertAlmostEqual(tdc.analyse(*sweep(ideal_edges(0.6)))["offset_lsb"], 0.6, delta=0.15)
        self.assertAlmostEqual(tdc.analyse(*sweep(ideal_edges(-0.6)))["offset_lsb"], -0.6, delta=0.15)

    def test_step_of_a_slower_line(self):
        edges = ideal_edges(step=45e-12)
        figures = tdc.analyse(*sweep(edges, step=45e-12))
        self.assertAlmostEqual(figures["step_ps"], 45.0, delta=0.8)

    def test_worst_dnl_in_both_orders(self):
        for wide, narrow in ((3, 11), (11, 3)):
            edges = ideal_edges()
            edges[:wide + 1] += 0.5 * STEP
            edges[:narrow + 1] -= 0.25 * STEP
            # one code 0.5 step wide, another 0.25 step narrow
            self.assertAlmostEqual(tdc.analyse(*sweep(edges))["dnl_max_lsb"], 0.5, delta=0.15)

    def test_bubble_is_a_code_error(self):
        phase, bits, late = sweep(ideal_edges())
        row = np.argmin(np.abs(phase - 0.0))
        bits[row, 5], bits[row, 6] = 0, 1
        self.assertGreaterEqual(tdc.analyse(phase, bits, late)["code_errors"], 1)

    def test_code_that_falls_short_of_saturation(self):
        phase, bits, late = sweep(ideal_edges())
        row = np.argmin(np.abs(phase - 10 * STEP))
        bits[row, 0] = 1
        self.assertEqual(tdc.analyse(phase, bits, late)["code_errors"], 1)

    def test_flicker_at_a_threshold_is_not_an_error(self):
        phase, bits, late = sweep(ideal_edges())
        # bit 7 falls at half a step; one point right after it still reads 1
        row = np.argmin(np.abs(phase - 0.5 * STEP))
        bits[row, 7] = 1
        self.assertEqual(tdc.analyse(phase, bits, late)["code_errors"], 0)

    def test_flicker_away_from_a_threshold_is_an_error(self):
        phase, bits, late = sweep(ideal_edges())
        # still a thermometer pattern, but 0.9 step from the threshold
        row = np.argmin(np.abs(phase - 1.25 * STEP))
        bits[row, 7] = 1
        self.assertEqual(tdc.analyse(phase, bits, late)["code_errors"], 1)

    def test_searched_thresholds(self):
        # code 0 is 1.3 steps wide, code 5 0.8 steps: read to 1/32 step from 99 points
        edges = ideal_edges()
        edges[:8] += 0.3 * STEP
        edges[:3] -= 0.2 * STEP
        figures = tdc.analyse(*searched(edges))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.3, delta=0.07)
        self.assertEqual(figures["code_errors"], 0)

    def test_threshold_left_coarse_fails(self):
        # one threshold only bracketed to a quarter step
        with self.assertRaises(ValueError):
            tdc.analyse(*searched(ideal_edges(), halvings=2, short=9))

    def test_threshold_search_alone(self):
        # the mismatch samples' plan: +-8.5 steps at half a step and two halvings, no saturation
        # or arbiter points; code 0 is 1.25 steps wide and code 5 0.75 steps
        edges = ideal_edges(0.3)
        edges[:8] += 0.25 * STEP
        edges[:3] -= 0.25 * STEP
        figures = tdc.analyse(*searched(edges, halvings=2, reach=8.5, arbiter=False), plan="thresholds")
        self.assertEqual(sorted(figures), ["dnl_max_lsb", "offset_lsb", "step_ps"])
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.25, delta=0.07)
        self.assertAlmostEqual(figures["offset_lsb"], 0.3 + (8 - 3) * 0.25 / 16, delta=0.07)
        self.assertAlmostEqual(figures["step_ps"], 30.0, delta=1.0)

    def test_bracket_pairs_read_as_the_halved_sweep(self):
        # two points a threshold on the halving grid give the figures of the sweep and its halvings
        edges = ideal_edges(0.3)
        edges[:8] += 0.25 * STEP
        edges[:3] -= 0.25 * STEP
        halved = tdc.analyse(*searched(edges, halvings=2, reach=8.5, arbiter=False), plan="thresholds")
        pairs = tdc.analyse(*paired(edges), plan="thresholds")
        for name in halved:
            self.assertAlmostEqual(halved[name], pairs[name], places=9)
        self.assertAlmostEqual(pairs["dnl_max_lsb"], 0.25, delta=0.07)
        full = tdc.analyse(*paired(edges, arbiter=True))
        self.assertEqual(full["code_errors"], 0)
        self.assertEqual(full["arb_errors"], 0)

    def test_pair_on_one_side_fails(self):
        # both points of threshold 6 read 1: its bracket is a whole step wide
        with self.assertRaises(ValueError):
            tdc.analyse(*paired(ideal_edges(0.3), miss=6), plan="thresholds")

    def test_threshold_search_misses_a_bit(self):
        # an offset of 1.6 steps puts bit 0 past the sweep and past the halvings beyond its end
        with self.assertRaises(ValueError):
            tdc.analyse(*searched(ideal_edges(1.6), halvings=2, reach=8.5, arbiter=False), plan="thresholds")

    def test_threshold_search_is_not_a_full_sweep(self):
        with self.assertRaises(ValueError):
            tdc.analyse(*searched(ideal_edges(), halvings=2, reach=8.5, arbiter=False), plan="full")

    def test_swapped_code_sign_fails(self):
        phase, bits, late = sweep(ideal_edges())
        with self.assertRaises(ValueError):
            tdc.analyse(-phase, bits, late)


class Arbiter(unittest.TestCase):
    def test_swapped_late_is_caught(self):
        phase, bits, late = sweep(ideal_edges())
        self.assertGreater(tdc.analyse(phase, bits, 1 - late)["arb_errors"], 30)

    def test_wrong_past_the_divider_pulse(self):
        phase, bits, late = sweep(ideal_edges())
        late[np.isclose(phase, -3.5e-9, rtol=0, atol=1e-13)] = 1
        self.assertEqual(tdc.analyse(phase, bits, late)["arb_errors"], 1)

    def test_decision_outside_the_code_range(self):
        # the arbiter turns late only 9 steps after zero, while the code reads -8 from 7.5 steps
        figures = tdc.analyse(*sweep(ideal_edges(), late_at=9 * STEP))
        # eight points a step from 7.5 to 9 steps, both ends included
        self.assertEqual(figures["arb_errors"], 13)


class Input(unittest.TestCase):
    def run_main(self, path):
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            code = tdc.main(["tdc", path])
        return code, out.getvalue()

    def test_prints_every_figure(self):
        path = write(as_text(*sweep(ideal_edges())))
        self.addCleanup(os.remove, path)
        code, out = self.run_main(path)
        self.assertEqual(code, 0)
        for name in ("offset_lsb", "code_errors", "dnl_max_lsb", "arb_errors", "step_ps"):
            self.assertRegex(out, rf"(?m)^{name} = \S+$")

    def test_prints_threshold_figures_alone(self):
        path = write(as_text(*searched(ideal_edges(), halvings=2, reach=8.5, arbiter=False), plan="thresholds"))
        self.addCleanup(os.remove, path)
        code, out = self.run_main(path)
        self.assertEqual(code, 0)
        for name in ("offset_lsb", "dnl_max_lsb", "step_ps"):
            self.assertRegex(out, rf"(?m)^{name} = \S+$")
        self.assertNotIn("code_errors", out)
        self.assertNotIn("arb_errors", out)

    def test_plan_line_is_required(self):
        text = as_text(*sweep(ideal_edges())).split("\n")
        for bad in (text[1:], ["# sweep: quick"] + text[1:], text[1:2] + text[0:1] + text[2:]):
            path = write("\n".join(bad))
            self.addCleanup(os.remove, path)
            self.assertEqual(self.run_main(path)[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main("/nonexistent/tdc_sweep.txt")[0], 1)

    def test_garbled_rows_fail(self):
        good = as_text(*sweep(ideal_edges())).split("\n")
        for bad in (good[:40] + ["1e-12 0 1 oops"] + good[40:],
                    good[:40] + [good[40] + " 1"] + good[41:],
                    good[:40] + [good[40].replace(" 1 ", " 2 ", 1)] + good[41:],
                    good[:1]):
            path = write("\n".join(bad))
            self.addCleanup(os.remove, path)
            self.assertEqual(self.run_main(path)[0], 1)

    def test_coarse_sweep_fails(self):
        path = write(as_text(*sweep(ideal_edges(), per_step=2)))
        self.addCleanup(os.remove, path)
        self.assertEqual(self.run_main(path)[0], 1)


if __name__ == "__main__":
    unittest.main()
