import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure.loopbreak import Device
import measure.model_blocks as model_blocks
from measure.model_blocks import (KIT, circuit_key, deck, expand, ota1_spectrum, record_stores, run_block, shared_blocks,
                                  static_curve, step_response, trip)
from measure.waveform import MeasureError

DEVICES = [
    Device("x1", ["d1", "gp", "tail", "tail"], "sg13_lv_pmos"),
    Device("x2", ["a3", "cms", "vss", "vss"], "sg13_lv_nmos"),
    Device("x3", ["top", "phi2e", "vgp", "vss"], "sg13_lv_nmos"),
]


def sweep(gain, offset=1e-3, rail=1.1, swap=False, centre=None):
    vin = np.linspace(-6e-3, 6e-3, 601) + (offset if centre is None else centre)
    vout = rail * np.tanh(gain * (vin - offset) / rail)
    plus, minus = 0.3 - vin / 2, 0.3 + vin / 2
    if swap:
        plus, minus = minus, plus
    return {"v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2, "v(vgp)": plus, "v(vgn)": minus}


class StaticCurveTest(unittest.TestCase):
    def test_gain_and_offset(self):
        output, error = static_curve(sweep(4000.0), ("outp", "outn"), ("vgp", "vgn"))
        self.assertAlmostEqual(float(np.interp(0.0, output, error)), 0.0, delta=1e-9)
        gain = np.gradient(output, error)
        self.assertAlmostEqual(float(np.interp(0.0, output, gain)) / 4000, 1.0, delta=0.01)
        # tanh: the slope at 0.55 V of a 1.1 V rail is 0.75 of its peak
        self.assertAlmostEqual(float(np.interp(0.55, output, gain)) / 4000, 0.75, delta=0.02)
        self.assertTrue(np.all(np.diff(output) > 0))

    def test_half_the_gain_is_seen(self):
        output, error = static_curve(sweep(2000.0), ("outp", "outn"), ("vgp", "vgn"))
        self.assertAlmostEqual(float(np.interp(0.0, output, np.gradient(output, error))) / 2000, 1.0, delta=0.01)

    def test_inputs_swapped_fail(self):
        with self.assertRaises(MeasureError):
            static_curve(sweep(4000.0, swap=True), ("outp", "outn"), ("vgp", "vgn"))

    def test_sweep_that_misses_zero_fails(self):
        with self.assertRaises(MeasureError):
            static_curve(sweep(4000.0, offset=20e-3, centre=0.0), ("outp", "outn"), ("vgp", "vgn"))


class NoiseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise.raw"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, frequency):
        # the pair's flicker and a load's white noise count; the phase 2 switch and the bias do not
        shares = {"n.xint1.x1.nsg13_lv_pmos": 1e-10 / frequency, "n.xint1.x2.nsg13_lv_nmos": np.full(len(frequency), 1e-16),
                  "n.xint1.x3.nsg13_lv_nmos": np.full(len(frequency), 1e-15),
                  "n.xbias.x1.nsg13_lv_nmos": np.full(len(frequency), 1e-15)}
        names = ["frequency", *[f"onoise_{name}" for name in shares], "onoise_spectrum"]
        columns = [frequency, *[np.sqrt(power) for power in shares.values()], np.sqrt(sum(shares.values()))]
        synthetic.write_raw(self.path, names, np.column_stack(columns))

    def test_ota1_devices_only(self):
        self.write(np.logspace(2, 9, 141))
        spectrum = ota1_spectrum(self.path, DEVICES)
        self.assertAlmostEqual(spectrum.flicker / 1e-10, 1.0, delta=1e-3)
        self.assertAlmostEqual(spectrum.power(1e3, 1e4) / (1e-10 * np.log(10) + 1e-16 * 9e3), 1.0, delta=1e-3)
        self.assertAlmostEqual(spectrum.power(1e8, 1e9) / (1e-10 * np.log(10) + 1e-16 * 9e8), 1.0, delta=1e-3)

    def test_short_sweep_fails(self):
        self.write(np.logspace(2, 6, 81))
        with self.assertRaises(MeasureError):
            ota1_spectrum(self.path, DEVICES)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            ota1_spectrum(self.path, DEVICES)


def step_record(tau, initial=-0.2, final=0.2):
    time = np.arange(0, 3e-6, 0.2e-9)
    clock = np.where(((time > 200e-9) & (time < 400e-9)) | ((time > 600e-9) & (time < 2800e-9)), 0.0, 1.2)
    output = np.where(time < 600e-9, initial, final - (final - initial) * np.exp(-(time - 600e-9) / tau))
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}


class StepTest(unittest.TestCase):
    def test_time_constant_and_slew(self):
        for tau in (5e-9, 10e-9):
            found = step_response(step_record(tau))
            self.assertAlmostEqual(found["tau_ns"] / (tau * 1e9), 1.0, delta=0.03)
            self.assertAlmostEqual(found["slew_v_per_us"] / (0.4 / tau * 1e-6), 1.0, delta=0.08)

    def test_wrong_step_fails(self):
        with self.assertRaises(MeasureError):
            step_response(step_record(10e-9, initial=0.2, final=-0.2))


