.subckt sc1 vdd vss inp inn refp refn vcmi vgp vgn outp outn phi1 phi1b phi1e phi2e rpp rnp rpn rnn

* p side switches
XM1pn inp phi1 bottomp vss sg13_lv_nmos w=8u l=0.3u $ s1, 0.3u keeps 1.3k ron at mid-rail at ss_cold
XM1pp inp phi1b bottomp vdd sg13_lv_pmos w=16u l=0.3u $ s1, twice the nmos for a flat ron
XM2pp refp rpp bottomp vdd sg13_lv_pmos w=16u l=0.13u $ s2, about 600 ohm at refp, inside the phase 2 loop
XM2pn refn rnp bottomp vss sg13_lv_nmos w=8u l=0.13u $ s2, about 300 ohm at refn
XM3p topp phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u $ s3, 450 ohm at vcmi
XM4p topp phi2e vgp vss sg13_lv_nmos w=8u l=0.13u $ s4, 250 ohm, in series with s2 in the loop

* p side cs1, six 250 fF units
XCSp1 topp bottomp cap_cmim w=12.86u l=12.86u
XCSp2 topp bottomp cap_cmim w=12.86u l=12.86u
XCSp3 topp bottomp cap_cmim w=12.86u l=12.86u
XCSp4 topp bottomp cap_cmim w=12.86u l=12.86u
XCSp5 topp bottomp cap_cmim w=12.86u l=12.86u
XCSp6 topp bottomp cap_cmim w=12.86u l=12.86u

* p side ci1, twelve 250 fF units
XCIp1 vgp outp cap_cmim w=12.86u l=12.86u
XCIp2 vgp outp cap_cmim w=12.86u l=12.86u
XCIp3 vgp outp cap_cmim w=12.86u l=12.86u
XCIp4 vgp outp cap_cmim w=12.86u l=12.86u
XCIp5 vgp outp cap_cmim w=12.86u l=12.86u
XCIp6 vgp outp cap_cmim w=12.86u l=12.86u
XCIp7 vgp outp cap_cmim w=12.86u l=12.86u
XCIp8 vgp outp cap_cmim w=12.86u l=12.86u
XCIp9 vgp outp cap_cmim w=12.86u l=12.86u
XCIp10 vgp outp cap_cmim w=12.86u l=12.86u
XCIp11 vgp outp cap_cmim w=12.86u l=12.86u
XCIp12 vgp outp cap_cmim w=12.86u l=12.86u

* n side switches
XM1nn inn phi1 bottomn vss sg13_lv_nmos w=8u l=0.3u $ s1, 0.3u keeps 1.3k ron at mid-rail at ss_cold
XM1np inn phi1b bottomn vdd sg13_lv_pmos w=16u l=0.3u $ s1, twice the nmos for a flat ron
XM2np refp rpn bottomn vdd sg13_lv_pmos w=16u l=0.13u $ s2, about 600 ohm at refp, inside the phase 2 loop
XM2nn refn rnn bottomn vss sg13_lv_nmos w=8u l=0.13u $ s2, about 300 ohm at refn
XM3n topn phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u $ s3, 450 ohm at vcmi
XM4n topn phi2e vgn vss sg13_lv_nmos w=8u l=0.13u $ s4, 250 ohm, in series with s2 in the loop

* n side cs1, six 250 fF units
XCSn1 topn bottomn cap_cmim w=12.86u l=12.86u
XCSn2 topn bottomn cap_cmim w=12.86u l=12.86u
XCSn3 topn bottomn cap_cmim w=12.86u l=12.86u
XCSn4 topn bottomn cap_cmim w=12.86u l=12.86u
XCSn5 topn bottomn cap_cmim w=12.86u l=12.86u
XCSn6 topn bottomn cap_cmim w=12.86u l=12.86u

* n side ci1, twelve 250 fF units
XCIn1 vgn outn cap_cmim w=12.86u l=12.86u
XCIn2 vgn outn cap_cmim w=12.86u l=12.86u
XCIn3 vgn outn cap_cmim w=12.86u l=12.86u
XCIn4 vgn outn cap_cmim w=12.86u l=12.86u
XCIn5 vgn outn cap_cmim w=12.86u l=12.86u
XCIn6 vgn outn cap_cmim w=12.86u l=12.86u
XCIn7 vgn outn cap_cmim w=12.86u l=12.86u
XCIn8 vgn outn cap_cmim w=12.86u l=12.86u
XCIn9 vgn outn cap_cmim w=12.86u l=12.86u
XCIn10 vgn outn cap_cmim w=12.86u l=12.86u
XCIn11 vgn outn cap_cmim w=12.86u l=12.86u
XCIn12 vgn outn cap_cmim w=12.86u l=12.86u
.ends sc1
