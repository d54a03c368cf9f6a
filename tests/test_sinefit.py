import unittest

import numpy as np

from model import sinefit

RATE = 2.56e6
BAND = 1e4
TONE = 1e3
LONG = 2**18
SHORT = 2**15
ROWS = 16


def sine(amplitude, frequency, phase=0.0, length=SHORT):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(length) + phase)


def fit(record, tone=TONE):
    return sinefit.fit(record, RATE, tone, BAND)


def decibels(ratio):
    return 10 * np.log10(ratio)


class NoiseInBand(unittest.TestCase):
    def test_white_noise(self):
        deviation = 1e-3
        noise = np.random.default_rng(5).normal(0, deviation, (ROWS, LONG))
        found = fit(sine(0.1, TONE, 0.4, LONG) + noise)
        expected = deviation**2 * 2 * BAND / RATE
        self.assertLess(abs(decibels(found.noise.mean() / expected)), 0.2)

    def test_shaped_noise(self):
        # white noise through (1 - z^-1)^2, with an in-band power of
        # variance (16 / pi) (3 wB / 8 - sin(wB) / 2 + sin(2 wB) / 16)
        deviation = 0.1
        white = np.random.default_rng(6).normal(0, deviation, (ROWS, LONG + 2))
        shaped = white[:, 2:] - 2 * white[:, 1:-1] + white[:, :-2]
        found = fit(sine(0.04, TONE, 1.1, LONG) + shaped)
        edge = 2 * np.pi * BAND / RATE
        expected = deviation**2 * 16 / np.pi * (3 * edge / 8 - np.sin(edge) / 2 + np.sin(2 * edge) / 16)
        self.assertLess(abs(decibels(found.noise.mean() / expected)), 0.2)

    def test_noise_excludes_harmonics(self):
        record = sine(0.1, TONE) + np.random.default_rng(7).normal(0, 1e-4, SHORT)
        distorted = record + sine(1e-3, 2 * TONE) + sine(1e-3, 9 * TONE)
        self.assertLess(abs(decibels(fit(distorted).noise[0] / fit(record).noise[0])), 0.01)


class PartOfTheBand(unittest.TestCase):
    def record(self, deviation, seed=12):
        noise = np.random.default_rng(seed).normal(0, deviation, (2 * ROWS, LONG))
        return fit(sine(0.28, TONE, 0.9, LONG) + noise)

    def test_white_noise_from_20_to_500_hz(self):
        # one-sided density 2 sigma^2 / fs over the 49 bins whose centres lie from 20 to 500 Hz
        deviation = 1e-4
        width = 49 * RATE / LONG
        expected = deviation**2 * 2 / RATE * width
        found = self.record(deviation).noise_between(20.0, 500.0)
        self.assertAlmostEqual(found.mean() / expected, 1, delta=0.1)
        doubled = self.record(deviation * np.sqrt(2), seed=13).noise_between(20.0, 500.0)
        self.assertAlmostEqual(doubled.mean() / found.mean(), 2, delta=0.2)

    def test_the_tone_stays_out(self):
        found = fit(sine(0.28, TONE, 0.9, LONG) + 0.01)
        self.assertLess(found.noise_between(20.0, 500.0)[0], 1e-20)

    def test_band_that_cannot_be_read_fails(self):
        found = self.record(1e-4)
        for low, high in [(500.0, 20.0), (20.0, 20.0), (5.0, 500.0), (20.0, 2 * BAND), (20.0, 40.0),
                          (np.nan, 500.0), (20.0, np.inf)]:
            with self.subTest(low=low, high=high), self.assertRaises(ValueError):
                found.noise_between(low, high)


class Tone(unittest.TestCase):
    def test_amplitude_phase_and_offset(self):
        found = fit(sine(0.1, TONE, 0.7) + 0.02)
        self.assertAlmostEqual(found.amplitude[0], 0.1, delta=1e-9)
        self.assertAlmostEqual(found.phase[0], 0.7, delta=1e-9)
        self.assertAlmostEqual(found.dc[0], 0.02, delta=1e-9)

    def test_signal_power_is_half_the_square(self):
        self.assertAlmostEqual(fit(sine(0.2, TONE)).signal[0], 0.02, delta=1e-12)
        self.assertAlmostEqual(fit(sine(0.4, TONE)).signal[0], 0.08, delta=1e-12)

    def test_sign_flip(self):
        found = fit(-sine(0.1, TONE, 0.3))
        self.assertAlmostEqual(found.amplitude[0], 0.1, delta=1e-9)
        self.assertAlmostEqual(found.phase[0], 0.3 - np.pi, delta=1e-9)

    def test_cosine_leads_by_quarter_period(self):
        self.assertAlmostEqual(fit(sine(0.1, TONE, np.pi / 2)).phase[0], np.pi / 2, delta=1e-9)
        self.assertAlmostEqual(fit(sine(0.1, TONE, -np.pi / 2)).phase[0], -np.pi / 2, delta=1e-9)

    def test_rows_are_fitted_apart(self):
        found = fit(np.stack([sine(0.1, TONE), sine(0.3, TONE, 1.0)]))
        np.testing.assert_allclose(found.amplitude, [0.1, 0.3], rtol=1e-9)
        np.testing.assert_allclose(found.phase, [0.0, 1.0], atol=1e-9)