class TripTest(unittest.TestCase):
    def test_both_directions(self):
        rising = np.arange(-0.02, 0.0201, 0.005)
        self.assertAlmostEqual(trip(rising, (rising > 0.012).astype(int), 0), 0.0125, places=9)
        falling = rising[::-1]
        self.assertAlmostEqual(trip(falling, (falling > -0.012).astype(int), 1), -0.0125, places=9)

    def test_no_single_trip_fails(self):
        rising = np.arange(-0.02, 0.0201, 0.005)
        with self.assertRaises(MeasureError):
            trip(rising, np.zeros(len(rising), dtype=int), 0)
        with self.assertRaises(MeasureError):
            trip(rising, np.array([0, 0, 1, 0, 1, 1, 1, 1, 1]), 0)
        with self.assertRaises(MeasureError):
            trip(rising, (rising > 0).astype(int), 1)


class DeckTest(unittest.TestCase):
    def test_includes_and_the_drawn_cell(self):
        with tempfile.TemporaryDirectory(dir=Path.cwd()) as folder:
            folder = Path(folder)
            (folder / "int1.spice").write_text(".subckt int1 a\n.ends\n")
            (folder / "parent.spice").write_text(".include int1.spice\n.include leaf.spice\n")
            (folder / "leaf.spice").write_text("* leaf\n")
            (folder / "run.sp").write_text("title\n.include parent.spice\n.include leaf.spice\n.param vin=0.28\n")
            lines = expand(folder / "run.sp", "/drawn/int1.spice", set())
            self.assertEqual(lines, ["title", ".include /drawn/int1.spice", "* leaf", ".param vin=0.28"])
            text = deck(folder / "run.sp", "/corner.spice", "/drawn/int1.spice", [(r"^\.param vin=\S+$", ".param vin=-0.28")])
            self.assertTrue(text.startswith("title\n.include /corner.spice\n"))
            self.assertIn(".param vin=-0.28", text)
            with self.assertRaises(MeasureError):
                deck(folder / "run.sp", "/corner.spice", "/drawn/int1.spice", [(r"^\.param vout=\S+$", "")])
            with self.assertRaises(MeasureError):
                deck(folder / "missing.sp", "/corner.spice", "/drawn/int1.spice")



class SharedBlocksTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = Path(self.folder.name) / "spec"
        self.made = []

    def tearDown(self):
        self.folder.cleanup()

    def where(self, bench, point, header="* tt\n.temp 27\n", netlist="* cells\nr1 a b 1k\n", kelvin=300.15):
        folder = self.spec / bench / point
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(netlist)
        return {"folder": folder, "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
                "kelvin": kelvin}

    def make(self, root, folder, header, netlist, kelvin):
        self.made.append(Path(folder).name)
        return (len(self.made), Path(netlist).read_text()), {"kelvin": kelvin}

    def test_made_once_for_both_inputs_and_the_sndr_bench(self):
        first = shared_blocks(None, self.where("model_match", "tt_vin_0.28", header="* tt vin=0.28\n.param vin=0.28\n"), self.make)
        second = shared_blocks(None, self.where("model_match", "tt_vin_-0.28", header="* tt vin=-0.28\n.param vin=-0.28\n"), self.make)
        third = shared_blocks(None, self.where("model_sndr", "tt", header="* tt\n", netlist="* sndr\nr1 a b 1k\n"), self.make)
        self.assertEqual(self.made, ["tt_vin_0.28"])
        self.assertEqual(first, second)
        self.assertEqual(first, third)
        told = (self.spec / "model_sndr/tt/blocks_from.txt").read_text()
        self.assertIn("tt_vin_0.28", told)

    def test_other_corner_netlist_or_temperature_makes_its_own(self):
        shared_blocks(None, self.where("model_sndr", "tt"), self.make)
        shared_blocks(None, self.where("model_sndr", "ss_cold", header="* ss_cold\n.temp -20\n"), self.make)
        shared_blocks(None, self.where("model_match", "tt_fault", netlist="* cells\nr1 a b 2k\n"), self.make)
        shared_blocks(None, self.where("model_match", "tt_hot", kelvin=358.15), self.make)
        self.assertEqual(self.made, ["tt", "ss_cold", "tt_fault", "tt_hot"])

    def test_failed_make_leaves_no_record(self):
        def failing(*arguments):
            raise MeasureError("the step gives no time constant or slew rate")
        with self.assertRaises(MeasureError):
            shared_blocks(None, self.where("model_sndr", "tt"), failing)
        shared_blocks(None, self.where("model_match", "tt_vin_0.28"), self.make)
        self.assertEqual(self.made, ["tt_vin_0.28"])

    def test_garbled_record_fails(self):
        where = self.where("model_sndr", "tt")
        shared_blocks(None, where, self.make)
        record, = (self.spec / "blocks").glob("*.pickle")
        record.write_bytes(b"not a record")
        with self.assertRaises(MeasureError):
            shared_blocks(None, self.where("model_match", "tt_vin_0.28"), self.make)

    def test_missing_header_fails(self):
        where = self.where("model_sndr", "tt")
        Path(where["header"]).unlink()
        with self.assertRaises(MeasureError):
            shared_blocks(None, where, self.make)


