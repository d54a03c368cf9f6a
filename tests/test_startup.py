import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import startup
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD


def run(settle_first, settle_second, cycles=30):
    """Common modes that leave the band during a 1 us supply ramp and return to it at the given cycles."""
    time = np.arange(0, cycles * PERIOD, 1e-9)
    vcm = 0.6 * np.clip(time / 1e-6, 0, 1)

    def level(settled):
        return np.where(time < (settled - 0.3) * PERIOD, vcm + 0.2, vcm + 0.01)

    first, second = level(settle_first), level(settle_second)
    stages = {f"v(xdut.xint2.xota.x1{side})": np.full(len(time), level) for side, level in (("p", 0.42), ("n", 0.44))}
    return {"time": time, "v(clk)": synthetic.clock(time), "v(vcm)": vcm, "v(xdut.out1p)": first, "v(xdut.out1n)": first,
            "v(xdut.out2p)": second, "v(xdut.out2n)": second} | stages


class Startup(unittest.TestCase):
    def measure(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "startup.txt", columns)
            return startup.measure(Path(folder))

    def test_known_cycles(self):
        self.assertEqual(self.measure(run(8, 8))["startup_cycles"], 8)

    def test_first_stage_level_of_the_second_integrator(self):
        found = self.measure(run(8, 8))
        self.assertAlmostEqual(found["stage1_int2_v"], 0.43)
        self.assertNotIn("stage1_int1_v", found)

    def test_slower_integrator_counts_either_order(self):
        self.assertEqual(self.measure(run(6, 12))["startup_cycles"], 12)
        self.assertEqual(self.measure(run(12, 6))["startup_cycles"], 12)

    def test_differential_output_is_not_common_mode(self):
        columns = run(5, 5)
        columns["v(xdut.out1p)"] = columns["v(xdut.out1p)"] + 0.1
        columns["v(xdut.out1n)"] = columns["v(xdut.out1n)"] - 0.1
        self.assertEqual(self.measure(columns)["startup_cycles"], 5)

    def test_spikes_at_clock_edges_are_not_counted(self):
        columns = run(7, 7)
        phase = np.mod(columns["time"], PERIOD / 2)
        spike = np.where(phase < 2e-9, 0.05, 0.0)
        columns["v(xdut.out2p)"] = columns["v(xdut.out2p)"] + spike
        self.assertEqual(self.measure(columns)["startup_cycles"], 7)

    def test_settled_level_out_of_band_counts(self):
        columns = run(7, 7)
        late = (columns["time"] > 15 * PERIOD) & (columns["time"] < 15.7 * PERIOD)
        columns["v(xdut.out1n)"] = np.where(late, columns["v(xdut.out1n)"] + 0.06, columns["v(xdut.out1n)"])
        self.assertEqual(self.measure(columns)["startup_cycles"], 16)

    def test_never_settling_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(8, 28))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            startup.measure(Path(folder))

    def test_missing_column_fails(self):
        columns = run(8, 8)
        del columns["v(vcm)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)


if __name__ == "__main__":
    unittest.main()
