import unittest

import numpy as np

from model import sinefit
from model.modulator import (BOLTZMANN, FULL_SCALE, SAMPLE_RATE, TRANSFER_S, Chopper, Comparator, Integrator, Noise,
                             Spectrum, ideal, simulate)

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


FREQUENCY = np.logspace(2, 9, 141)
WHITE = 1e-16
FLICKER = 1e-10


def white(density=WHITE, frequency=FREQUENCY):
    return Spectrum(frequency, np.full(len(frequency), density))


class SpectrumTest(unittest.TestCase):
    def test_white_integral(self):
        spectrum = white()
        self.assertAlmostEqual(spectrum.power(100.0, 1e9) / (WHITE * (1e9 - 100)), 1.0, places=9)
        self.assertAlmostEqual(spectrum.power(3e3, 7e5) / (WHITE * (7e5 - 3e3)), 1.0, places=9)
        self.assertEqual(spectrum.power(2e9, 5e9), 0.0)

    def test_flicker_integral_and_extension(self):
        spectrum = Spectrum(FREQUENCY, FLICKER / FREQUENCY)
        self.assertAlmostEqual(spectrum.flicker / FLICKER, 1.0, places=9)
        self.assertAlmostEqual(spectrum.power(300.0, 3e4) / (FLICKER * np.log(100)), 1.0, places=9)
        self.assertAlmostEqual(spectrum.power(20.0, 500.0) / (FLICKER * np.log(25)), 1.0, places=9)

    def test_extension_fits_the_lowest_decade_only(self):
        density = np.where(FREQUENCY <= 1e3, FLICKER / FREQUENCY, 4 * FLICKER / FREQUENCY)
        self.assertAlmostEqual(Spectrum(FREQUENCY, density).flicker / FLICKER, 1.0, places=9)

    def test_sampled_band(self):
        # white to 1 GHz sampled at fs: S + S (1e9 - fs/2) / (fs/2) in any band below fs/2, chopped or not
        spectrum = white(frequency=np.logspace(1, 9, 161))
        density = WHITE * 1e9 / (SAMPLE_RATE / 2)
        for chopped in (False, True):
            self.assertAlmostEqual(spectrum.band(20.0, 500.0, SAMPLE_RATE, chopped) / (density * 480), 1.0, places=6)

    def test_chopping_moves_flicker_out_of_the_band(self):
        spectrum = Spectrum(FREQUENCY, FLICKER / FREQUENCY + WHITE)
        folded = WHITE * (1e9 - SAMPLE_RATE / 2) / (SAMPLE_RATE / 2)
        unchopped = FLICKER * np.log(500 / 20) + (WHITE + folded) * 480
        half = SAMPLE_RATE / 2
        chopped = FLICKER * np.log((half - 20) / (half - 500)) + (WHITE + folded) * 480
        self.assertAlmostEqual(spectrum.band(20.0, 500.0, SAMPLE_RATE) / unchopped, 1.0, delta=1e-3)
        self.assertAlmostEqual(spectrum.band(20.0, 500.0, SAMPLE_RATE, chopped=True) / chopped, 1.0, delta=0.01)

    def test_sequence_variance_and_shape(self):
        length = 2**16
        spectrum = Spectrum(FREQUENCY, FLICKER / FREQUENCY + WHITE)
        samples = spectrum.sequence(8, length, SAMPLE_RATE, np.random.default_rng(4))
        step = SAMPLE_RATE / length
        self.assertAlmostEqual(samples.var() / spectrum.power(step / 2, np.inf), 1.0, delta=0.02)

        # bins 2 to 50 keep the K/f, bins from 20 kHz up are white with the folded power
        power = np.abs(np.fft.rfft(samples, axis=1)) ** 2 * 2 / (length * SAMPLE_RATE)
        low = power[:, 2:51].sum(axis=1).mean() * step
        self.assertAlmostEqual(low / spectrum.band(1.5 * step, 50.5 * step, SAMPLE_RATE), 1.0, delta=0.1)
        high = power[:, 512:].mean()
        self.assertAlmostEqual(high / (WHITE + spectrum.folded(SAMPLE_RATE)), 1.0, delta=0.02)

    def test_sequence_is_seeded(self):
        first = white().sequence(2, 1024, SAMPLE_RATE, np.random.default_rng(3))
        again = white().sequence(2, 1024, SAMPLE_RATE, np.random.default_rng(3))
        self.assertTrue(np.array_equal(first, again))
        with self.assertRaises(ValueError):
            white().sequence(2, 1023, SAMPLE_RATE, np.random.default_rng(3))

    def test_garbled_spectrum_fails(self):
        density = np.full(len(FREQUENCY), WHITE)
        for frequency, values in [(FREQUENCY[::-1], density), (FREQUENCY, -density), (FREQUENCY, density[:-1]),
                                  (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, density)),
                                  (FREQUENCY[::20], density[::20]), (FREQUENCY - 100, density)]:
            with self.assertRaises(ValueError):
                Spectrum(frequency, values)
        with self.assertRaises(ValueError):
            white().power(0.0, 100.0)
        for low, high in [(500.0, 20.0), (0.0, 500.0), (20.0, SAMPLE_RATE / 2)]:
            with self.assertRaises(ValueError):
                white().band(low, high, SAMPLE_RATE)


