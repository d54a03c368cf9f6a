.subckt ota2 vdd vss inp inn outp outn cmc ibn

* bias, every pmos source at the density of this diode
XMB ibn ibn vdd vdd sg13_lv_pmos w=5u l=1u $ takes the 2.5 uA that bias sinks from ibn
XMT tail ibn vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA tail

* input pair, bulk on the common source for headroom at ss_cold
XM1p x1p inp tail tail sg13_lv_pmos w=5u l=1u $ a quarter of ota1, same length
XM1n x1n inn tail tail sg13_lv_pmos w=5u l=1u

* first stage loads, self-cascoded as in ota1
XM3pt x1p cms a3p vss sg13_lv_nmos w=10u l=1u $ cascode half, weak inversion
XM3pb a3p cms vss vss sg13_lv_nmos w=1u l=2u $ narrow bottom half, sets the first-stage level
XM3nt x1n cms a3n vss sg13_lv_nmos w=10u l=1u
XM3nb a3n cms vss vss sg13_lv_nmos w=1u l=2u

* local common-mode loop of the first stage
XR1p x1p cms vss rppd w=0.5u l=3200u $ 1.6 MOhm, twice ota1 rather than four times to save area
XR1n x1n cms vss rppd w=0.5u l=3200u

* second stage, loads five times the first-stage loads
XM5pt outp x1p a5p vss sg13_lv_nmos w=50u l=1u ng=5 $ five first-stage loads
XM5pb a5p x1p vss vss sg13_lv_nmos w=5u l=2u ng=5
XM5nt outn x1n a5n vss sg13_lv_nmos w=50u l=1u ng=5
XM5nb a5n x1n vss vss sg13_lv_nmos w=5u l=2u ng=5
XM6p outp cmc vdd vdd sg13_lv_pmos w=25u l=1u ng=5 $ 12.5 uA at the diode density
XM6n outn cmc vdd vdd sg13_lv_pmos w=25u l=1u ng=5

* miller compensation
XRzp x1p zp vss rppd w=0.5u l=36u $ 18 kOhm, four times ota1
XRzn x1n zn vss rppd w=0.5u l=36u
XCcp zp outp cap_cmim w=14.1u l=14.1u $ 0.3 pF
XCcn zn outn cap_cmim w=14.1u l=14.1u

* wire loads
XCW1 tail vss cparasitic c=2f
XCW2 x1p vss cparasitic c=2f
XCW3 x1n vss cparasitic c=2f
XCW4 cms vss cparasitic c=3f
XCW5 a3p vss cparasitic c=0.5f
XCW6 a3n vss cparasitic c=0.5f
XCW7 a5p vss cparasitic c=1f
XCW8 a5n vss cparasitic c=1f
XCW9 zp vss cparasitic c=1f
XCW10 zn vss cparasitic c=1f
.ends ota2
