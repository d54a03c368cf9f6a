.include sc1.spice
.include ota1.spice
.include cmfb1.spice

.subckt int1 vdd vss inp inn refp refn vcm vcmi outp outn phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn chp chn
Xsc vdd vss inp inn refp refn vcmi vgp vgn outp outn phi1 phi1b phi1e phi2e rpp rnp rpn rnn sc1

* vgp carries the p-side charge and its ci goes to outp, so it is the amplifier's inverting input
Xota vdd vss vgn vgp outp outn cmc ibn chp chn ota1
Xcmfb vdd vss outp outn vcm cmc phi1 phi2 ibn cmfb1
.ends int1
