import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import loop
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(1, 9, 161)
OUTPUT_OHM = 2e3
LOAD_F = 1.5e-12


def two_pole(dc, first_hz, second_hz):
    return lambda f: dc / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))


def expected_margin(dc, first_hz, second_hz):
    """Unity-gain frequency and margin of the two-pole loop, by bisection on a log scale."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_pole(dc, first_hz, second_hz)(10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    return unity, 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


def write_break(folder, name, gain, amplifier=None):
    """Injection data for a driver of OUTPUT_OHM into a capacitive network, whose true loop gain is gain(f)."""
    f = FREQUENCY
    target = gain(f)
    network = 1 / (2j * np.pi * f * LOAD_F)
    ratio = OUTPUT_OHM / network
    ideal = target * (network + OUTPUT_OHM) / network
    tv = ideal + ratio
    ti = (1 + ideal) / ratio
    vy = 1 / (1 + tv)
    vx = vy - 1
    iy = 1 / (1 + ti)
    ix = ti * iy
    voltage = {"frequency": f, "vx_re": vx.real, "vx_im": vx.imag, "vy_re": vy.real, "vy_im": vy.imag}
    if amplifier is not None:
        vin = vx / amplifier(f)
        voltage.update(vin_re=vin.real, vin_im=vin.imag)
    synthetic.write(folder / f"{name}_v.txt", voltage)
    synthetic.write(folder / f"{name}_i.txt",
                    {"frequency": f, "ix_re": ix.real, "ix_im": ix.imag, "iy_re": iy.real, "iy_im": iy.imag})


def write_op(folder, phase, offset=0.0015, stage1=0.40, current=130e-6, cycle="", chop=None):
    columns = {"vdd": np.array([1.2]), "outcm": np.array([0.6 + offset]), "vcmv": np.array([0.6]),
               "stage1": np.array([stage1]), "supply_current": np.array([current])}
    if chop is not None:
        columns.update(chpv=np.array([chop[0]]), chnv=np.array([chop[1]]), supplyv=np.array([1.2]))
    synthetic.write(folder / f"op_p{phase}{cycle}.txt", columns)


def flat(dc_db):
    return lambda f: 10 ** (dc_db / 20) / (1 + 1j * f / 3e3)


DM = two_pole(2500, 4e3, 25e6)
CM = two_pole(10, 200e3, 8e6)


def write_bench(folder, dm=(DM, DM), cm=(CM, CM), amplifier=(flat(72), flat(72)), offsets=(0.0015, -0.002)):
    for phase in loop.PHASES:
        write_op(folder, phase, offsets[phase - 1], stage1=0.40 + 0.01 * phase, current=(128e-6, 131e-6)[phase - 1])
        write_break(folder, f"dm_p{phase}", dm[phase - 1], amplifier[phase - 1])
        write_break(folder, f"cm_p{phase}", cm[phase - 1])


STRAIGHT, CROSSED = (1.2, 0.0), (0.0, 1.2)


def write_chopped(folder, margins, first=STRAIGHT, second=CROSSED):
    """Both phases held in two cycles, one in each chop state; margins maps (phase, cycle) to a second pole."""
    for phase in loop.PHASES:
        for cycle, chop in (("_c1", first), ("_c2", second)):
            write_op(folder, phase, cycle=cycle, chop=chop)
            write_break(folder, f"dm_p{phase}{cycle}", two_pole(2500, 4e3, margins[(phase, cycle)]), flat(72))
            write_break(folder, f"cm_p{phase}{cycle}", CM)


class ChopStates(unittest.TestCase):
    CYCLES = ("c1", "c2")

    def test_lowest_of_the_four_margins_in_either_order(self):
        poles = {(1, "_c1"): 40e6, (1, "_c2"): 30e6, (2, "_c1"): 25e6, (2, "_c2"): 12e6}
        _, low_margin = expected_margin(2500, 4e3, 12e6)
        for first, second, state in ((STRAIGHT, CROSSED, "b"), (CROSSED, STRAIGHT, "a")):
            with self.subTest(first=first), tempfile.TemporaryDirectory() as name:
                write_chopped(Path(name), poles, first, second)
                figures = loop.measure(Path(name), self.CYCLES)
                self.assertAlmostEqual(figures["pm_deg"], low_margin, delta=0.5)
                self.assertAlmostEqual(figures[f"pm_p2_{state}_deg"], low_margin, delta=0.5)
                self.assertEqual(len([name for name in figures if name.startswith("pm_p")]), 4)

    def test_one_state_twice_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_chopped(Path(name), dict.fromkeys([(1, "_c1"), (1, "_c2"), (2, "_c1"), (2, "_c2")], 25e6),
                          STRAIGHT, STRAIGHT)
            with self.assertRaisesRegex(MeasureError, "both"):
                loop.measure(Path(name), self.CYCLES)

    def test_chop_phases_midway_fail(self):
        with tempfile.TemporaryDirectory() as name:
            write_chopped(Path(name), dict.fromkeys([(1, "_c1"), (1, "_c2"), (2, "_c1"), (2, "_c2")], 25e6),
                          STRAIGHT, (0.6, 0.6))
            with self.assertRaisesRegex(MeasureError, "no chop state"):
                loop.measure(Path(name), self.CYCLES)


class LoopGain(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_double_injection_recovers_the_loop(self):
        write_break(self.folder, "dm_p1", DM, flat(72))
        frequency, gain, amplifier = loop.read_break(self.folder, "dm", 1)
        np.testing.assert_allclose(gain, DM(frequency), rtol=1e-6)
        self.assertAlmostEqual(20 * math.log10(abs(amplifier[0])), 72, delta=0.01)

    def test_two_pole_margin(self):
        write_bench(self.folder)
        figures = loop.measure(self.folder)
        unity, margin = expected_margin(2500, 4e3, 25e6)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)
        self.assertAlmostEqual(figures["unity_p1_mhz"], unity / 1e6, delta=0.01 * unity / 1e6)
        cm_unity, cm_margin = expected_margin(10, 200e3, 8e6)
        self.assertAlmostEqual(figures["cm_pm_deg"], cm_margin, delta=0.5)
        self.assertAlmostEqual(figures["cm_unity_p2_mhz"], cm_unity / 1e6, delta=0.01 * cm_unity / 1e6)
        self.assertAlmostEqual(figures["gain_db"], 72, delta=0.05)
        self.assertAlmostEqual(figures["cm_error_mv"], -2.0, delta=1e-6)
        self.assertAlmostEqual(figures["stage1_v"], 0.41, delta=1e-9)
        self.assertAlmostEqual(figures["current_ua"], 131, delta=1e-6)

    def test_doubled_gain_moves_the_margin(self):
        write_bench(self.folder, dm=(two_pole(5000, 4e3, 25e6),) * 2)
        unity, margin = expected_margin(2500, 4e3, 25e6)
        figures = loop.measure(self.folder)
        self.assertLess(figures["pm_deg"], margin - 8)
        self.assertGreater(figures["unity_p1_mhz"], 1.2 * unity / 1e6)

    def test_lower_phase_is_taken_in_either_order(self):
        fast, slow = two_pole(2500, 4e3, 12e6), two_pole(2500, 4e3, 40e6)
        weak, strong = two_pole(10, 200e3, 3e6), two_pole(10, 200e3, 20e6)
        _, low_margin = expected_margin(2500, 4e3, 12e6)
        _, low_cm_margin = expected_margin(10, 200e3, 3e6)
        for order in (0, 1):
            with self.subTest(order=order), tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                pair = (fast, slow) if order == 0 else (slow, fast)
                cm_pair = (weak, strong) if order == 0 else (strong, weak)
                gains = (flat(64), flat(71)) if order == 0 else (flat(71), flat(64))
                write_bench(folder, dm=pair, cm=cm_pair, amplifier=gains)
                figures = loop.measure(folder)
                self.assertAlmostEqual(figures["pm_deg"], low_margin, delta=0.5)
                self.assertAlmostEqual(figures["cm_pm_deg"], low_cm_margin, delta=0.5)
                self.assertAlmostEqual(figures["gain_db"], 64, delta=0.05)

    def test_leakage_at_low_frequency_is_not_a_crossing(self):
        leaky = lambda f: CM(f) * (1j * f / 40) / (1 + 1j * f / 40)
        write_bench(self.folder, cm=(leaky, leaky))
        _, margin = expected_margin(10, 200e3, 8e6)
        self.assertAlmostEqual(loop.measure(self.folder)["cm_pm_deg"], margin, delta=0.5)

    def test_swapped_sign_fails(self):
        write_bench(self.folder, dm=(DM, lambda f: -DM(f)))
        with self.assertRaisesRegex(MeasureError, "not negative"):
            loop.measure(self.folder)

    def test_no_crossing_fails(self):
        for gain in (two_pole(0.5, 4e3, 25e6), two_pole(1e6, 1e9, 1e10)):
            with self.subTest(), tempfile.TemporaryDirectory() as name:
                write_bench(Path(name), cm=(gain, CM))
                with self.assertRaises(MeasureError):
                    loop.measure(Path(name))

    def test_second_crossing_above_the_peak_fails(self):
        def resonant(f):
            s = 1j * f / 60e6
            return DM(f) * (1 + 3 * s) / (1 + 0.02 * s + s * s)
        frequency = FREQUENCY
        above = np.abs(resonant(frequency)) > 1
        self.assertGreater(np.count_nonzero(above[:-1] != above[1:]), 1)
        write_bench(self.folder, dm=(resonant, DM))
        with self.assertRaisesRegex(MeasureError, "times"):
            loop.measure(self.folder)

    def test_output_common_mode_off_vcm_fails(self):
        for offset in (0.012, -0.012):
            with self.subTest(offset=offset), tempfile.TemporaryDirectory() as name:
                write_bench(Path(name), offsets=(0.001, offset))
                with self.assertRaisesRegex(MeasureError, "common mode"):
                    loop.measure(Path(name))
        write_bench(self.folder, offsets=(0.008, 0.001))
        self.assertAlmostEqual(loop.measure(self.folder)["cm_error_mv"], 8.0, delta=1e-6)

    def test_missing_file_fails(self):
        write_bench(self.folder)
        (self.folder / "cm_p1_i.txt").unlink()
        with self.assertRaisesRegex(MeasureError, "missing"):
            loop.measure(self.folder)

    def test_garbled_file_fails(self):
        write_bench(self.folder)
        path = self.folder / "dm_p2_v.txt"
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(MeasureError):
            loop.measure(self.folder)

    def test_missing_column_fails(self):
        write_bench(self.folder)
        write_break(self.folder, "dm_p1", DM)
        with self.assertRaisesRegex(MeasureError, "lacks"):
            loop.measure(self.folder)

    def test_other_frequency_grid_fails(self):
        write_bench(self.folder)
        path = self.folder / "cm_p2_i.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1]) + "\n")
        with self.assertRaisesRegex(MeasureError, "grid"):
            loop.measure(self.folder)

    def test_post_script_exits_non_zero_and_prints_nothing(self):
        write_bench(self.folder)
        (self.folder / "op_p2.txt").unlink()
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main()
