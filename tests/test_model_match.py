import tempfile
import unittest
from pathlib import Path

from measure.model_match import judged_run, parameters
from measure.waveform import MeasureError

HEADER = ".lib /kit/models.lib mos_tt\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n.param vin=-0.28\n"
BODY = ("* modulator\n.param vin=0.28\nXdut a b amp\nXload b 0 buf\n.save v(a)\n+ v(b)\n.tran 0.5n 1u 0 10n\n"
        ".control\nrun\n.endc\n.end\n")


class JudgedRunTest(unittest.TestCase):
    """sdm_dc's nominal run, taken by model_match only where it simulated the same circuit and has been judged."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = Path(self.folder.name)
        self.spec = root / "spec"
        self.ours = self.spec / "model_match/tt_vin_-0.28"
        self.ours.mkdir(parents=True)
        self.header = self.ours / "header.spice"
        self.header.write_text("* tt vin=-0.28\n" + HEADER)
        self.netlist = self.ours / "cells.spice"
        self.netlist.write_text("* drawn\n.subckt amp a b\nr1 a b 1k\n.ends amp\n")
        self.standard = root / "stdcells.spice"
        self.standard.write_text(".subckt buf y a\nr9 y a 10\n.ends buf\n.subckt inv y a\nr8 y a 20\n.ends inv\n")
        self.text = "sdm_dc\n.include header.spice\n.include stdcells.spice\n" + BODY.replace("vin=0.28", "vin=-0.28")
        self.theirs = self.spec / "sdm_dc/tt_vin_-0.28"
        self.write_theirs()

    def tearDown(self):
        self.folder.cleanup()

    def write_theirs(self, folder=None, header=HEADER, cells=".subckt amp a b\nr1 a b 1k $ wide\n.ends amp\n",
                     judged="density = 0.144531\n"):
        folder = folder or self.theirs
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text("* run at tt\n" + header + ".include cells.spice\n" + BODY
                                       + ".param vdd=1.2\n.param vin=-0.28\n.param signoff_spare0=0\n")
        (folder / "cells.spice").write_text("* cells of the run\n" + cells
                                            + ".subckt ota1 a b\nr2 a b 5k\n.ends ota1\n.subckt buf y a\nr9 y a 10\n.ends buf\n")
        if judged is not None:
            (folder / "post.log").write_text(judged)
        (folder / "sdm.txt").write_text("time v(bs)\n0 0\n")

    def found(self):
        return judged_run(self.ours, self.text, self.header, self.netlist, self.standard)

    def test_same_circuit_is_taken(self):
        self.assertEqual(self.found(), self.theirs / "sdm.txt")

    def test_other_cell_definition_is_not_taken(self):
        self.netlist.write_text("* drawn\n.subckt amp a b\nr1 a b 2k\n.ends amp\n")
        self.assertIsNone(self.found())

    def test_other_standard_cell_is_not_taken(self):
        self.standard.write_text(".subckt buf y a\nr9 y a 11\n.ends buf\n")
        self.assertIsNone(self.found())

    def test_other_option_is_not_taken(self):
        self.write_theirs(header=HEADER.replace("seed=1", "seed=2"))
        self.assertIsNone(self.found())

    def test_other_input_is_not_taken(self):
        self.write_theirs(header=HEADER.replace("vin=-0.28", "vin=0.28"))
        self.assertIsNone(self.found())

    def test_unfinished_or_unjudged_run_is_not_taken(self):
        (self.theirs / "post.log").unlink()
        self.assertIsNone(self.found())
        (self.theirs / "post.log").write_text("sdm_dc failed: the run holds no data\n")
        self.assertIsNone(self.found())
        (self.theirs / "post.log").write_text("density = 0.144531\n")
        (self.theirs / "sdm.txt").unlink()
        self.assertIsNone(self.found())

    def test_sample_run_is_not_taken(self):
        for item in self.theirs.iterdir():
            item.unlink()
        self.theirs.rmdir()
        self.write_theirs(folder=self.spec / "sdm_dc/tt_vin_-0.28_sample_1")
        self.assertIsNone(self.found())

    def test_unused_cell_and_comments_do_not_count(self):
        self.header.write_text("* another comment\n" + HEADER + "\n* end\n")
        self.assertEqual(self.found(), self.theirs / "sdm.txt")

    def test_missing_own_header_fails(self):
        self.header.unlink()
        with self.assertRaises(MeasureError):
            self.found()


class ParametersTest(unittest.TestCase):
    def test_first_and_last_must_agree(self):
        self.assertEqual(parameters([".param vin=-0.28", ".param vin=0.28", ".param vin=-0.28"]), {"vin": "-0.28"})
        self.assertEqual(parameters([".param vin=0.28", ".param vin=-0.28"]), {"vin": None})
        self.assertEqual(parameters([".param vin=-0.28", ".param vin=0.28"]), {"vin": None})

    def test_several_on_a_line_and_spares_left_out(self):
        self.assertEqual(parameters([".param a=1 b = 2", ".param signoff_spare0=0 signoff_spare1=0"]),
                         {"a": "1", "b": "2"})


if __name__ == "__main__":
    unittest.main()
