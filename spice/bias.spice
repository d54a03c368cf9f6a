.subckt bias vdd vss ibias ibn1 ibn2 ibn3 vcmi

* nmos mirrors of ibias
* Each side is a self-cascode: the wide top device sits in weak inversion and holds the bottom device's drain
* near the diode's, so the copies stay within 1 % although the amplifier diodes sit 0.3 V higher than ibias.
XMT0 ibias ibias c0 vss sg13_lv_nmos w=40u l=1u ng=4 $ cascode half of the diode
XMB0 c0 ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 $ 10 uA from ibias, four 2u fingers
XMT1 ibn1 ibias c1 vss sg13_lv_nmos w=40u l=1u ng=4
XMB1 c1 ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 $ 10 uA for ota1
XMT2 ibn2 ibias c2 vss sg13_lv_nmos w=10u l=1u $ one finger of four
XMB2 c2 ibias vss vss sg13_lv_nmos w=2u l=2u $ one finger of four, 2.5 uA for ota2
XMT3 ibn3 ibias c3 vss sg13_lv_nmos w=10u l=1u
XMB3 c3 ibias vss vss sg13_lv_nmos w=2u l=2u $ 2.5 uA for the chop timer of clkgen, whose kicks stay on its own diode

* vcmi, a quarter of vdd
XR1 vdd r1 vss rppd w=0.5u l=115u $ 60 kOhm each, 5 uA through the string
XR2 r1 r2 vss rppd w=0.5u l=115u
XR3 r2 vcmi vss rppd w=0.5u l=115u
XR4 vcmi vss vss rppd w=0.5u l=115u
XC1 vcmi vss cap_cmim w=12.86u l=12.86u $ holds vcmi against the s3 charge of each phase 1
XC2 vcmi vss cap_cmim w=12.86u l=12.86u
XC3 vcmi vss cap_cmim w=12.86u l=12.86u
XC4 vcmi vss cap_cmim w=12.86u l=12.86u

* wire loads
XCW1 c0 vss cparasitic c=1f
XCW2 c1 vss cparasitic c=1f
XCW3 c2 vss cparasitic c=1f
XCW5 c3 vss cparasitic c=1f
XCW4 vcmi vss cparasitic c=10f $ runs to both integrators
.ends bias
