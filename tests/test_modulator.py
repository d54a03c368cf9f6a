import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import modulator
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD
CYCLES = 300


def run(bits, vin=0.28, swing1=0.5, swing2=0.3, peak_at=None, currents=None, bit_window=None, skipped=()):
    """Columns of a 300-cycle run whose bitstream holds bits[k] through the falling edge of cycle k."""
    points = 40
    time = np.arange(0, (CYCLES + 0.6) * PERIOD, PERIOD / points)
    cycle = np.floor(time / PERIOD - 0.5).astype(int)
    inside = np.mod(time / PERIOD - 0.5, 1.0)
    level = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in cycle], dtype=float)
    if bit_window:
        level *= (inside > bit_window[0]) & (inside < bit_window[1])
    supply = 1.2
    columns = {"time": time, "v(clk)": synthetic.clock(time), "v(bs)": supply * level}
    # the chopper changes state 15 ns into each phase 1, except in the cycles listed in skipped
    changes = np.cumsum([k not in skipped for k in range(CYCLES + 2)])
    chop_cycle = np.floor((time - 15e-9) / PERIOD - 0.5).astype(int)
    columns["v(xdut.chp)"] = supply * (changes[np.clip(chop_cycle, 0, CYCLES + 1)] % 2) * (chop_cycle >= 0)
    columns["v(inp_source)"] = np.full(len(time), 0.6 + vin / 2)
    columns["v(inn_source)"] = np.full(len(time), 0.6 - vin / 2)
    first = 0.5 * swing1 * np.sin(2 * np.pi * time / (7.3 * PERIOD))
    second = 0.5 * swing2 * np.cos(2 * np.pi * time / (5.1 * PERIOD))
    if peak_at is not None:
        first[np.argmin(np.abs(time - peak_at))] = 0.5 * (swing1 + 0.1)
    columns |= {"v(xdut.out1p)": 0.6 + first, "v(xdut.out1n)": 0.6 - first, "v(xdut.out2p)": 0.6 + second, "v(xdut.out2n)": 0.6 - second}
    currents = currents or {"vdd": 100e-6, "ibias": 10e-6, "refp": 2e-6, "refn": -2e-6, "vcm": 0.0}
    volts = {"vdd": 1.2, "ibias": 0.4, "refp": 0.8, "refn": 0.4, "vcm": 0.6}
    for name in modulator.SUPPLIES:
        columns[f"v({name})"] = np.full(len(time), volts[name])
        columns[f"i(vmeter_{name})"] = np.full(len(time), currents[name])
    return columns


def held_states(columns, states, spike=None):
    """Replace V1 by a level held through each half cycle (states[k] in half cycle k), with an optional spike
    (time, value) that lasts one time point."""
    time = columns["time"]
    half = np.floor((time - 12e-9) / (PERIOD / 2)).astype(int)
    level = np.array([states[k] if 0 <= k < len(states) else 0.0 for k in half])
    if spike is not None:
        level[np.argmin(np.abs(time - spike[0]))] = spike[1]
    columns["v(xdut.out1p)"] = 0.6 + level / 2
    columns["v(xdut.out1n)"] = 0.6 - level / 2
    return columns


def ideal_states(first_coefficient, second_coefficient, vin=0.28, offsets=(0.0, 0.0)):
    """States and decisions of the ideal loop, V1[n] and V2[n] for n up to CYCLES + 1."""
    first, second, bits = [0.0], [0.0], []
    for _ in range(CYCLES + 1):
        decision = 1.0 if second[-1] >= 0 else -1.0
        bits.append(int(decision > 0))
        first.append(first[-1] + first_coefficient * (vin - decision * modulator.FULL_SCALE) + offsets[0])
        second.append(second[-1] + second_coefficient * (first[-2] - decision * modulator.FULL_SCALE) + offsets[1])
    return np.array(first), np.array(second), bits


