.subckt dacdrv vdd vss phi2 q qb rpp rnp rpn rnn

* pmos gates to refp
XGP vdd vss phi2 q rpp dacdrv_nand2
XGN vdd vss phi2 qb rpn dacdrv_nand2

* nmos gates to refn, the complements of the pmos gates
XMNN rnn rpp vss vss sg13_lv_nmos w=0.3u l=0.13u $ 15 fF of s2 nmos gates in 0.25 ns
XMPN rnn rpp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMNP rnp rpn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPP rnp rpn vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* wire loads
XCW1 rpp vss cparasitic c=3f
XCW2 rpn vss cparasitic c=3f
XCW3 rnp vss cparasitic c=3f
XCW4 rnn vss cparasitic c=3f
.ends dacdrv

.subckt dacdrv_nand2 vdd vss a b y
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ 26 fF of s2 pmos gates and an inverter in 0.25 ns
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNA y a mid vss sg13_lv_nmos w=0.8u l=0.13u $ series pair
XMNB mid b vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends dacdrv_nand2
