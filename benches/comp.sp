comparator decision time after an opposite decision, hysteresis and offset
.include ../spice/comparator.spice
.include ../spice/clkgen.spice
.include ../spice/dacdrv.spice

.param vcm={vdd/2}
.param period=390.625n
.param first=100n
.param large=0.68
.param small=1m
.param span=0.5125m
.param steps=41

* clock edges of the decisions, and the ramp that follows them
.param t1={first+period} t2={first+2*period} t4={first+4*period} t5={first+5*period}
.param ramp={first+6*period} top={first+(6+steps)*period} bottom={first+(6+2*steps)*period}
.param stop={bottom+200n}

* supplies
vvdd vdd 0 {vdd}
vsense vdd vddcomp 0
vsensedac vdd vdddac 0
vrefp refp0 0 {vdd/2+0.2}
rrefp refp0 refp 50
vrefn refn0 0 {vdd/2-0.2}
rrefn refn0 refn 50
vvcmi vcmi0 0 {vdd/4}
rvcmi vcmi0 vcmi 50

* clock, 2.56 MHz through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} {first-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 50
.param clock_rise={first}
.include breakpoints.inc
rchop vdd chop 1k
* the chop timer's bias, as the bias cell sinks it
iibc ibc 0 2.5u
ribc ibc 0 10meg
Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen

* Start the operating point from phase 2, where the clock stands at time zero. Without this hint the operating
* point fails at ss_cold (gmin and source stepping both give up).
.nodeset v(phi1)=0 v(phi1e)=0 v(phi1b)={vdd} v(phi2)={vdd} v(phi2e)={vdd} v(phi2b)=0

* differential input held by the second integrator
* Decisions at the clock edges: two large negative, +1 mV, two large positive, -1 mV, then a ramp from -span
* to +span and back that moves 0.025 mV (2 span/steps) from edge to edge. The comparator samples the ramp only
* at the edges, so it acts as a staircase while the source stays smooth.
vdiff diff 0 pwl(0 {-large} {t1+250n} {-large} {t1+251n} {small} {t2+250n} {small} {t2+251n} {large}
+ {t4+250n} {large} {t4+251n} {-small} {t5+250n} {-small} {t5+251n} {-span} {ramp} {-span} {top} {span}
+ {bottom} {-span})
bsrcp srcp 0 v={vcm}+0.5*v(diff)
bsrcn srcn 0 v={vcm}-0.5*v(diff)

* ota2 output in phase 1, as a thevenin source
* While int2 holds, Cc ties the second-stage gate to its drain above the loop bandwidth, so the output looks like
* 1/gm2. It is taken at 75 uS (13.3 kOhm), below the gm2 of ota2 at 12.5 uA, so that kickback errs high. The node
* carries Ci2 in series with the virtual ground, the cmfb2 sense capacitors, the second-stage drains and wiring,
* about 0.25 pF.
rota2p srcp inp 13.3k
cota2p inp 0 0.25p
rota2n srcn inn 13.3k
cota2n inn 0 0.25p

Xcomp vddcomp 0 inp inn phi1e q qb comparator

* dac drive and its switch gates
Xdac vdddac 0 phi2 q qb rpp rnp rpn rnn dacdrv
XMS2pp1 refp rpp refp vdd sg13_lv_pmos w=16u l=0.13u $ sc1 s2 to refp
XMS2pp2 refp rpp refp vdd sg13_lv_pmos w=4u l=0.13u $ sc2 s2 to refp
XMS2pn1 refp rpn refp vdd sg13_lv_pmos w=16u l=0.13u
XMS2pn2 refp rpn refp vdd sg13_lv_pmos w=4u l=0.13u
XMS2np1 refn rnp refn 0 sg13_lv_nmos w=8u l=0.13u $ sc1 s2 to refn
XMS2np2 refn rnp refn 0 sg13_lv_nmos w=2u l=0.13u $ sc2 s2 to refn
XMS2nn1 refn rnn refn 0 sg13_lv_nmos w=8u l=0.13u
XMS2nn2 refn rnn refn 0 sg13_lv_nmos w=2u l=0.13u
XCbs q 0 cparasitic c=10f $ bs pin wiring and the decimator input

* other loads of the clock generator
XMS3a vcmi phi1e vcmi 0 sg13_lv_nmos w=4u l=0.13u $ sc1 s3
XMS3b vcmi phi1e vcmi 0 sg13_lv_nmos w=4u l=0.13u
XMS3c vcmi phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u $ sc2 s3
XMS3d vcmi phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u
XMS4a vcmi phi2e vcmi 0 sg13_lv_nmos w=8u l=0.13u $ sc1 s4
XMS4b vcmi phi2e vcmi 0 sg13_lv_nmos w=8u l=0.13u
XMS4c vcmi phi2e vcmi 0 sg13_lv_nmos w=2u l=0.13u $ sc2 s4
XMS4d vcmi phi2e vcmi 0 sg13_lv_nmos w=2u l=0.13u
XCphi1 phi1 0 cparasitic c=200f $ transmission gate nmos of both integrators
XCphi1b phi1b 0 cparasitic c=350f $ transmission gate pmos of both integrators
XCphi2 phi2 0 cparasitic c=40f $ cmfb switches
XCphi2b phi2b 0 cparasitic c=5f

.tran 1n {stop} 0 4n
.save v(phi1e) v(q) v(qb) v(vdd) v(srcp) v(srcn) i(vsense) i(vsensedac)

.control
run
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(phi1e) v(q) v(qb) v(vdd) v(srcp) v(srcn) i(vsense) i(vsensedac)
.endc
.end