BLOCK = """comp: staircase
.include {header}
.include {kit}
.param span=410m
Xdut a b q comparator
.subckt comparator inp inn q
r1 inp q 1k $ input
.ends comparator
.subckt ota2 a b
r2 a b {r2}
.ends ota2
.tran 1n 1u
.control
run
wrdata comp.txt v(q) $ decisions
.endc
.end
"""


class BlockRecordTest(unittest.TestCase):
    """One block run of a sign-off run, taken again only where its circuit is the same."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name) / "raksigmadelta"
        self.simulated = []
        self.saved = model_blocks.simulate
        model_blocks.simulate = self.fake

    def tearDown(self):
        model_blocks.simulate = self.saved
        self.folder.cleanup()

    def fake(self, folder, name, text):
        self.simulated.append(str(folder))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.txt").write_text(f"made in {folder.parent.name}\n")

    def run_folder(self, under, header=".lib /kit/models.lib mos_tt\n.temp 27\n"):
        folder = under / "spec/model_sndr/tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("* tt\n" + header)
        return folder

    def text(self, folder, r2="5k", kit=None, control="wrdata comp.txt v(q) $ decisions"):
        text = BLOCK.format(header=folder / "header.spice", kit=kit or KIT / "stdcells.spice", r2=r2)
        return text.replace("wrdata comp.txt v(q) $ decisions", control)

    def key(self, folder, kelvin=300.15, **change):
        return circuit_key(self.text(folder, **change), folder, kelvin)

    def test_key_ignores_comments_paths_unused_cells_and_parameters(self):
        main = self.run_folder(self.out)
        fault = self.run_folder(self.out / "faults/cmfb2/run", header="* another\n.lib /kit/models.lib mos_tt\n.temp 27\n.param vin=0.28\n")
        self.assertEqual(self.key(main), self.key(fault))
        self.assertEqual(self.key(main), self.key(main, r2="9k"))

    def test_key_follows_the_circuit_control_kit_and_temperature(self):
        main = self.run_folder(self.out)
        first = self.key(main)
        self.assertNotEqual(first, circuit_key(self.text(main).replace("r1 inp q 1k", "r1 inp q 2k"), main, 300.15))
        self.assertNotEqual(first, self.key(main, control="wrdata comp.txt v(q) $ other"))
        self.assertNotEqual(first, self.key(main, kit=KIT / "othercells.spice"))
        self.assertNotEqual(first, self.key(main, kelvin=358.15))
        (main / "header.spice").write_text(".lib /kit/models.lib mos_ss\n.temp 27\n")
        self.assertNotEqual(first, self.key(main))

    def test_missing_include_fails(self):
        main = self.run_folder(self.out)
        (main / "header.spice").unlink()
        with self.assertRaises(MeasureError):
            self.key(main)

    def test_stores_own_first_then_the_run_that_holds_it(self):
        main = self.run_folder(self.out)
        fault = self.run_folder(self.out / "faults/cmfb2/run")
        (self.out / "spec/blocks").mkdir()
        self.assertEqual(record_stores(main), [self.out / "spec/blocks"])
        self.assertEqual(record_stores(fault), [self.out / "faults/cmfb2/run/spec/blocks", self.out / "spec/blocks"])

    def test_fault_run_takes_the_unchanged_block_and_makes_the_changed_one(self):
        main = self.run_folder(self.out)
        run_block(main, "comp", self.text(main), 300.15)
        fault = self.run_folder(self.out / "faults/cmfb2/run")
        run_block(fault, "comp", self.text(fault, r2="9k"), 300.15)
        self.assertEqual(self.simulated, [str(main / "comp")])
        self.assertEqual((fault / "comp/comp.txt").read_text(), "made in tt\n")
        self.assertIn(str(main / "comp"), (fault / "comp/made_in.txt").read_text())
        other = self.run_folder(self.out / "faults/comparator/run")
        run_block(other, "comp", self.text(other).replace("r1 inp q 1k", "r1 inp q 2k"), 300.15)
        self.assertEqual(self.simulated, [str(main / "comp"), str(other / "comp")])
        self.assertFalse((other / "comp/made_in.txt").exists())

    def test_failed_run_leaves_no_record(self):
        main = self.run_folder(self.out)
        def failing(folder, name, text):
            raise MeasureError("ngspice exited with 1")
        model_blocks.simulate = failing
        with self.assertRaises(MeasureError):
            run_block(main, "comp", self.text(main), 300.15)
        model_blocks.simulate = self.fake
        fault = self.run_folder(self.out / "faults/cmfb2/run")
        run_block(fault, "comp", self.text(fault), 300.15)
        self.assertEqual(self.simulated, [str(fault / "comp")])


if __name__ == "__main__":
    unittest.main()
