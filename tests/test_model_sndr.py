import unittest

import numpy as np

from measure import model_sndr
from model.modulator import SAMPLE_RATE, Noise, Spectrum

FREQUENCY = np.logspace(1, 9, 161)
HALF = SAMPLE_RATE / 2


class DeviceNoise(unittest.TestCase):
    def test_white_spectra(self):
        # white to 1 GHz folds into 0 to fs/2 with the density 1e-17 (1e9 / (fs/2)), chopped or not
        switched = 2e-8
        figures = model_sndr.device_noise(Noise(switched, 0.0, Spectrum(FREQUENCY, np.full(len(FREQUENCY), 1e-17))))
        density = 1e-17 * 1e9 / HALF
        for name, width in (("inband", 1e4 - 20), ("heart", 480)):
            self.assertAlmostEqual(figures[f"ota1_{name}_uv"] / (np.sqrt(density * width) * 1e6), 1, delta=1e-4)
            self.assertAlmostEqual(figures[f"ota1_{name}_unchopped_uv"] / (np.sqrt(density * width) * 1e6), 1,
                                   delta=1e-4)
            self.assertAlmostEqual(figures[f"ktc_{name}_uv"] / (np.sqrt(switched / HALF * width) * 1e6), 1, delta=1e-9)
        step = SAMPLE_RATE / model_sndr.LENGTH
        self.assertAlmostEqual(figures["ota1_sampled_uv"] / (np.sqrt(1e-17 * (1e9 - step / 2)) * 1e6), 1, delta=1e-4)

    def test_flicker_counts_unchopped_only(self):
        # K/f from 10 Hz to 1 GHz, K ln(1e9 / (fs/2)) of it folded in white below fs/2
        flicker = 1e-10
        figures = model_sndr.device_noise(Noise(0.0, 0.0, Spectrum(FREQUENCY, flicker / FREQUENCY)))
        folded = flicker * np.log(1e9 / HALF) / HALF
        expected = {"heart_unchopped": flicker * np.log(25) + folded * 480,
                    "inband_unchopped": flicker * np.log(500) + folded * 9980,
                    "heart": flicker * np.log((HALF - 20) / (HALF - 500)) + folded * 480,
                    "inband": flicker * np.log((HALF - 20) / (HALF - 1e4)) + folded * 9980}
        for name, power in expected.items():
            self.assertAlmostEqual(figures[f"ota1_{name}_uv"] / (np.sqrt(power) * 1e6), 1, delta=1e-3, msg=name)
        self.assertLess(figures["ota1_inband_uv"], figures["ota1_inband_unchopped_uv"] / 10)

if __name__ == "__main__":
    unittest.main()
