import unittest
from pathlib import Path

import numpy as np

from measure import qnoise_levels
from measure.model_ideal import formula
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


class Offsets(unittest.TestCase):
    def test_mean_and_spread(self):
        # powers of 1 and 2 times the formula: the mean lies 1.76 dB above, the phases 0 and 3.01 dB
        for noise in ([formula(), 2 * formula()], [2 * formula(), formula()]):
            mean, low, high = qnoise_levels.offsets(noise)
            self.assertAlmostEqual(mean, 10 * np.log10(1.5), places=9)
            self.assertAlmostEqual(low, 0.0, places=9)
            self.assertAlmostEqual(high, 10 * np.log10(2), places=9)

    def test_garbled_powers_fail(self):
        for noise in ([], [formula(), np.nan], [formula(), 0.0], [[formula()]]):
            with self.assertRaises(MeasureError):
                qnoise_levels.offsets(noise)


class ShortRun(unittest.TestCase):
    def test_levels_near_the_formula(self):
        figures = qnoise_levels.measure(ROOT, levels=(-20, -3), length=2**15)
        self.assertEqual(set(figures), {f"qnoise_m{level}_{kind}db" for level in (20, 3)
                                        for kind in ("", "min_", "max_")})
        for level in (20, 3):
            self.assertLessEqual(figures[f"qnoise_m{level}_min_db"], figures[f"qnoise_m{level}_db"])
            self.assertLessEqual(figures[f"qnoise_m{level}_db"], figures[f"qnoise_m{level}_max_db"])
        self.assertLess(abs(figures["qnoise_m20_db"]), 3)
        self.assertGreater(figures["qnoise_m3_db"], figures["qnoise_m20_db"])


if __name__ == "__main__":
    unittest.main()