def loop(first_coefficient, second_coefficient, vin=0.28, offsets=(0.0, 0.0), noise_v=0.0, flipped=()):
    """Columns of a run of the ideal loop with the given integrator coefficients and offsets, each state held
    through the phase 1 of its cycle and its successor through the phase 2, with seeded noise on the states. The
    bitstream is inverted in the flipped cycles, while the states follow the loop's own decisions."""
    first, second, bits = ideal_states(first_coefficient, second_coefficient, vin, offsets)
    bits = [1 - bit if cycle in flipped else bit for cycle, bit in enumerate(bits)]
    generator = np.random.default_rng(7)
    columns = run(bits, vin=vin)
    time = columns["time"]
    half = np.floor((time - 12e-9) / (PERIOD / 2)).astype(int)
    cycle = np.clip(half // 2, 0, CYCLES)
    for name, states in (("out1", first), ("out2", second)):
        states = states + generator.normal(0.0, noise_v, len(states)) if noise_v else states
        level = np.where(half % 2 == 1, states[cycle], states[cycle + 1])
        columns[f"v(xdut.{name}p)"] = 0.6 + level / 2
        columns[f"v(xdut.{name}n)"] = 0.6 - level / 2
    return columns


def pattern(density, cycles=CYCLES):
    """A first-order sigma-delta sequence of the given ones density."""
    accumulator, bits = 0.0, []
    for _ in range(cycles):
        accumulator += density
        bits.append(int(accumulator >= 1))
        accumulator -= bits[-1]
    return bits


class Modulator(unittest.TestCase):
    def test_chopper_toggling_every_cycle_misses_none(self):
        self.assertEqual(self.measure(run(pattern(0.85)))["chop_missed"], 0)

    def test_skipped_chop_cycles_are_counted(self):
        self.assertEqual(self.measure(run(pattern(0.85), skipped=(100, 250)))["chop_missed"], 2)
        self.assertEqual(self.measure(run(pattern(0.85), skipped=(10,)))["chop_missed"], 0)

    def test_missing_chop_phase_fails(self):
        columns = run(pattern(0.85))
        del columns["v(xdut.chp)"]
        with self.assertRaisesRegex(MeasureError, "lacks"):
            self.measure(columns)

    def measure(self, columns, log="Transient analysis time = 150.0\n"):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "sdm.txt", columns)
            if log is not None:
                (Path(folder) / "run.log").write_text(log)
            return modulator.measure(Path(folder))

    def test_cpu_time_from_log(self):
        self.assertAlmostEqual(self.measure(run(pattern(0.5), vin=0.0))["cpu_min"], 2.5)

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(pattern(0.5), vin=0.0), log=None)

    def test_density_of_known_pattern(self):
        bits = pattern(0.85)
        found = self.measure(run(bits, vin=0.28))
        self.assertAlmostEqual(found["density"], np.mean(bits[-256:]), places=9)
        self.assertLess(found["density_error"], 0.005)

    def test_negative_input_expects_low_density(self):
        found = self.measure(run(pattern(0.85), vin=-0.28))
        self.assertAlmostEqual(found["density_error"], abs(np.mean(pattern(0.85)[-256:]) - 0.15), places=9)

    def test_only_last_cycles_judged(self):
        bits = [1] * 44 + pattern(0.25, 256)
        self.assertEqual(self.measure(run(bits, vin=-0.2))["density"], 0.25)

    def test_samples_on_falling_edge(self):
        # the bit is valid only around the falling edge, in the middle of each cycle
        bits = pattern(0.85)
        found = self.measure(run(bits, vin=0.28, bit_window=(0.3, 0.7)))
        self.assertAlmostEqual(found["density"], np.mean(bits[-256:]), places=9)

    def test_swings_are_peak_magnitudes(self):
        found = self.measure(run(pattern(0.5), vin=0.0, swing1=0.5, swing2=0.3))
        self.assertAlmostEqual(found["swing1_v"], 0.5, delta=0.005)
        self.assertAlmostEqual(found["swing2_v"], 0.3, delta=0.005)

    def test_swing_peak_late_and_early(self):
        late = self.measure(run(pattern(0.5), vin=0.0, peak_at=290.2 * PERIOD))
        inside = self.measure(run(pattern(0.5), vin=0.0, peak_at=50.2 * PERIOD))
        before = self.measure(run(pattern(0.5), vin=0.0, peak_at=10.2 * PERIOD))
        self.assertAlmostEqual(late["swing1_v"], 0.6, places=6)
        self.assertAlmostEqual(inside["swing1_v"], 0.6, places=6)
        self.assertAlmostEqual(before["swing1_v"], 0.5, delta=0.005)

    def test_state_peak_ignores_phase_start_spikes(self):
        states = np.tile([0.2, -0.3], CYCLES + 1)
        states[400] = 0.45
        columns = held_states(run(pattern(0.5), vin=0.0), states, spike=(200.55 * PERIOD, -0.62))
        found = self.measure(columns)
        self.assertAlmostEqual(found["swing1_state_v"], 0.45, places=6)
        self.assertAlmostEqual(found["swing1_v"], 0.62, places=6)

    def test_state_peak_of_either_sign_in_either_order(self):
        for first, second in ((0.41, -0.47), (-0.47, 0.41)):
            states = np.tile([0.1, -0.1], CYCLES + 1)
            states[200], states[500] = first, second
            found = self.measure(held_states(run(pattern(0.5), vin=0.0), states))
            self.assertAlmostEqual(found["swing1_state_v"], 0.47, places=6)

    def test_state_before_judged_window_ignored(self):
        states = np.tile([0.1, -0.1], CYCLES + 1)
        states[40] = 0.55
        found = self.measure(held_states(run(pattern(0.5), vin=0.0), states))
        self.assertAlmostEqual(found["swing1_state_v"], 0.1, places=6)

    def test_coefficients_of_ideal_loop(self):
        found = self.measure(loop(0.497, 0.503))
        self.assertAlmostEqual(found["coefficient1"], 0.497, delta=1e-4)
        self.assertAlmostEqual(found["coefficient2"], 0.503, delta=1e-4)
        self.assertLess(found["coefficient1_error"], 1e-6)
        self.assertLess(found["coefficient2_error"], 1e-6)

    def test_swapped_coefficients_are_seen(self):
        found = self.measure(loop(0.503, 0.497))
        self.assertAlmostEqual(found["coefficient1"], 0.503, delta=1e-4)
        self.assertAlmostEqual(found["coefficient2"], 0.497, delta=1e-4)

    def test_coefficients_with_offsets_at_negative_input(self):
        found = self.measure(loop(0.497, 0.503, vin=-0.28, offsets=(2e-3, -1e-3)))
        self.assertAlmostEqual(found["density"], 0.15, delta=0.01)
        self.assertAlmostEqual(found["coefficient1"], 0.497, delta=1e-4)
        self.assertAlmostEqual(found["coefficient2"], 0.503, delta=1e-4)

    def test_coefficient_error_from_state_noise(self):
        # 1 mV on each state puts sqrt(2) mV on each change; 255 changes with 85 % of one decision and a drive
        # step of 0.8 V give a slope error of 0.31e-3
        found = self.measure(loop(0.497, 0.503, noise_v=1e-3))
        self.assertAlmostEqual(found["coefficient1_error"], 0.31e-3, delta=0.06e-3)
        self.assertAlmostEqual(found["coefficient1"], 0.497, delta=4 * found["coefficient1_error"])
        self.assertAlmostEqual(found["coefficient2"], 0.503, delta=4 * found["coefficient2_error"])

    def test_stuck_decision_fails_the_fit(self):
        columns = loop(0.497, 0.503)
        columns["v(bs)"] = np.full(len(columns["time"]), 1.2)
        with self.assertRaisesRegex(MeasureError, "single value"):
            self.measure(columns)

    def test_missing_second_output_fails(self):
        columns = loop(0.497, 0.503)
        del columns["v(xdut.out2n)"]
        with self.assertRaisesRegex(MeasureError, "lacks"):
            self.measure(columns)

    def test_decisions_on_the_sign_of_v2_find_none(self):
        found = self.measure(loop(0.497, 0.503))
        self.assertEqual(found["decisions_against_v2"], 0)
        self.assertEqual(found["decision_against_v2_max_mv"], 0)

    def test_decisions_against_v2_counted_with_the_largest_in_either_order(self):
        second = np.abs(ideal_states(0.497, 0.503)[1])
        largest = 100 + int(np.argmax(second[100:250]))
        before = 60 + int(np.argmin(second[60:largest - 5]))
        after = largest + 5 + int(np.argmin(second[largest + 5:290]))
        self.assertGreater(second[largest], 2 * max(second[before], second[after]))
        for flipped in ((before, largest), (largest, after)):
            found = self.measure(loop(0.497, 0.503, flipped=flipped))
            self.assertEqual(found["decisions_against_v2"], 2)
            self.assertAlmostEqual(found["decision_against_v2_max_mv"], second[largest] * 1e3, places=5)

    def test_decisions_against_v2_before_judged_window_ignored(self):
        found = self.measure(loop(0.497, 0.503, flipped=(20,)))
        self.assertEqual(found["decisions_against_v2"], 0)

    def test_power_sums_every_supply_with_sign(self):
        found = self.measure(run(pattern(0.5), vin=0.0))
        expected = 1.2 * 100e-6 + 0.4 * 10e-6 + 0.8 * 2e-6 - 0.4 * 2e-6
        self.assertAlmostEqual(found["power_mw"], expected * 1e3, places=6)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            modulator.measure(Path(folder))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sdm.txt"
            synthetic.write(path, run(pattern(0.5), vin=0.0))
            lines = path.read_text().splitlines()
            lines[100] = lines[100][:30] + " x" + lines[100][32:]
            path.write_text("\n".join(lines))
            with self.assertRaises(MeasureError):
                modulator.measure(Path(folder))

    def test_missing_column_fails(self):
        columns = run(pattern(0.5), vin=0.0)
        del columns["i(vmeter_vcm)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_short_run_fails(self):
        columns = run(pattern(0.5), vin=0.0)
        keep = columns["time"] < 200 * PERIOD
        with self.assertRaises(MeasureError):
            self.measure({name: values[keep] for name, values in columns.items()})

    def test_undecided_bit_fails(self):
        columns = run(pattern(0.5), vin=0.0)
        columns["v(bs)"] = np.where(columns["time"] > 250 * PERIOD, 0.6, columns["v(bs)"])
        with self.assertRaises(MeasureError):
            self.measure(columns)


if __name__ == "__main__":
    unittest.main()
