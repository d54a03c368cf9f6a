import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import settle
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD
LONG_S = 2e-6
# switches close this long after the clock edge crosses its middle
DELAY_S = 2e-9
EDGE_MIDDLE_S = 0.25e-9


def run(tau, step=0.4, initial=-0.2, slew=None):
    """Five ordinary cycles, then a phase 2 of LONG_S in which the output moves by step with time constant tau."""
    start = 5 * PERIOD
    time = np.concatenate([np.arange(0, start, 1e-10), start + np.arange(0, LONG_S + PERIOD / 2, 1e-10)])
    clock = np.where(time < start + 0.5e-9, synthetic.clock(time), 0.0)
    clock = np.where(time >= start + LONG_S, 1.2 * np.clip((time - start - LONG_S) / 0.5e-9, 0, 1), clock)
    elapsed = np.clip(time - start - DELAY_S, 0, None)
    if slew:
        # a linear ramp at slew V/s, then the exponential tail
        ramp = min(abs(step) - slew * tau, abs(step)) / slew
        moved = np.where(elapsed < ramp, slew * elapsed, slew * ramp + (abs(step) - slew * ramp) * (1 - np.exp(-(elapsed - ramp) / tau)))
        output = initial + np.sign(step) * moved
    else:
        output = initial + step * (1 - np.exp(-elapsed / tau))
    half = output / 2
    stage1 = np.where(time > start, 0.41, 0.2)
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + half, "v(outn)": 0.6 - half,
            "v(xdut.xota.x1p)": stage1 + 0.01, "v(xdut.xota.x1n)": stage1 - 0.03}


CHOP_DELAY_S = 15e-9
CHOP_STEP = settle.CHOP_STEP_V
# a coarser grid than the single step, since every chop test writes four runs
CHOP_GRID_S = 0.5e-9


def chop_run(state, sign, gain=1.0, offset=0.0, toggle_inside=False):
    """Five ordinary cycles with the chopper toggling 15 ns into each phase 1, then a long phase 2 held in state
    ("a": chp high) in which the output steps from -0.2 sign by 0.4 sign gain + offset."""
    start = 5 * PERIOD
    time = np.arange(0, start + LONG_S + PERIOD / 2, CHOP_GRID_S)
    clock = np.where(time < start + 0.5e-9, synthetic.clock(time), 0.0)
    clock = np.where(time >= start + LONG_S, 1.2 * np.clip((time - start - LONG_S) / 0.5e-9, 0, 1), clock)
    initial = -0.2 * sign
    elapsed = np.clip(time - start - DELAY_S, 0, None)
    output = initial + (sign * CHOP_STEP * gain + offset) * (1 - np.exp(-elapsed / 10e-9))

    toggles = [(cycle + 0.5) * PERIOD + CHOP_DELAY_S for cycle in range(5)] + [start + LONG_S + CHOP_DELAY_S]
    if toggle_inside:
        toggles.append(start + LONG_S / 2)
    toggles = np.sort(toggles)
    # state a holds after the last toggle before the long phase
    flips = np.searchsorted(toggles, time) - np.searchsorted(toggles, start)
    straight = (flips % 2 == 0) == (state == "a")
    half = output / 2
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + half, "v(outn)": 0.6 - half,
            "v(chp)": np.where(straight, 1.2, 0.0), "v(chn)": np.where(straight, 0.0, 1.2)}


def chop_runs(delta, offset_v=0.0, ratio=0.5, gain=0.999):
    """The four chop runs of an integrator whose gain is gain (1 + delta/2) in state a and gain (1 - delta/2) in
    state b, and whose offset Vos moves each final value by ratio Vos, with opposite signs in the two states."""
    runs = {}
    for state, share, chopped in (("a", delta / 2, 1), ("b", -delta / 2, -1)):
        for sign, name in ((+1, "pos"), (-1, "neg")):
            runs[f"chop_{state}_{name}.txt"] = chop_run(state, sign, gain * (1 + share), chopped * ratio * offset_v)
    return runs


