.include bias.spice
.include clkgen.spice
.include int1.spice
.include int2.spice
.include comparator.spice
.include dacdrv.spice

.subckt sdm2 vdd vss clk chop ibias refp refn vcm inp inn bs
Xbias vdd vss ibias ibn1 ibn2 ibc vcmi bias
Xclock vdd vss clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen

* both integrators transfer in phase 2, and the second samples the first while it holds in phase 1
Xint1 vdd vss inp inn refp refn vcm vcmi out1p out1n phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn1 chp chn int1
Xint2 vdd vss out1p out1n refp refn vcm vcmi out2p out2n phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn2 int2

* the comparator decides on phi1e rising, while the second integrator holds
Xcomparator vdd vss out2p out2n phi1e bs bsb comparator
Xdac vdd vss phi2 bs bsb rpp rnp rpn rnn dacdrv
.ends sdm2
