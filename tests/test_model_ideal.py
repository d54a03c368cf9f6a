import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import model_ideal
from measure.waveform import MeasureError

LEVELS = np.round(np.arange(1.0, 2.5 + 0.025, 0.05), 2)
UNCLIPPED = 2e-10
PHASES = Path(__file__).parent / "cases" / "start_phases.txt"


def curve(losses_db):
    """Noise powers along LEVELS with the given loss at each level (dict), zero loss elsewhere."""
    losses = np.array([losses_db.get(level, 0.0) for level in LEVELS])
    return UNCLIPPED * 10 ** (losses / 10)


class Knee(unittest.TestCase):
    def test_known_knee(self):
        losses = {level: 40.0 for level in LEVELS if level < 1.5}
        losses |= {1.5: 6.0, 1.55: 2.5, 1.6: 1.2, 1.65: 0.9, 1.7: 0.4}
        self.assertAlmostEqual(model_ideal.knee(LEVELS, curve(losses), UNCLIPPED), 1.65)

    def test_dip_back_in_below_the_knee(self):
        losses = {1.0: 30.0, 1.05: 0.5, 1.1: 0.2, 1.15: 3.0, 1.2: 1.5}
        self.assertAlmostEqual(model_ideal.knee(LEVELS, curve(losses), UNCLIPPED), 1.25)
        self.assertAlmostEqual(model_ideal.knee(LEVELS[::-1], curve(losses)[::-1], UNCLIPPED), 1.25)

    def test_loss_above_the_knee_moves_it_up(self):
        losses = {1.0: 30.0, 1.05: 0.5, 2.0: 1.1}
        self.assertAlmostEqual(model_ideal.knee(LEVELS, curve(losses), UNCLIPPED), 2.05)
        self.assertAlmostEqual(model_ideal.knee(LEVELS[::-1], curve(losses)[::-1], UNCLIPPED), 2.05)

    def test_lower_noise_is_no_loss(self):
        losses = {1.0: 20.0, 1.05: -3.0, 1.1: -1.5}
        self.assertAlmostEqual(model_ideal.knee(LEVELS, curve(losses), UNCLIPPED), 1.05)

    def test_limit_is_one_db(self):
        self.assertAlmostEqual(model_ideal.knee(LEVELS, curve({1.0: 1.01, 1.05: 0.99}), UNCLIPPED), 1.05)

    def test_no_level_meets_it(self):
        with self.assertRaises(MeasureError):
            model_ideal.knee(LEVELS, curve({2.5: 1.5}), UNCLIPPED)

    def test_garbled_curve(self):
        noise = curve({})
        with self.assertRaises(MeasureError):
            model_ideal.knee(LEVELS[:-1], noise, UNCLIPPED)
        with self.assertRaises(MeasureError):
            model_ideal.knee([], [], UNCLIPPED)
        with self.assertRaises(MeasureError):
            model_ideal.knee(LEVELS, np.where(LEVELS == 1.5, np.nan, noise), UNCLIPPED)
        with self.assertRaises(MeasureError):
            model_ideal.knee(LEVELS, noise, 0.0)
        with self.assertRaises(MeasureError):
            model_ideal.knee(np.append(LEVELS, 2.5), np.append(noise, UNCLIPPED), UNCLIPPED)


class Formula(unittest.TestCase):
    def test_value(self):
        self.assertAlmostEqual(model_ideal.formula() / 3.02e-11, 1, delta=0.01)


class Phases(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phases.txt"
            path.write_text(text)
            return model_ideal.read_phases(path)

    def test_committed_list(self):
        phases = model_ideal.read_phases(PHASES)
        self.assertEqual(len(phases), 32)
        self.assertTrue(np.all((phases >= 0) & (phases < 2 * np.pi)))
        self.assertEqual(len(np.unique(phases)), 32)

    def test_comments_are_skipped(self):
        phases = self.read("# made up\n" + "".join(f"{k / 10}\n" for k in range(32)))
        np.testing.assert_allclose(phases, np.arange(32) / 10)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            model_ideal.read_phases(Path("tests/cases/no_such_phases.txt"))

    def test_garbled_line(self):
        with self.assertRaises(MeasureError):
            self.read("0.1\n" * 31 + "0.2 0.3\n")
        with self.assertRaises(MeasureError):
            self.read("0.1\n" * 31 + "phase\n")

    def test_wrong_count(self):
        with self.assertRaises(MeasureError):
            self.read("0.1\n" * 31)
        with self.assertRaises(MeasureError):
            self.read("0.1\n" * 33)

    def test_not_finite(self):
        with self.assertRaises(MeasureError):
            self.read("0.1\n" * 31 + "nan\n")


class ShortRun(unittest.TestCase):
    def test_quantization_noise_is_sane(self):
        phases = model_ideal.read_phases(PHASES)[:1]
        signal, noise, _ = model_ideal.analyse(-20, phases, [np.inf], length=2**14)
        self.assertAlmostEqual(signal[0, 0] / 0.04**2 * 2, 1, delta=0.01)
        expected = 10 * np.log10(0.04**2 / 2 / model_ideal.formula())
        self.assertLess(abs(10 * np.log10(signal[0, 0] / noise[0, 0]) - expected), 3)

    def test_clipping_rows_follow_levels(self):
        phases = model_ideal.read_phases(PHASES)[:2]
        signal, _, _ = model_ideal.analyse(-1, phases, [model_ideal.modulator.FULL_SCALE, np.inf], length=2**14)
        self.assertTrue(np.all(signal[0] < 0.9 * signal[1]))


if __name__ == "__main__":
    unittest.main()
