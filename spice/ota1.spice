.subckt ota1 vdd vss inp inn outp outn cmc ibn

* bias, every pmos source at the density of this diode
XMB ibn ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ takes the 10 uA that bias sinks from ibn
XMT tail ibn vdd vdd sg13_lv_pmos w=40u l=1u ng=8 $ 20 uA tail

* input pair, bulk on the common source for headroom at ss_cold
XM1p x1p inp tail tail sg13_lv_pmos w=20u l=1u ng=4 $ about 145 uS at 10 uA, 1u keeps the threshold low at ss_cold
XM1n x1n inn tail tail sg13_lv_pmos w=20u l=1u ng=4

* first stage loads
* Each load is a self-cascode: the wide top device sits in weak inversion and holds the narrow bottom one
* near saturation, which gives about 4 MOhm where a plain device of this kit gives 0.3 MOhm.
XM3pt x1p cms a3p vss sg13_lv_nmos w=40u l=1u ng=4 $ cascode half, weak inversion
XM3pb a3p cms vss vss sg13_lv_nmos w=4u l=2u $ narrow bottom half, sets the first-stage level
XM3nt x1n cms a3n vss sg13_lv_nmos w=40u l=1u ng=4
XM3nb a3n cms vss vss sg13_lv_nmos w=4u l=2u

* local common-mode loop of the first stage
* The loads take their gates from the midpoint of the outputs, so they are diodes to the common mode and
* current sources to the difference. The first-stage level then equals the load gate voltage at 10 uA.
XR1p x1p cms vss rppd w=0.5u l=1600u $ 0.8 MOhm, sets most of the first-stage gain
XR1n x1n cms vss rppd w=0.5u l=1600u

* second stage, loads five times the first-stage loads
* The drivers copy the loads exactly, so 50 uA flows where cmc equals ibn and the output sits at vcm.
XM5pt outp x1p a5p vss sg13_lv_nmos w=200u l=1u ng=20 $ five first-stage loads
XM5pb a5p x1p vss vss sg13_lv_nmos w=20u l=2u ng=5
XM5nt outn x1n a5n vss sg13_lv_nmos w=200u l=1u ng=20
XM5nb a5n x1n vss vss sg13_lv_nmos w=20u l=2u ng=5
XM6p outp cmc vdd vdd sg13_lv_pmos w=100u l=1u ng=20 $ 50 uA at the diode density
XM6n outn cmc vdd vdd sg13_lv_pmos w=100u l=1u ng=20

* miller compensation
XRzp x1p zp vss rppd w=1u l=17.4u $ 4.6 kOhm, 2.4/gm2 puts the zero at 2.5 times the phase 1 unity gain
XRzn x1n zn vss rppd w=1u l=17.4u
XCcp zp outp cap_cmim w=28.25u l=28.25u $ 1.2 pF
XCcn zn outn cap_cmim w=28.25u l=28.25u

* wire loads
XCW1 tail vss cparasitic c=3f
XCW2 x1p vss cparasitic c=4f
XCW3 x1n vss cparasitic c=4f
XCW4 cms vss cparasitic c=3f
XCW5 a3p vss cparasitic c=1f
XCW6 a3n vss cparasitic c=1f
XCW7 a5p vss cparasitic c=2f
XCW8 a5n vss cparasitic c=2f
XCW9 zp vss cparasitic c=2f
XCW10 zn vss cparasitic c=2f
.ends ota1
