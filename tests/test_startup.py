import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import startup
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD
RAMP_S = 2e-6
CHOP_DELAY_S = 15e-9


def chopper(time, supply, first_toggle, crossed):
    """chp and chn at the supply of the moment, exchanged 15 ns into each phase 1 from the given cycle on."""
    points = [(0.0, 0.0 if crossed else 1.0)]
    if first_toggle is not None:
        for cycle in range(first_toggle, int(time[-1] / PERIOD) + 2):
            edge = (cycle - 0.5) * PERIOD + CHOP_DELAY_S
            points += [(edge, points[-1][1]), (edge + 0.5e-9, 1.0 - points[-1][1])]
    times, levels = zip(*points)
    straight = np.interp(time, times, levels)
    # the phase that turns off falls first
    late = np.interp(time - 1e-9, times, levels)
    chp, chn = np.minimum(straight, late), np.minimum(1.0 - straight, 1.0 - late)
    return supply * chp, supply * chn


def run(settle_first, settle_second, cycles=30, first_toggle=7, crossed=False):
    """Common modes that leave the band during a 2 us supply ramp and return to it at the given cycles, and chop
    phases that first toggle in the given cycle."""
    time = np.arange(0, cycles * PERIOD, 1e-9)
    supply = 1.2 * np.clip(time / RAMP_S, 0, 1)
    vcm = supply / 2

    def level(settled):
        return np.where(time < (settled - 0.3) * PERIOD, vcm + 0.2, vcm + 0.01)

    first, second = level(settle_first), level(settle_second)
    stages = {f"v(xdut.xint2.xota.x1{side})": np.full(len(time), level) for side, level in (("p", 0.42), ("n", 0.44))}
    chp, chn = chopper(time, supply, first_toggle, crossed)
    return {"time": time, "v(clk)": synthetic.clock(time), "v(vcm)": vcm, "v(vdd)": supply,
            "v(xdut.out1p)": first, "v(xdut.out1n)": first, "v(xdut.out2p)": second, "v(xdut.out2n)": second,
            "v(xdut.chp)": chp, "v(xdut.chn)": chn} | stages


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

    def test_first_chop_toggle(self):
        self.assertEqual(self.measure(run(8, 8, first_toggle=7))["chop_toggle_cycles"], 7)
        self.assertEqual(self.measure(run(8, 8, first_toggle=12))["chop_toggle_cycles"], 12)

    def test_first_chop_toggle_from_either_state(self):
        self.assertEqual(self.measure(run(8, 8, first_toggle=7, crossed=True))["chop_toggle_cycles"], 7)

    def test_chop_toggle_during_the_ramp(self):
        # at half the final supply this toggle would not count until cycle 4
        self.assertEqual(self.measure(run(8, 8, first_toggle=3))["chop_toggle_cycles"], 3)

    def test_chop_phases_that_never_toggle_fail(self):
        with self.assertRaisesRegex(MeasureError, "never toggle"):
            self.measure(run(8, 8, first_toggle=None))

    def test_chop_overlap_after_the_ramp_fails(self):
        columns = run(8, 8)
        time = columns["time"]
        both = (time > 12 * PERIOD + 100e-9) & (time < 12 * PERIOD + 103e-9)
        columns["v(xdut.chn)"] = np.where(both, columns["v(vdd)"], columns["v(xdut.chn)"])
        columns["v(xdut.chp)"] = np.where(both, columns["v(vdd)"], columns["v(xdut.chp)"])
        with self.assertRaisesRegex(MeasureError, "both above half the supply"):
            self.measure(columns)

    def test_chop_overlap_early_in_the_ramp_is_allowed(self):
        columns = run(8, 8)
        time = columns["time"]
        both = (time > 400e-9) & (time < 410e-9)
        columns["v(xdut.chn)"] = np.where(both, columns["v(vdd)"], columns["v(xdut.chn)"])
        self.assertEqual(self.measure(columns)["chop_toggle_cycles"], 7)

    def test_missing_chop_column_fails(self):
        columns = run(8, 8)
        del columns["v(xdut.chn)"]
        with self.assertRaisesRegex(MeasureError, "lacks v\\(xdut.chn\\)"):
            self.measure(columns)

    def test_missing_supply_fails(self):
        columns = run(8, 8)
        del columns["v(vdd)"]
        with self.assertRaisesRegex(MeasureError, "lacks v\\(vdd\\)"):
            self.measure(columns)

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
