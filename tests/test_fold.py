import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import fold  # noqa: E402

EXTRACTED = """* int1, extracted by Magic
.subckt int1 vdd vss outp outn x1p
X0 outp x1p a5p vss sg13_lv_nmos ad=17p pd=100.68u as=17p ps=100.68u w=50u l=1u pre_layout=0
X1 a5p x1p outp vss sg13_lv_nmos ad=3p pd=10u as=5p ps=20u w=50u l=1u pre_layout=0
X2 outp x1p a5p vss sg13_lv_nmos ad=17p pd=100.68u as=17p ps=100.68u w=50u l=1u pre_layout=0
X3 outp cmc vdd vdd sg13_lv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X4 outn x1p a5p vss sg13_lv_nmos ad=17p pd=100.68u as=17p ps=100.68u w=50u l=1u pre_layout=0
X5 vgp outp cap_cmim l=12.86u w=12.86u
Cw0 outp vss 3.1e-14
X6 vdd vdd vdd vdd sg13_lv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X7 tail tail tail tail sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X8 vss x1p vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
Cw1 tail vdd 2.2e-15
.ends int1
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, name):
    return fold.value(fold.parameters(line.split())[name])


class Fold(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        folded = devices(fold.fold(EXTRACTED))
        self.assertEqual(set(folded), {"X0", "X3", "X4", "X5", "X8"})
        self.assertAlmostEqual(parameter(folded["X0"], "w"), 150e-6)
        self.assertEqual(fold.parameters(folded["X0"].split())["ng"], "3")
        self.assertEqual(folded["X0"].split()[1:6], ["outp", "x1p", "a5p", "vss", "sg13_lv_nmos"])

    def test_areas_follow_the_drain_of_each_finger(self):
        line = devices(fold.fold(EXTRACTED))["X0"]
        self.assertAlmostEqual(parameter(line, "ad"), 17e-12 + 5e-12 + 17e-12)
        self.assertAlmostEqual(parameter(line, "as"), 17e-12 + 3e-12 + 17e-12)
        self.assertAlmostEqual(parameter(line, "pd"), 100.68e-6 + 20e-6 + 100.68e-6)
        self.assertAlmostEqual(parameter(line, "ps"), 100.68e-6 + 10e-6 + 100.68e-6)

    def test_other_nets_stay_apart(self):
        folded = devices(fold.fold(EXTRACTED))
        self.assertEqual(fold.parameters(folded["X4"].split())["ng"], "1")
        self.assertEqual(fold.parameters(folded["X3"].split())["ng"], "1")

    def test_capacitors_and_subckt_lines_unchanged(self):
        folded = fold.fold(EXTRACTED)
        for line in ("X5 vgp outp cap_cmim l=12.86u w=12.86u", "Cw0 outp vss 3.1e-14", "Cw1 tail vdd 2.2e-15",
                     ".subckt int1 vdd vss outp outn x1p", ".ends int1"):
            self.assertIn(line, folded.splitlines())

    def test_dummies_on_a_rail_and_on_tail_dropped(self):
        folded = devices(fold.fold(EXTRACTED))
        self.assertNotIn("X6", folded)
        self.assertNotIn("X7", folded)

    # A transistor with only drain and source joined is kept, since its gate capacitance loads x1p.
    def test_drain_joined_to_source_kept(self):
        line = devices(fold.fold(EXTRACTED))["X8"]
        self.assertEqual(line.split()[1:5], ["vss", "x1p", "vss", "vss"])

    def test_garbled_dummy_fails(self):
        with self.assertRaises(fold.FoldError):
            fold.fold(EXTRACTED.replace("w=10u", "w=1o0u"))

    def test_garbled_width_fails(self):
        with self.assertRaises(fold.FoldError):
            fold.fold(EXTRACTED.replace("w=20u", "w=2x0u"))

    def test_missing_area_fails(self):
        with self.assertRaises(fold.FoldError):
            fold.fold(EXTRACTED.replace("ad=6.8p ", ""))

    def test_multiplied_device_fails(self):
        with self.assertRaises(fold.FoldError):
            fold.fold(EXTRACTED.replace("w=20u l=1u", "w=20u l=1u m=2"))


if __name__ == "__main__":
    unittest.main()