class Settle(unittest.TestCase):
    def measure(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "step.txt", columns)
            return settle.measure(Path(folder))

    def test_exponential_settles_in_seven_tau(self):
        found = self.measure(run(10e-9))
        self.assertAlmostEqual(found["settle_ns"], 10 * np.log(1000) + (DELAY_S - EDGE_MIDDLE_S) * 1e9, delta=0.2)
        self.assertAlmostEqual(found["step_v"], 0.4, delta=1e-4)

    def test_twice_the_time_constant_twice_the_time(self):
        fast, slow = self.measure(run(8e-9)), self.measure(run(16e-9))
        delay = (DELAY_S - EDGE_MIDDLE_S) * 1e9
        self.assertAlmostEqual((slow["settle_ns"] - delay) / (fast["settle_ns"] - delay), 2.0, delta=0.03)

    def test_first_stage_level_at_the_end(self):
        self.assertAlmostEqual(self.measure(run(10e-9))["stage1_v"], 0.40, places=6)

    def test_first_stage_under_extracted_names(self):
        columns = run(10e-9)
        columns["v(xdut.xota_x1p)"] = columns.pop("v(xdut.xota.x1p)") + 0.02
        self.assertAlmostEqual(self.measure(columns)["stage1_v"], 0.41, places=6)

    def test_first_stage_under_both_names_fails(self):
        columns = run(10e-9)
        columns["v(xdut.xota_x1p)"] = columns["v(xdut.xota.x1p)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_missing_first_stage_fails(self):
        columns = run(10e-9)
        del columns["v(xdut.xota.x1n)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_falling_step_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(10e-9, step=-0.4, initial=0.2))

    def test_step_from_wrong_level_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(10e-9, initial=0.0))

    def test_slewing_adds_time(self):
        plain, slewed = self.measure(run(10e-9)), self.measure(run(10e-9, slew=0.4 / 30e-9))
        self.assertGreater(slewed["settle_ns"], plain["settle_ns"] + 5)

    def test_wrong_step_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(10e-9, step=0.2))

    def test_no_long_phase_fails(self):
        columns = run(10e-9)
        keep = columns["time"] < 5.4 * PERIOD
        with self.assertRaises(MeasureError):
            self.measure({name: values[keep] for name, values in columns.items()})

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            settle.measure(Path(folder))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "step.txt"
            synthetic.write(path, run(10e-9))
            path.write_text(path.read_text().replace("e-0", "e-0,", 1))
            with self.assertRaises(MeasureError):
                settle.measure(Path(folder))