class ChopperTest(unittest.TestCase):
    def test_sign_and_gain(self):
        chopper = Chopper(offset=1e-3, mismatch=0.1)
        self.assertEqual([chopper.sign(n) for n in range(4)], [1.0, -1.0, 1.0, -1.0])
        self.assertEqual([chopper.gain(n) for n in range(4)], [1.05, 0.95, 1.05, 0.95])
        held = Chopper(offset=1e-3, mismatch=0.1, on=False)
        self.assertEqual([held.sign(n) for n in range(3)], [1.0, 1.0, 1.0])
        self.assertEqual([held.gain(n) for n in range(3)], [1.0, 1.0, 1.0])

    def test_coefficient_in_each_chop_state(self):
        # V1[1] = 0.5 (1 + d/2) (x + Vref), V1[2] = V1[1] + 0.5 (1 - d/2) (x - y[1] Vref)
        inputs = np.full((1, 4), 0.1)
        bits, first_states, _ = simulate(inputs, linear(1e9), linear(1e9), Comparator(), states=True,
                                         chopper=Chopper(mismatch=0.2))
        step1 = 0.5 * 1.1 * (0.1 + FULL_SCALE)
        self.assertAlmostEqual(float(first_states[0, 1]), step1, places=6)
        reference = FULL_SCALE if bits[0, 1] else -FULL_SCALE
        self.assertAlmostEqual(float(first_states[0, 2]), step1 + 0.5 * 0.9 * (0.1 - reference), places=6)

    def test_offset_is_chopped_out_of_the_band(self):
        # held, 40 mV of offset moves the ones density by 0.04 / 0.8; chopped, it leaves it
        vin = 0.1
        inputs = np.full((1, 8192), vin)
        expected = (1 + vin / FULL_SCALE) / 2
        held = simulate(inputs, linear(1e6), linear(1e6), Comparator(), chopper=Chopper(0.04, on=False))
        chopped = simulate(inputs, linear(1e6), linear(1e6), Comparator(), chopper=Chopper(0.04))
        self.assertAlmostEqual(float(held[0, 256:].mean()), expected + 0.05, delta=0.002)
        self.assertAlmostEqual(float(chopped[0, 256:].mean()), expected, delta=0.002)

    def test_amplifier_noise_reaches_the_band(self):
        # white to 1 GHz, S = 1.28e-15 V^2/Hz: 1e-8 V^2 in 10 kHz once sampled, chopped or not
        length = 2**15
        phases = np.array([0.3, 2.1])
        time = np.arange(length) / SAMPLE_RATE
        inputs = 0.1 * np.sin(2 * np.pi * 1e3 * time + phases[:, None])
        noise = Noise(amplifier=white(1.28e-15))
        for chopper in (Chopper(on=False), Chopper()):
            bits = simulate(inputs, linear(1e6), linear(1e6), Comparator(), noise, seed=5, chopper=chopper)
            volts = np.where(bits == 1, FULL_SCALE, -FULL_SCALE)
            found = sinefit.fit(volts, SAMPLE_RATE, 1e3, 1e4)
            self.assertAlmostEqual(10 * np.log10(found.noise.mean() / 1e-8), 0.0, delta=1.0)

    def test_chopping_removes_flicker(self):
        length = 2**15
        time = np.arange(length) / SAMPLE_RATE
        inputs = 0.1 * np.sin(2 * np.pi * 1e3 * time)[None, :]
        noise = Noise(amplifier=Spectrum(FREQUENCY, 1e-6 / FREQUENCY))
        powers = []
        for chopper in (Chopper(on=False), Chopper()):
            bits = simulate(inputs, linear(1e6), linear(1e6), Comparator(), noise, seed=5, chopper=chopper)
            volts = np.where(bits == 1, FULL_SCALE, -FULL_SCALE)
            powers.append(sinefit.fit(volts, SAMPLE_RATE, 1e3, 1e4).noise[0])
        self.assertGreater(powers[0], 30 * powers[1])


if __name__ == "__main__":
    unittest.main()