class Distortion(unittest.TestCase):
    def test_known_harmonics(self):
        deviation = 1e-5
        noise = np.random.default_rng(8).normal(0, deviation, SHORT)
        record = sine(0.1, TONE) + sine(1e-4, 2 * TONE, 0.5) + sine(3e-5, 3 * TONE, 2.0) + noise
        found = fit(record)
        self.assertAlmostEqual(found.distortion[0] / ((1e-4**2 + 3e-5**2) / 2), 1, delta=0.01)
        sndr = decibels(found.signal / (found.noise + found.distortion))[0]
        self.assertAlmostEqual(found.sndr_db[0], sndr, places=9)
        self.assertGreater(found.snr_db[0], found.sndr_db[0] + 10)

    def test_harmonic_above_the_band_is_not_distortion(self):
        record = sine(0.1, 3e3) + np.random.default_rng(9).normal(0, 1e-5, SHORT)
        found = fit(record + sine(1e-3, 12e3), tone=3e3)
        self.assertLess(found.distortion[0], 1e-12)
        self.assertAlmostEqual(found.harmonics[0, 2], 1e-3**2 / 2, delta=1e-9)
        self.assertLess(abs(decibels(found.noise[0] / fit(record, tone=3e3).noise[0])), 0.01)


class SpuriousFree(unittest.TestCase):
    def sfdr(self, *spurs):
        record = sine(0.1, TONE) + np.random.default_rng(10).normal(0, 1e-7, SHORT)
        for level_dbc, frequency in spurs:
            record += sine(0.1 * 10 ** (level_dbc / 20), frequency, 0.3)
        return fit(record).sfdr_db[0]

    def test_largest_harmonic_either_order(self):
        self.assertAlmostEqual(self.sfdr((-70, 2 * TONE), (-80, 3 * TONE)), 70, delta=0.01)
        self.assertAlmostEqual(self.sfdr((-80, 2 * TONE), (-70, 3 * TONE)), 70, delta=0.01)

    def test_residual_line_against_harmonic_either_order(self):
        self.assertAlmostEqual(self.sfdr((-70, 4370.0), (-80, 2 * TONE)), 70, delta=0.05)
        self.assertAlmostEqual(self.sfdr((-80, 4370.0), (-70, 2 * TONE)), 70, delta=0.05)

    def test_line_between_bins(self):
        half_bin = (70 + 0.5) * RATE / SHORT
        self.assertAlmostEqual(self.sfdr((-75, half_bin)), 75, delta=0.05)

    def test_harmonic_above_the_band_is_no_spur(self):
        self.assertGreater(self.sfdr((-60, 11 * TONE)), 100)


class Garbled(unittest.TestCase):
    def test_empty(self):
        with self.assertRaises(ValueError):
            fit(np.array([]))

    def test_too_short_for_the_band(self):
        with self.assertRaises(ValueError):
            fit(sine(0.1, TONE, length=2000))

    def test_not_finite(self):
        record = sine(0.1, TONE)
        record[100] = np.nan
        with self.assertRaises(ValueError):
            fit(record)
        record[100] = np.inf
        with self.assertRaises(ValueError):
            fit(record)

    def test_tone_outside_the_band(self):
        for tone in (0.0, -1e3, BAND, 2 * BAND):
            with self.subTest(tone=tone), self.assertRaises(ValueError):
                fit(sine(0.1, TONE), tone=tone)

    def test_band_above_half_the_rate(self):
        with self.assertRaises(ValueError):
            sinefit.fit(sine(0.1, TONE), RATE, TONE, RATE / 2)

    def test_wrong_shape(self):
        with self.assertRaises(ValueError):
            fit(np.zeros((2, 2, SHORT)))
        with self.assertRaises(ValueError):
            fit(np.float64(0.1))

    def test_not_numbers(self):
        with self.assertRaises(ValueError):
            fit(["a"] * SHORT)


if __name__ == "__main__":
    unittest.main()
