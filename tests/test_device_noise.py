import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import device_noise
from measure.loopbreak import Device
from measure.waveform import MeasureError
from model.modulator import BOLTZMANN, SAMPLE_RATE, Spectrum

# a VCCS amplifier in a capacitive loop with a resistor as the white noise at its input
LOOP = """single-pole loop
.subckt loop vg out
ramplifier a 0 {resistance}
gamplifier out 0 vg a {gm}
cload out 0 1p
rswitch out m 1k
cfeedback m vg {feedback}
cground vg 0 {ground}
.ends loop
xloop vg out loop
vsource s 0 dc 0 ac 1
rsource s 0 1
.control
{commands}
.endc
.end
"""
RESISTANCE = 10e3
GM = 0.2e-3
KELVIN = 300.15


def closed_loop_hz(feedback, ground):
    beta = feedback / (feedback + ground)
    load = 1e-12 + feedback * ground / (feedback + ground)
    return beta * GM / (2 * np.pi * load)


def loop_spectrum(folder, feedback=1e-12, ground=1e-12):
    """The amplifier resistor's share of the noise at the virtual ground of the loop, as the model takes it."""
    commands = device_noise.COMMANDS.format(output="v(vg)", source="vsource", start=100, stop=1e9, raw="noise.raw")
    deck = LOOP.format(resistance=RESISTANCE, gm=GM, feedback=feedback, ground=ground, commands=commands)
    (folder / "loop.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, check=True, capture_output=True)
    frequency, powers = device_noise.device_powers(folder / "noise.raw", {"ramplifier"}, "xloop")
    return Spectrum(frequency, powers["ramplifier"])


class SinglePoleLoop(unittest.TestCase):
    """The sampled noise of a single-pole loop is S (pi/2) f_cl, with S the white density at its input."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.expected = 4 * BOLTZMANN * KELVIN * RESISTANCE * np.pi / 2 * closed_loop_hz(1e-12, 1e-12)

    def tearDown(self):
        self.folder.cleanup()

    def sampled(self, spectrum):
        generator = np.random.default_rng(11)
        return spectrum.sequence(4, 2**16, SAMPLE_RATE, generator).var()

    def test_known_loop(self):
        spectrum = loop_spectrum(self.path)
        self.assertAlmostEqual(spectrum.power(1.0, np.inf) / self.expected, 1.0, delta=0.05)
        self.assertAlmostEqual(self.sampled(spectrum) / self.expected, 1.0, delta=0.05)

    def test_feedback_factor_wrong_by_two_fails(self):
        # beta 0.25 in place of 0.5, with the same capacitance at the output
        spectrum = loop_spectrum(self.path, feedback=2 / 3 * 1e-12, ground=2e-12)
        self.assertAlmostEqual(closed_loop_hz(2 / 3 * 1e-12, 2e-12) / closed_loop_hz(1e-12, 1e-12), 0.5)
        self.assertGreater(abs(self.sampled(spectrum) / self.expected - 1), 0.05)


def raw_plot(frequency, shares):
    """Names and table of a noise plot with a summary: each instance (name: V^2/Hz per generator) writes its
    density and those of its generators."""
    names, columns = ["frequency", "inoise_spectrum"], [frequency, np.ones_like(frequency)]
    total = np.zeros_like(frequency)
    for instance, generators in shares.items():
        generators = {suffix: share + 0 * frequency for suffix, share in generators.items()}
        power = sum(generators.values())
        names.append(f"onoise_{instance}")
        columns.append(np.sqrt(power))
        for suffix, share in generators.items():
            names.append(f"onoise_{instance}_{suffix}")
            columns.append(np.sqrt(share))
        total += power
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    return names, np.column_stack(columns)


FREQUENCY = np.logspace(2, 9, 141)
SHARES = {
    "n.xint1.x1.nsg13_lv_pmos": {"flicker": 4e-14 / FREQUENCY, "flicker_2": 1e-14 / FREQUENCY, "idid": 1e-17},
    "n.xint1.x2.nsg13_lv_nmos": {"idid": 2e-17},
    "n.xint1.x3.nr1": {"body thermal noise": 3e-17},
    "n.xint1.x4.nsg13_lv_nmos": {"idid": 4e-17},
    "n.xint1.x10.nsg13_lv_nmos": {"idid": 5e-17},
    "n.xbias.x1.nsg13_lv_nmos": {"idid": 6e-17},
    "rsource": {"thermal": 7e-17},
}
DEVICES = [
    Device("x1", ["d1", "gp", "tail", "tail"], "sg13_lv_pmos"),
    Device("x2", ["top", "phi2e", "vgp", "vss"], "sg13_lv_nmos"),
    Device("x3", ["d1", "cms", "vss"], "rppd"),
    Device("x4", ["vgn", "chp", "gp", "vss"], "sg13_lv_nmos"),
    Device("x10", ["inp", "rnp", "bottom", "vss"], "sg13_lv_nmos"),
    Device("c5", ["vgp", "outp"], "", ["1f"]),
    Device("x6", ["vgp", "outp"], "cap_cmim"),
]


class RawFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise.raw"

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        names, table = raw_plot(FREQUENCY, SHARES)
        synthetic.write_raw(self.path, names, table)
        read_names, read_table = device_noise.read_raw(self.path)
        self.assertEqual(read_names, names)
        np.testing.assert_allclose(read_table, table, rtol=1e-12)

    def test_ota1_devices_by_connectivity(self):
        self.assertEqual(device_noise.ota1_devices(DEVICES), {"x1", "x3", "x4"})

    def test_shares_of_the_wanted_devices(self):
        synthetic.write_raw(self.path, *raw_plot(FREQUENCY, SHARES))
        frequency, powers = device_noise.device_powers(self.path, device_noise.ota1_devices(DEVICES), "xint1")
        np.testing.assert_allclose(frequency, FREQUENCY)
        np.testing.assert_allclose(powers["x1"], 5e-14 / FREQUENCY + 1e-17, rtol=1e-9)
        np.testing.assert_allclose(powers["x3"], 3e-17, rtol=1e-9)
        np.testing.assert_allclose(powers["x4"], 4e-17, rtol=1e-9)
        self.assertEqual(set(powers), {"x1", "x3", "x4"})

    def test_instance_names(self):
        self.assertEqual(device_noise.cell_device("n.xint1.x12.nsg13_lv_nmos", "xint1"), "x12")
        self.assertEqual(device_noise.cell_device("r.xloop.rswitch", "xloop"), "rswitch")
        self.assertIsNone(device_noise.cell_device("n.xbias.x1.nsg13_lv_nmos", "xint1"))
        self.assertIsNone(device_noise.cell_device("rsource", "xint1"))

    def test_missing_device_fails(self):
        shares = {name: share for name, share in SHARES.items() if ".x4." not in name}
        synthetic.write_raw(self.path, *raw_plot(FREQUENCY, shares))
        with self.assertRaises(MeasureError):
            device_noise.device_powers(self.path, {"x1", "x3", "x4"}, "xint1")

    def test_shares_that_miss_the_total_fail(self):
        names, table = raw_plot(FREQUENCY, SHARES)
        table[:, names.index("onoise_spectrum")] *= 1.01
        synthetic.write_raw(self.path, names, table)
        with self.assertRaises(MeasureError):
            device_noise.device_powers(self.path, {"x1"}, "xint1")

    def test_plot_without_summary_fails(self):
        synthetic.write_raw(self.path, ["frequency", "onoise_spectrum"], np.column_stack([FREQUENCY, FREQUENCY]))
        with self.assertRaises(MeasureError):
            device_noise.device_powers(self.path, {"x1"}, "xint1")

    def test_garbled_file_fails(self):
        names, table = raw_plot(FREQUENCY, SHARES)
        synthetic.write_raw(self.path, names, table)
        text = self.path.read_text()
        for garbled in [text.replace("No. Points: 141", "No. Points: 142"),
                        text.replace("\t2.", "\ttwo", 1),
                        text.replace("Flags: real", "Flags: complex"),
                        text.replace("\t3\t", "\t4\t", 1),
                        text[: len(text) // 2],
                        ""]:
            self.path.write_text(garbled)
            with self.assertRaises(MeasureError):
                device_noise.device_powers(self.path, {"x1"}, "xint1")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            device_noise.read_raw(self.path)


if __name__ == "__main__":
    unittest.main()
