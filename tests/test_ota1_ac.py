import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from measure import ota1_ac
from measure.waveform import MeasureError

DECK = """ota1_ac: a title
.include ../spice/bias.spice
.include /opt/models/absolute.lib
vvdd vdd 0 {vdd}
.end
"""


class Ota1Ac(unittest.TestCase):
    def deck(self, vicm):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "benches").mkdir()
            (root / "benches" / "ota1_ac.sp").write_text(DECK)
            return root.resolve(), ota1_ac.deck_text(root, "/run/header.spice", vicm).splitlines()

    def test_header_broken_cell_and_vicm_follow_the_title(self):
        _, lines = self.deck(-0.05)
        self.assertEqual(lines[:4], ["ota1_ac: a title", ".include /run/header.spice", ".include int1_broken.spice",
                                     ".param vicm=-0.05"])

    def test_relative_includes_resolve_from_the_bench_folder(self):
        root, lines = self.deck(0)
        self.assertIn(f".include {root / 'spice' / 'bias.spice'}", lines)
        self.assertIn(".include /opt/models/absolute.lib", lines)

    def run_log(self, text, code=0):
        with tempfile.TemporaryDirectory() as folder:
            def fake(command, cwd, stdout, stderr):
                stdout.write(text)
                return mock.Mock(returncode=code)
            with mock.patch("subprocess.run", fake):
                ota1_ac.simulate(Path(folder))

    def test_clean_log_passes(self):
        self.run_log("Circuit: run\nNo. of Data Rows : 86\n")

    def test_timestep_too_small_fails(self):
        with self.assertRaises(MeasureError):
            self.run_log("doAnalyses: TRAN:  Timestep too small; time = 6.4e-05\n")

    def test_error_line_fails(self):
        with self.assertRaises(MeasureError):
            self.run_log("Error: no such vector v(stage1p)\n")

    def test_exit_code_fails(self):
        with self.assertRaises(MeasureError):
            self.run_log("Circuit: run\n", code=1)

    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}), self.assertRaises(MeasureError):
            ota1_ac.environment("SIGNOFF_DIR")


if __name__ == "__main__":
    unittest.main()
