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


if __name__ == "__main__":
    unittest.main()
