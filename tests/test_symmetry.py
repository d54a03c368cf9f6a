import unittest

from measure import symmetry
from measure.waveform import MeasureError

TWINS = [("xota_x1p", "xota_x1n"), ("outp", "outn"), ("xota_a3p", "xota_a3n"), ("xota_a5p", "xota_a5n"),
         ("xota_zp", "xota_zn"), ("vgp", "vgn"), ("xota_d1p", "xota_d1n"), ("xota_gp", "xota_gn")]


def netlist(extra=""):
    lines = ["* int1, extracted by Magic", ".subckt int1 vdd vss outp outn vgp vgn"]
    for k, (p, n) in enumerate(TWINS):
        lines += [f"Cw{2 * k} {p} vss 10f", f"Cw{2 * k + 1} {n} vss 1e-14"]
    lines += ["X1 vgp outp cap_cmim l=12.86u w=12.86u", "X2 outp xota_x1p xota_a5p vss sg13_lv_nmos w=80u l=1u",
              extra, ".ends int1"]
    return "\n".join(lines) + "\n"


class Symmetry(unittest.TestCase):
    def figures(self, extra=""):
        return symmetry.asymmetry(symmetry.wiring(netlist(extra)))

    def test_even_netlist_reads_zero(self):
        self.assertAlmostEqual(self.figures()["asymmetry_pct"], 0.0)

    def test_known_asymmetry_read_back(self):
        figures = self.figures("Cw90 outp xota_zp 2.0f")
        self.assertAlmostEqual(figures["asymmetry_out_pct"], 100 * 2.0 / 11.0)
        self.assertAlmostEqual(figures["asymmetry_z_pct"], 100 * 2.0 / 11.0)
        self.assertAlmostEqual(figures["asymmetry_pct"], 100 * 2.0 / 11.0)
        self.assertAlmostEqual(figures["asymmetry_vg_pct"], 0.0)

    def test_either_side_larger_gives_one_figure(self):
        larger_p = self.figures("Cw90 vgp vdd 3f")["asymmetry_vg_pct"]
        larger_n = self.figures("Cw90 vgn vdd 3f")["asymmetry_vg_pct"]
        self.assertAlmostEqual(larger_p, larger_n)
        self.assertAlmostEqual(larger_p, 100 * 3.0 / 11.5)

    def test_capacitor_between_twins_counts_on_both(self):
        self.assertAlmostEqual(self.figures("Cw90 xota_d1p xota_d1n 5f")["asymmetry_d1_pct"], 0.0)

    def test_device_capacitors_left_out(self):
        self.assertAlmostEqual(self.figures("X3 vgp vss cap_cmim l=12.86u w=12.86u")["asymmetry_vg_pct"], 0.0)

    def test_missing_net_fails(self):
        with self.assertRaises(MeasureError):
            symmetry.asymmetry(symmetry.wiring(netlist().replace("xota_gn", "xota_other")))

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            self.figures("Cw90 outp vss 2.0x")
        with self.assertRaises(MeasureError):
            self.figures("Cw90 outp 2.0f")

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaises(MeasureError):
            symmetry.wiring(netlist().replace("int1", "int2"))


if __name__ == "__main__":
    unittest.main()
