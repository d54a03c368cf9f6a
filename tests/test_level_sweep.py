import importlib.util
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import level_sweep
from measure.waveform import MeasureError
from model.modulator import Chopper, Comparator, Integrator, Noise

ROOT = Path(__file__).resolve().parent.parent
PHASES = np.array([0.3, 2.1])
LENGTH = 2**15


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def linear_model(noise_v2):
    """A loop with near-ideal linear integrators and white input noise of noise_v2 per sample."""
    output = np.linspace(-2.0, 2.0, 5)
    first = Integrator(0.5, output, output * 1e-6, 1.5e-12)
    second = Integrator(0.5, output, output * 1e-6, 0.25e-12)
    return first, second, Comparator(), Noise(noise_v2, 0.0), Chopper(on=False)


class Peak(unittest.TestCase):
    def test_highest_point(self):
        levels = [-20.0, -10.0, -3.0, -1.0, 0.0]
        values = [60.0, 70.0, 78.5, 77.0, 40.0]
        self.assertEqual(level_sweep.peak(levels, values), (-3.0, 78.5))
        self.assertEqual(level_sweep.peak(levels[::-1], values[::-1]), (-3.0, 78.5))

    def test_peak_at_either_end(self):
        self.assertEqual(level_sweep.peak([-10.0, -5.0], [30.0, 20.0]), (-10.0, 30.0))
        self.assertEqual(level_sweep.peak([-10.0, -5.0], [20.0, 30.0]), (-5.0, 30.0))

    def test_tie_takes_lower_level(self):
        self.assertEqual(level_sweep.peak([-1.0, -3.0, -5.0], [70.0, 70.0, 60.0]), (-3.0, 70.0))

    def test_garbled_curve(self):
        for levels, values in [([], []), ([-3.0, -1.0], [70.0]), ([-3.0, -1.0], [70.0, np.nan]),
                               ([-3.0, -3.0], [70.0, 71.0]), ([-3.0, np.inf], [70.0, 71.0])]:
            with self.assertRaises(MeasureError):
                level_sweep.peak(levels, values)


class Sweep(unittest.TestCase):
    def test_noise_sets_snr(self):
        # white input noise of 1.28e-4 V^2 leaves 1e-6 V^2 in the band, 1/128 of it
        in_band = 1e-6
        levels = [-10.0, -30.0, -20.0]
        expected = [10 * np.log10(0.08 * 10 ** (level / 10) / in_band) for level in levels]
        with mock.patch.object(level_sweep, "LEVELS_PER_RUN", 2):
            sndr, snr = level_sweep.sweep(linear_model(128 * in_band), PHASES, levels, LENGTH)
        # the fit takes up about a dB of the noise in a band of 128 bins, and its harmonics some more
        np.testing.assert_allclose(snr, expected, atol=1.5)
        np.testing.assert_allclose(sndr, snr, atol=1.0)
        self.assertTrue(np.all(sndr <= snr))

    def test_distortion_counts_in_sndr_only(self):
        def records(parameters, levels, phases, length, seed):
            generator = np.random.default_rng(seed)
            theta = 2 * np.pi * 1e3 * np.arange(length) / 2.56e6
            rows = []
            for level in levels:
                amplitude = 0.4 * 10 ** (level / 20)
                noise = np.sqrt(128 * 1e-5 * amplitude**2 / 2)
                for phase in phases:
                    rows.append(amplitude * (np.sin(theta + phase) + 10 ** (-30 / 20) * np.sin(3 * (theta + phase)))
                                + generator.normal(0.0, noise, length))
            return np.array(rows)

        # a third harmonic at -30 dBc and in-band noise at -50 dBc
        with mock.patch.object(level_sweep, "records", records):
            sndr, snr = level_sweep.sweep(None, PHASES, [-6.0, -40.0], LENGTH)
        np.testing.assert_allclose(sndr, 10 * np.log10(1 / (1e-3 + 1e-5)), atol=0.3)
        np.testing.assert_allclose(snr, 50.0, atol=1.5)


class LevelsFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "levels.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        level_sweep.write_levels(self.path, "the level sweep", [-20.0, -3.0], [55.5, 78.25], [56.5, 79.5])
        comments, columns = plots.read_levels(self.path)
        self.assertEqual(comments, ["the level sweep"])
        np.testing.assert_allclose(columns["level_dbfs"], [-20.0, -3.0])
        np.testing.assert_allclose(columns["sndr_db"], [55.5, 78.25])
        np.testing.assert_allclose(columns["snr_db"], [56.5, 79.5])

    def test_garbled_file_fails(self):
        names = "level_dbfs sndr_db snr_db"
        for text in [
            f"# sweep\n{names}\n-20 55.5 56.5\n-3 78.2\n",
            f"# sweep\n{names}\n-20 55.5 56.5\n-3 78.2 seventy\n",
            f"# sweep\n{names}\n-20 55.5 56.5\n-3 nan 79.5\n",
            f"# sweep\n{names}\n-20 55.5 56.5\n-3 inf 79.5\n",
            "# sweep\n-20 55.5 56.5\n-3 78.2 79.5\n",
            f"# sweep\nlevel_dbfs snr_db sndr_db\n-20 55.5 56.5\n-3 78.2 79.5\n",
            f"# sweep\n{names}\n-3 78.2 79.5\n-20 55.5 56.5\n",
            f"# sweep\n{names}\n-3 78.2 79.5\n",
            "",
        ]:
            self.path.write_text(text)
            with self.assertRaises(plots.PlotError, msg=text):
                plots.read_levels(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_levels(self.path)


class OtherFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "data.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_spectrum_named_in_its_header(self):
        frequency = np.arange(0, 201e3, 1e3)
        np.savetxt(self.path, np.column_stack([frequency, -100 - frequency / 1e4]), fmt="%.6g",
                   header="spectrum: frequency_hz level_dbfs")
        _, columns = plots.read_spectrum(self.path)
        self.assertAlmostEqual(columns["level_dbfs"][10], -101.0)
        np.savetxt(self.path, np.column_stack([frequency[:150], frequency[:150]]), fmt="%.6g",
                   header="spectrum: frequency_hz level_dbfs")
        with self.assertRaises(plots.PlotError):
            plots.read_spectrum(self.path)

    def test_clipping_curve_splits_off_the_unclipped_run(self):
        self.path.write_text("# clipping\nlevel_fs noise_v2 snr_db loss_db sndr_db\n"
                             "1.00 1e-6 40.0 30.0 39.0\n1.50 2e-9 67.0 3.0 66.0\ninf 1e-9 70.0 0.00 69.5\n")
        _, clipped, unclipped = plots.read_clipping(self.path)
        np.testing.assert_allclose(clipped["loss_db"], [30.0, 3.0])
        self.assertEqual(unclipped["sndr_db"], 69.5)
        self.path.write_text("# clipping\nlevel_fs noise_v2 snr_db loss_db sndr_db\n"
                             "1.00 1e-6 40.0 30.0 39.0\n1.50 2e-9 67.0 3.0 66.0\n2.00 1e-9 70.0 0.00 69.5\n")
        with self.assertRaises(plots.PlotError):
            plots.read_clipping(self.path)

    def test_missing_run_fails(self):
        with self.assertRaises(SystemExit) as stop, mock.patch("sys.stderr"):
            plots.main(Path(self.folder.name))
        self.assertNotEqual(stop.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