class ChopDifference(unittest.TestCase):
    def measure(self, runs, plain=False):
        with tempfile.TemporaryDirectory() as folder:
            for name, columns in runs.items():
                synthetic.write(Path(folder) / name, columns)
            if plain:
                synthetic.write(Path(folder) / "step.txt", run(10e-9))
                return settle.measure_chop(Path(folder))
            return settle.chop_difference(Path(folder))

    def test_known_difference_with_chopped_offset(self):
        found = self.measure(chop_runs(1e-4, offset_v=1e-3))
        self.assertAlmostEqual(found["chop_delta"], 1e-4, delta=2e-5)
        self.assertAlmostEqual(found["chop_gain_a"], 0.999 * (1 + 0.5e-4), delta=1e-6)
        self.assertAlmostEqual(found["chop_gain_b"], 0.999 * (1 - 0.5e-4), delta=1e-6)
        self.assertAlmostEqual(found["chop_offset_a_mv"], 0.5, delta=1e-3)
        self.assertAlmostEqual(found["chop_offset_b_mv"], -0.5, delta=1e-3)

    def test_either_state_larger(self):
        a_larger = self.measure(chop_runs(1e-4, offset_v=1e-3))
        b_larger = self.measure(chop_runs(-1e-4, offset_v=1e-3))
        self.assertAlmostEqual(b_larger["chop_delta"], 1e-4, delta=2e-5)
        self.assertAlmostEqual(a_larger["chop_delta"], b_larger["chop_delta"], delta=1e-6)
        self.assertGreater(b_larger["chop_gain_b"], b_larger["chop_gain_a"])

    def test_twice_the_difference_reads_twice(self):
        self.assertAlmostEqual(self.measure(chop_runs(2e-4, offset_v=1e-3))["chop_delta"], 2e-4, delta=2e-5)

    def test_offset_alone_reads_no_difference(self):
        # from final values, 1 mV of offset would read as d = 2.5e-3
        found = self.measure(chop_runs(0.0, offset_v=1e-3))
        self.assertLess(found["chop_delta"], 2e-5)
        self.assertAlmostEqual(found["chop_offset_a_mv"], 0.5, delta=1e-3)

    def test_swapped_state_label_fails(self):
        runs = chop_runs(1e-4)
        runs["chop_a_neg.txt"], runs["chop_b_neg.txt"] = runs["chop_b_neg.txt"], runs["chop_a_neg.txt"]
        with self.assertRaisesRegex(MeasureError, "does not hold state"):
            self.measure(runs)

    def test_swapped_sign_label_fails(self):
        runs = chop_runs(1e-4)
        runs["chop_b_pos.txt"], runs["chop_b_neg.txt"] = runs["chop_b_neg.txt"], runs["chop_b_pos.txt"]
        with self.assertRaisesRegex(MeasureError, "steps by"):
            self.measure(runs)

    def test_chopper_toggling_in_the_long_phase_fails(self):
        runs = chop_runs(1e-4)
        runs["chop_b_pos.txt"] = chop_run("b", +1, toggle_inside=True)
        with self.assertRaisesRegex(MeasureError, "does not hold state"):
            self.measure(runs)

    def test_small_step_fails(self):
        runs = chop_runs(1e-4)
        runs["chop_a_pos.txt"] = chop_run("a", +1, gain=0.8)
        with self.assertRaisesRegex(MeasureError, "steps by"):
            self.measure(runs)

    def test_clock_below_the_supply_range_fails(self):
        runs = chop_runs(1e-4)
        runs["chop_a_neg.txt"]["v(clk)"] = runs["chop_a_neg.txt"]["v(clk)"] / 2
        with self.assertRaisesRegex(MeasureError, "not a supply"):
            self.measure(runs)

    def test_missing_chop_file_fails(self):
        runs = chop_runs(1e-4)
        del runs["chop_b_neg.txt"]
        with self.assertRaisesRegex(MeasureError, "chop_b_neg.txt is missing"):
            self.measure(runs, plain=True)

    def test_missing_chop_column_fails(self):
        runs = chop_runs(1e-4)
        del runs["chop_a_pos.txt"]["v(chn)"]
        with self.assertRaisesRegex(MeasureError, "lacks v\\(chn\\)"):
            self.measure(runs)

    def test_chop_entry_keeps_the_plain_figures(self):
        found = self.measure(chop_runs(1e-4), plain=True)
        self.assertAlmostEqual(found["step_v"], 0.4, delta=1e-4)
        self.assertAlmostEqual(found["chop_delta"], 1e-4, delta=2e-5)


class Entries(unittest.TestCase):
    def post(self, folder, *options):
        root = Path(__file__).resolve().parent.parent
        return subprocess.run([sys.executable, "-m", "measure.settle", *options], cwd=root, capture_output=True,
                              text=True, env={**os.environ, "SIGNOFF_DIR": folder})

    def test_plain_entry_needs_no_chop_files(self):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "step.txt", run(10e-9))
            result = self.post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("settle_ns = ", result.stdout)
        self.assertNotIn("chop_delta", result.stdout)

    def test_chop_entry_needs_the_chop_files(self):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "step.txt", run(10e-9))
            result = self.post(folder, "--chop")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("chop_a_pos.txt is missing", result.stderr)
        self.assertNotIn("=", result.stdout)

    def test_chop_entry_prints_the_difference(self):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "step.txt", run(10e-9))
            for name, columns in chop_runs(1e-4, offset_v=1e-3).items():
                synthetic.write(Path(folder) / name, columns)
            result = self.post(folder, "--chop")
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertIn("settle_ns", printed)
        self.assertAlmostEqual(float(printed["chop_delta"]), 1e-4, delta=2e-5)


if __name__ == "__main__":
    unittest.main()
