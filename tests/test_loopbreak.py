import unittest

from measure import loopbreak
from measure.waveform import MeasureError

PORTS = "vdd vss inp inn outp outn cmc ibn phi1 phi2"

# an integrator in the shape of int1: amplifier, common-mode feedback and capacitors, two fingers a device
SCHEMATIC = f"""
.subckt amp vdd vss inp inn outp outn cmc ibn
XM1p x1p inp tail tail sg13_lv_pmos w=20u l=1u ng=2
XM1n x1n inn tail tail sg13_lv_pmos w=20u l=1u ng=2
XM5p outp x1p vss vss sg13_lv_nmos w=200u l=1u ng=4 $ output driver
XM5n outn x1n vss vss sg13_lv_nmos w=200u l=1u ng=4
XM6p outp cmc vdd vdd sg13_lv_pmos w=100u l=1u ng=5
XM6n outn cmc vdd vdd sg13_lv_pmos w=100u l=1u ng=5
XRzp x1p zp vss rppd w=1u l=17.4u
XRzn x1n zn vss rppd w=1u l=17.4u
XCcp zp outp cap_cmim w=28.25u l=28.25u
XCcn zn outn cap_cmim w=28.25u l=28.25u
XCL outp outn cap_cmim w=25.8u l=25.8u
.ends amp
.subckt cmfb vss outp outn cmc phi1 phi2
XCMp cmc outp cap_cmim w=12.86u l=12.86u
XCMn cmc outn cap_cmim w=12.86u l=12.86u
XS1p outp phi1 bottomp vss sg13_lv_nmos w=0.5u l=0.5u
XS1n outn phi1 bottomn vss sg13_lv_nmos w=0.5u l=0.5u
XS2 cmc phi1 top vss sg13_lv_nmos w=0.5u l=0.5u
.ends cmfb
.subckt int1 {PORTS}
Xota vdd vss vgn vgp outp outn cmc ibn amp
Xcmfb vss outp outn cmc phi1 phi2 cmfb
XCIp vgp outp cap_cmim w=12.86u l=12.86u
XCIn vgn outn cap_cmim w=12.86u l=12.86u
XS4p topp phi2
+ vgp vss sg13_lv_nmos w=8u l=0.13u
.ends int1
"""

# the same circuit as an extraction: one device a finger, renumbered, some terminals in the other order
EXTRACTED = f"""* int1, extracted
.subckt int1 {PORTS}
X0 xota_x1p vgn xota_tail xota_tail sg13_lv_pmos w=10u l=1u
X1 outp xota_x1p vss vss sg13_lv_nmos w=50u l=1u
X2 vss xota_x1p outp vss sg13_lv_nmos w=50u l=1u
X3 outn xota_x1n vss vss sg13_lv_nmos w=50u l=1u
X4 outn xota_x1n vss vss sg13_lv_nmos w=50u l=1u
X5 outp cmc vdd vdd sg13_lv_pmos w=100u l=1u
X6 vdd cmc outn vdd sg13_lv_pmos w=100u l=1u
X7 xota_x1p xota_zp vss rppd w=1u l=17.4u
X8 xota_zn xota_x1n vss rppd w=1u l=17.4u
X9 outp xota_zp cap_cmim w=28.25u l=28.25u
X10 xota_zn outn cap_cmim w=28.25u l=28.25u
X11 vgp outp cap_cmim w=12.86u l=12.86u
X12 vgn outn cap_cmim w=12.86u l=12.86u
X13 outp phi1 xcmfb_bottomp vss sg13_lv_nmos w=0.5u l=0.5u
X14 cmc outp cap_cmim w=12.86u l=12.86u
Cw0 outp vss 3.1e-14
Cw1 outp xota_zp 2e-16
.ends int1
"""


def find(broken, name):
    return next(device for device in broken.devices if device.name == name)


class LoopBreak(unittest.TestCase):
    def test_schematic_moves_drivers_miller_plates_and_control_gates(self):
        _, broken = loopbreak.break_cell(SCHEMATIC)
        self.assertEqual((broken.moved_drains, broken.moved_plates, broken.moved_gates), (4, 2, 2))
        self.assertEqual(find(broken, "xxota_m5p").nodes, ["drivep", "xota_x1p", "vss", "vss"])
        self.assertEqual(find(broken, "xxota_m6n").nodes, ["driven", "cmc_gate", "vdd", "vdd"])
        self.assertEqual(find(broken, "xxota_ccp").nodes, ["xota_zp", "drivep"])
        self.assertEqual(broken.stage1, {"outp": "xota_x1p", "outn": "xota_x1n"})

    def test_loads_stay_on_the_outputs(self):
        _, broken = loopbreak.break_cell(SCHEMATIC)
        self.assertEqual(find(broken, "xxota_cl").nodes, ["outp", "outn"])
        self.assertEqual(find(broken, "xcip").nodes, ["vgp", "outp"])
        self.assertEqual(find(broken, "xxcmfb_s1p").nodes[0], "outp")
        self.assertEqual(find(broken, "xxcmfb_cmp").nodes, ["cmc", "outp"])

    def test_extraction_counts_every_finger(self):
        _, broken = loopbreak.break_cell(EXTRACTED)
        self.assertEqual((broken.moved_drains, broken.moved_plates, broken.moved_gates), (6, 2, 2))
        self.assertEqual(find(broken, "x2").nodes, ["vss", "xota_x1p", "drivep", "vss"])
        self.assertEqual(find(broken, "x6").nodes, ["vdd", "cmc_gate", "driven", "vdd"])
        self.assertEqual(find(broken, "x9").nodes, ["drivep", "xota_zp"])
        self.assertEqual(find(broken, "cw0").nodes, ["outp", "vss"])

    def test_ports_of_the_broken_cell(self):
        subckt, broken = loopbreak.break_cell(EXTRACTED)
        self.assertEqual(broken.ports, [*PORTS.split(), "drivep", "driven", "cmc_gate", "vgp", "vgn", "xota_x1p", "xota_x1n"])
        self.assertTrue(subckt.startswith(f".subckt int1_broken {PORTS} drivep driven"))
        self.assertTrue(subckt.rstrip().endswith(".ends int1_broken"))

    def test_no_miller_capacitor_fails(self):
        text = EXTRACTED.replace("X9 outp xota_zp", "X9 outp vss").replace("X10 xota_zn outn", "X10 vss outn")
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(text)

    def test_one_sided_break_fails(self):
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(EXTRACTED.replace("X10 xota_zn outn", "X10 xota_zn vss"))

    def test_no_control_gate_fails(self):
        text = EXTRACTED.replace("outp cmc vdd vdd", "outp ibn vdd vdd").replace("vdd cmc outn vdd", "vdd ibn outn vdd")
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(text)

    def test_missing_virtual_ground_fails(self):
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(EXTRACTED.replace("vgp", "net7"))

    def test_missing_cell_fails(self):
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(EXTRACTED.replace("int1", "int2"))

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(EXTRACTED.replace("Cw0 outp vss 3.1e-14", "Q0 outp vss base npn"))

    def test_unclosed_subckt_fails(self):
        with self.assertRaises(MeasureError):
            loopbreak.break_cell(EXTRACTED.replace(".ends int1", ""))


if __name__ == "__main__":
    unittest.main()
