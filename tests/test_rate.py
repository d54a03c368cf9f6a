import tempfile
import unittest
from pathlib import Path

from measure import rate
from measure.waveform import MeasureError

LOG = """Circuit: * run at tt, 1.2 V, 27 C
Transient analysis time = {seconds}

Transient timepoints = 51424
stop_s = {stop}
"""


class Rate(unittest.TestCase):
    def test_known_rate(self):
        found = rate.rate(LOG.format(seconds=30.0, stop=30 / 2.56e6))
        self.assertAlmostEqual(found["cycles"], 30)
        self.assertAlmostEqual(found["cpu_s_per_cycle"], 1.0)
        self.assertAlmostEqual(found["projected_300_cycle_min"], 5.0)

    def test_longer_run_lower_rate(self):
        short = rate.rate(LOG.format(seconds=12.0, stop=30 / 2.56e6))
        long = rate.rate(LOG.format(seconds=12.0, stop=60 / 2.56e6))
        self.assertAlmostEqual(short["cpu_s_per_cycle"] / long["cpu_s_per_cycle"], 2.0)

    def test_missing_time_fails(self):
        with self.assertRaises(MeasureError):
            rate.rate("stop_s = 1e-05\n")

    def test_garbled_time_fails(self):
        with self.assertRaises(MeasureError):
            rate.rate(LOG.format(seconds="1.2.3", stop=1e-5))

    def test_two_runs_fail(self):
        with self.assertRaises(MeasureError):
            rate.rate(LOG.format(seconds=1, stop=1e-5) * 2)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            rate.measure(Path(folder))


if __name__ == "__main__":
    unittest.main()
