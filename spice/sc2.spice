.subckt sc2 vdd vss inp inn refp refn vcmi vgp vgn outp outn phi1 phi1b phi1e phi2e rpp rnp rpn rnn

* p side switches
XM1pn inp phi1 bottomp vss sg13_lv_nmos w=2u l=0.3u $ s1, 5k ron at mid-rail at ss_cold with 125 fF
XM1pp inp phi1b bottomp vdd sg13_lv_pmos w=4u l=0.3u $ s1, twice the nmos for a flat ron
XM2pp refp rpp bottomp vdd sg13_lv_pmos w=4u l=0.13u $ s2, a quarter of sc1 for one sixth of cs
XM2pn refn rnp bottomp vss sg13_lv_nmos w=2u l=0.13u $ s2
XM3p topp phi1e vcmi vss sg13_lv_nmos w=1u l=0.13u $ s3
XM4p topp phi2e vgp vss sg13_lv_nmos w=2u l=0.13u $ s4

* p side cs2 and ci2, one and two 125 fF units
* Each phase 1 connects cs2, still holding the last dac level, to the first integrator's output. The half-size unit
* halves that charge, and the noise it adds is shaped by the first integrator.
XCSp1 topp bottomp cap_cmim w=9.1u l=9.1u $ 124 fF
XCIp1 vgp outp cap_cmim w=9.1u l=9.1u
XCIp2 vgp outp cap_cmim w=9.1u l=9.1u

* n side switches
XM1nn inn phi1 bottomn vss sg13_lv_nmos w=2u l=0.3u $ s1, 5k ron at mid-rail at ss_cold with 125 fF
XM1np inn phi1b bottomn vdd sg13_lv_pmos w=4u l=0.3u $ s1, twice the nmos for a flat ron
XM2np refp rpn bottomn vdd sg13_lv_pmos w=4u l=0.13u $ s2, a quarter of sc1 for one sixth of cs
XM2nn refn rnn bottomn vss sg13_lv_nmos w=2u l=0.13u $ s2
XM3n topn phi1e vcmi vss sg13_lv_nmos w=1u l=0.13u $ s3
XM4n topn phi2e vgn vss sg13_lv_nmos w=2u l=0.13u $ s4

* n side cs2 and ci2, one and two 125 fF units
XCSn1 topn bottomn cap_cmim w=9.1u l=9.1u
XCIn1 vgn outn cap_cmim w=9.1u l=9.1u
XCIn2 vgn outn cap_cmim w=9.1u l=9.1u

* wire loads
XCW1 bottomp vss cparasitic c=5f
XCW2 bottomn vss cparasitic c=5f
XCW3 topp vss cparasitic c=3f
XCW4 topn vss cparasitic c=3f
XCW5 vgp vss cparasitic c=5f
XCW6 vgn vss cparasitic c=5f
XCW7 outp vss cparasitic c=8f $ ci2 bottom plates
XCW8 outn vss cparasitic c=8f
.ends sc2
