.subckt cmfb1 vdd vss outp outn vcm cmc phi1 phi2 ibn

* sense capacitors
XCMp cmc outp cap_cmim w=12.86u l=12.86u $ 250 fF
XCMn cmc outn cap_cmim w=12.86u l=12.86u

* switched pair, across the outputs in phase 1 and charged to vcm - ibn in phase 2
XCSp top bottomp cap_cmim w=12.86u l=12.86u $ 250 fF, equal to the sense capacitor, so the error halves each cycle
XCSn top bottomn cap_cmim w=12.86u l=12.86u

* phase 1 side
* The pmos halves take phi2 as their complement, so they conduct through phase 1 and both non-overlap gaps. The
* phase 2 switches are nmos on phi2 alone, so the two sides never conduct together and no inverter is needed.
XS1pn outp phi1 bottomp vss sg13_lv_nmos w=0.5u l=0.5u $ 0.5u for a low threshold at mid-rail
XS1pp outp phi2 bottomp vdd sg13_lv_pmos w=1u l=0.5u $ 30 kOhm at worst over the output swing at ss_cold
XS1nn outn phi1 bottomn vss sg13_lv_nmos w=0.5u l=0.5u
XS1np outn phi2 bottomn vdd sg13_lv_pmos w=1u l=0.5u
XS2 cmc phi1 top vss sg13_lv_nmos w=0.5u l=0.5u $ nmos alone, 60 kOhm at most with ibn at 0.57 to 0.91 V

* phase 2 side
XS3p vcm phi2 bottomp vss sg13_lv_nmos w=0.5u l=0.5u $ 28 kOhm at most at vdd/2
XS3n vcm phi2 bottomn vss sg13_lv_nmos w=0.5u l=0.5u
XS4 ibn phi2 top vss sg13_lv_nmos w=0.5u l=0.5u
.ends cmfb1
