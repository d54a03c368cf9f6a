import unittest

import numpy as np

from model.modulator import BOLTZMANN, FULL_SCALE, TRANSFER_S, Comparator, Integrator, Noise, ideal, simulate

OUTPUTS = np.linspace(-0.8, 0.8, 161)


def linear(gain, tau=0.0, slew=np.inf):
    return Integrator(0.5, OUTPUTS, OUTPUTS / gain, 1.5e-12, tau, slew)


class IntegratorTest(unittest.TestCase):
    def test_high_gain_is_ideal(self):
        inputs = np.full((1, 300), 0.28)
        self.assertTrue(np.array_equal(simulate(inputs, linear(1e9), linear(1e9), Comparator()), ideal(inputs)))

    def test_finite_gain_leak(self):
        # V[n+1] (1 + 1.5/A) = V[n] (1 + 1/A) + 0.5 u
        stage = linear(100.0)
        self.assertAlmostEqual(float(stage.update(np.array([0.3]), np.array([0.0]))[0]), 0.3 * 1.01 / 1.015, places=9)
        self.assertAlmostEqual(float(stage.update(np.array([0.0]), np.array([0.2]))[0]), 0.1 / 1.015, places=9)

    def test_gain_falls_with_swing(self):
        error = OUTPUTS / 1000 + OUTPUTS**3 / 100
        stage = Integrator(0.5, OUTPUTS, error, 1.5e-12)
        gain = stage.gain()
        self.assertAlmostEqual(float(np.interp(0.0, OUTPUTS, gain)), 1000, delta=5)
        self.assertLess(float(np.interp(0.6, OUTPUTS, gain)), 200)
        self.assertGreater(float(stage.update(np.array([0.0]), np.array([0.2]))[0]), 0)

    def test_clips_at_the_end_of_the_curve(self):
        stage = linear(1e6)
        self.assertAlmostEqual(float(stage.update(np.array([0.7]), np.array([0.4]))[0]), 0.8, places=6)
        self.assertAlmostEqual(float(stage.update(np.array([-0.7]), np.array([-0.4]))[0]), -0.8, places=6)
        self.assertAlmostEqual(stage.clip, 0.8)

    def test_linear_settling(self):
        stage = linear(1e9, tau=20e-9, slew=1e12)
        error = float(stage.settling_error(np.array([0.1]))[0])
        self.assertAlmostEqual(error, 0.1 * np.exp(-TRANSFER_S / 20e-9), delta=1e-12)
        self.assertLess(float(stage.settling_error(np.array([-0.1]))[0]), 0)

    def test_slewing(self):
        # 0.4 V at 4 V/us with tau 10 ns: slews for 90 ns, then settles for 100 ns from 40 mV
        stage = linear(1e9, tau=10e-9, slew=4e6)
        error = float(stage.settling_error(np.array([0.4]))[0])
        self.assertAlmostEqual(error, 0.04 * np.exp(-(TRANSFER_S - 90e-9) / 10e-9), delta=1e-12)
        # too slow to finish slewing
        stage = linear(1e9, tau=10e-9, slew=1e6)
        self.assertAlmostEqual(float(stage.settling_error(np.array([0.4]))[0]), 0.4 - 0.19, places=9)

    def test_rejects_a_garbled_curve(self):
        with self.assertRaises(ValueError):
            Integrator(0.5, OUTPUTS[::-1], OUTPUTS / 100, 1e-12)
        with self.assertRaises(ValueError):
            Integrator(0.5, OUTPUTS, -OUTPUTS, 1e-12)
        with self.assertRaises(ValueError):
            Integrator(0.5, OUTPUTS, OUTPUTS[:-1] / 100, 1e-12)


class ComparatorTest(unittest.TestCase):
    def test_offset(self):
        quantizer = Comparator(offset=0.01)
        self.assertEqual(list(quantizer.decide(np.array([0.005, 0.015]), np.array([1.0, 1.0]))), [-1.0, 1.0])

    def test_hysteresis_in_both_directions(self):
        # trip rising at +1 mV, falling at -1 mV
        quantizer = Comparator(hysteresis=0.002)
        values = np.array([0.0005, 0.0005, -0.0005, -0.0005, 0.0015, -0.0015])
        previous = np.array([-1.0, 1.0, -1.0, 1.0, -1.0, 1.0])
        self.assertEqual(list(quantizer.decide(values, previous)), [-1.0, 1.0, -1.0, 1.0, 1.0, -1.0])


class NoiseTest(unittest.TestCase):
    def test_switched_capacitor(self):
        self.assertAlmostEqual(Noise.switched(1.5e-12, 300.0) / (4 * BOLTZMANN * 300 / 1.5e-12), 1.0)
        self.assertAlmostEqual(Noise.switched(1.5e-12, 300.0) * 128, 4 * BOLTZMANN * 300 / 1.5e-12 * 128)

    def test_noise_reaches_the_band(self):
        length = 2**14
        time = np.arange(length) / 2.56e6
        inputs = 0.1 * np.sin(2 * np.pi * 1e3 * time)[None, :]
        quiet = simulate(inputs, linear(1e6), linear(1e6), Comparator())
        loud = simulate(inputs, linear(1e6), linear(1e6), Comparator(), Noise(1e-4, 0.0), seed=3)
        again = simulate(inputs, linear(1e6), linear(1e6), Comparator(), Noise(1e-4, 0.0), seed=3)
        self.assertFalse(np.array_equal(quiet, loud))
        self.assertTrue(np.array_equal(loud, again))

    def test_density_follows_the_input(self):
        for vin in (0.28, -0.28, 0.0):
            bits = simulate(np.full((1, 2048), vin), linear(3000), linear(1000), Comparator())
            self.assertAlmostEqual(float(bits[0, 256:].mean()), (1 + vin / FULL_SCALE) / 2, delta=0.005)


if __name__ == "__main__":
    unittest.main()
