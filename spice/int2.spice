.include sc2.spice
.include ota2.spice
.include cmfb2.spice

.subckt int2 vdd vss inp inn refp refn vcm vcmi outp outn phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn
Xsc vdd vss inp inn refp refn vcmi vgp vgn outp outn phi1 phi1b phi1e phi2e rpp rnp rpn rnn sc2

* vgp carries the p-side charge and its ci goes to outp, so it is the amplifier's inverting input
Xota vdd vss vgn vgp outp outn cmc ibn ota2
Xcmfb vdd vss outp outn vcm cmc phi1 phi2 ibn cmfb2
.ends int2
