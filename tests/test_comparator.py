import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import comparator
from measure.waveform import MeasureError

PERIOD = 390.625e-9
FIRST_S = 100e-9
HIGH_S = 194.3e-9
CLOCK_EDGE_S = 0.3e-9
OUTPUT_EDGE_S = 0.1e-9
SUPPLY = 1.2
VCM = 0.6
IDLE_A = 1e-7
DAC_A = 3e-7
# a triangle of 1 fC at each clock edge
SPIKE_A = 1e-5
SPIKE_S = 0.2e-9


def bench_inputs(step=0.025e-3, span=0.5125e-3):
    """The inputs of the bench: two large negative, +1 mV, two large positive, -1 mV, then the staircase."""
    count = int(round(2 * span / step))
    ramp = -span + step * np.arange(count + 1)
    return np.concatenate([[-0.68, -0.68, 1e-3, 0.68, 0.68, -1e-3], ramp, ramp[::-1][1:]])


def hysteretic(inputs, trip_up, trip_down, override=None):
    """Decisions of a comparator whose threshold is trip_up after a 0 and trip_down after a 1."""
    decided, last = [], 0
    for index, value in enumerate(inputs):
        last = int(value > (trip_up if last == 0 else trip_down))
        if override and index in override:
            last = override[index]
        decided.append(last)
    return decided


def piecewise(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def run(inputs, decided, delays, qb_follows=True, late_flip=None):
    """Waveforms of the bench: the clock, q and qb with a delay per edge, the inputs and the supply current."""
    edges = FIRST_S + PERIOD * np.arange(len(inputs))
    stop = edges[-1] + HIGH_S + 20e-9
    clock, output, source, current = [(0, 0)], [(0, SUPPLY)], [(0, inputs[0])], [(0, IDLE_A)]
    level = 1
    for index, edge in enumerate(edges):
        clock += [(edge - CLOCK_EDGE_S / 2, 0), (edge + CLOCK_EDGE_S / 2, SUPPLY),
                  (edge + HIGH_S - CLOCK_EDGE_S / 2, SUPPLY), (edge + HIGH_S + CLOCK_EDGE_S / 2, 0)]
        current += [(edge, IDLE_A), (edge + SPIKE_S / 2, IDLE_A + SPIKE_A), (edge + SPIKE_S, IDLE_A)]
        if decided[index] != level:
            middle = edge + delays[index]
            new = SUPPLY * decided[index]
            output += [(middle - OUTPUT_EDGE_S / 2, SUPPLY * level), (middle + OUTPUT_EDGE_S / 2, new)]
            level = decided[index]
        if late_flip == index:
            middle = edge + HIGH_S + 20e-9
            output += [(middle, SUPPLY * level), (middle + OUTPUT_EDGE_S, SUPPLY * (1 - level))]
            level = 1 - level
        if index + 1 < len(inputs):
            change = edge + 250e-9
            source += [(change, inputs[index]), (change + 1e-9, inputs[index + 1])]
    for points in (clock, output, source, current):
        points.append((stop, points[-1][1]))
    grid = np.unique(np.concatenate([np.arange(0, stop, 5e-9)] + [np.array(points)[:, 0] for points in
                                                                    (clock, output, source, current)]))
    q = piecewise(output, grid)
    difference = piecewise(source, grid)
    return {
        "time": grid,
        "v(phi1e)": piecewise(clock, grid),
        "v(q)": q,
        "v(qb)": SUPPLY - q if qb_follows else q,
        "v(vdd)": np.full(len(grid), SUPPLY),
        "v(srcp)": VCM + difference / 2,
        "v(srcn)": VCM - difference / 2,
        "i(vsense)": piecewise(current, grid),
        "i(vsensedac)": np.full(len(grid), DAC_A),
    }


def standard(trip_up=0.11e-3, trip_down=-0.04e-3, rise_s=2e-9, fall_s=3e-9, override=None, **options):
    inputs = bench_inputs(**{key: options.pop(key) for key in ("step", "span") if key in options})
    decided = hysteretic(inputs, trip_up, trip_down, override)
    delays = np.full(len(inputs), 0.5e-9)
    delays[2], delays[5] = rise_s, fall_s
    return run(inputs, decided, delays, **options)


class Comparator(unittest.TestCase):
    def measure(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "comp.txt", columns)
            return comparator.measure(Path(folder))

    def test_known_answer(self):
        found = self.measure(standard())
        self.assertAlmostEqual(found["resolve_ns"], 3.0, delta=1e-3)
        # trips bracketed by the staircase at +0.0875/+0.1125 mV and -0.0375/-0.0625 mV
        self.assertAlmostEqual(found["hysteresis_mv"], 0.15, delta=1e-4)
        self.assertAlmostEqual(found["offset_mv"], 0.025, delta=1e-4)
        self.assertAlmostEqual(found["supply_ua"], (IDLE_A + 0.5 * SPIKE_A * SPIKE_S / PERIOD) * 1e6, delta=1e-4)
        self.assertAlmostEqual(found["dac_supply_ua"], DAC_A * 1e6, delta=1e-4)

    def test_worse_sign_in_both_orders(self):
        self.assertAlmostEqual(self.measure(standard(rise_s=2e-9, fall_s=3e-9))["resolve_ns"], 3.0, delta=1e-3)
        self.assertAlmostEqual(self.measure(standard(rise_s=4e-9, fall_s=1e-9))["resolve_ns"], 4.0, delta=1e-3)

    def test_hysteresis_sign(self):
        found = self.measure(standard(trip_up=-0.04e-3, trip_down=0.06e-3))
        self.assertAlmostEqual(found["hysteresis_mv"], -0.1, delta=1e-4)
        self.assertAlmostEqual(found["offset_mv"], 0.0, delta=1e-4)

    def test_wrong_sign_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(override={2: 0}))
        with self.assertRaises(MeasureError):
            self.measure(standard(override={5: 1}))

    def test_wrong_large_decision_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(override={3: 0}))

    def test_missing_crossing_fails(self):
        time = np.linspace(0, 100e-9, 1001)
        with self.assertRaises(MeasureError):
            comparator.resolve_time(time, np.zeros(len(time)), SUPPLY, 10e-9, 90e-9, 1)

    def test_late_decision_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(rise_s=HIGH_S + 5e-9))

    def test_no_trip_point_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(trip_up=0.7e-3))

    def test_chatter_fails(self):
        inputs = bench_inputs()
        top = 6 + int(np.argmax(inputs[6:]))
        with self.assertRaises(MeasureError):
            self.measure(standard(override={top - 5: 0}))

    def test_coarse_staircase_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(step=0.1e-3, span=0.55e-3))

    def test_decision_not_held_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(late_flip=20))

    def test_equal_outputs_fail(self):
        with self.assertRaises(MeasureError):
            self.measure(standard(qb_follows=False))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            comparator.measure(Path(folder))

    def test_missing_column_fails(self):
        columns = standard()
        del columns["v(qb)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "comp.txt"
            synthetic.write(path, standard())
            path.write_text(path.read_text().replace("e-0", "e-0,", 1))
            with self.assertRaises(MeasureError):
                comparator.measure(Path(folder))

    def test_truncated_run_fails(self):
        columns = standard()
        keep = columns["time"] < columns["time"][-1] - 100e-9
        with self.assertRaises(MeasureError):
            self.measure({name: values[keep] for name, values in columns.items()})


if __name__ == "__main__":
    unittest.main()
