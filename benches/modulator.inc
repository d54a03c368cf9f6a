* modulator at a dc input {vin}, with its pins fed as on the board
.include ../spice/sdm2.spice
.param period={1/2.56meg}

* supplies, each with an ammeter at its pin
vvdd vdd_source 0 {vdd}
vmeter_vdd vdd_source vdd 0
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm_feed 50
vmeter_vcm vcm_feed vcm 0
vrefp refp_source 0 {vdd/2+0.2}
rrefp refp_source refp_feed 50
vmeter_refp refp_feed refp 0
vrefn refn_source 0 {vdd/2-0.2}
rrefn refn_source refn_feed 50
vmeter_refn refn_feed refn 0
iibias 0 ibias_feed 10u
ribias ibias_feed 0 10meg
vmeter_ibias ibias_feed ibias 0

* input and clock
vinp inp_source 0 {vdd/2+vin/2}
vinn inn_source 0 {vdd/2-vin/2}
rinp inp_source inp 1k
rinn inn_source inn 1k
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
.param clock_rise={period/2}
.include breakpoints.inc
.include regeneration_points.inc

* chopping on
vchop chop_source 0 {vdd}
rchop chop_source chop 1k

Xdut vdd 0 clk chop ibias refp refn vcm inp inn bs sdm2
Xdecimator_input bs_load bs vdd 0 sg13g2_buf_1

* start at rest with both integrators at zero
.ic v(xdut.xint1.vgp)={vdd/4} v(xdut.xint1.vgn)={vdd/4}
.ic v(xdut.out1p)={vdd/2} v(xdut.out1n)={vdd/2}
.ic v(xdut.xint2.vgp)={vdd/4} v(xdut.xint2.vgn)={vdd/4}
.ic v(xdut.out2p)={vdd/2} v(xdut.out2n)={vdd/2}

* The charge tolerance of the truncation-error control is raised from 10 fC to 100 fC for these long runs, which
* halves the time points. Against the default, a 300-cycle run at tt gave the same integrator coefficients (0.500
* and 0.500) and every decision agreed with the sign of V2. At 200 fC (with a 20 ns step limit) the comparator made
* wrong decisions at 10 to 20 mV, and at 1 pC the integrators lost charge.
.option chgtol=1e-13

* A shunt of 1e12 Ohm on every node lets the operating point converge at ss_cold, where the capacitor-only
* nodes otherwise defeat every stepping method. Its time constant on a virtual ground is seconds.
.option rshunt=1e12

* the clock starts in phase 2 with the chopper straight, and a plain operating point can't find that at ss_cold
.nodeset v(xdut.phi1)=0 v(xdut.phi1b)={vdd} v(xdut.phi1e)=0 v(xdut.phi2)={vdd} v(xdut.phi2b)=0 v(xdut.phi2e)={vdd}
.nodeset v(bs)=0 v(xdut.bsb)={vdd}
.nodeset v(xdut.xclock.crossed)=0 v(xdut.xclock.straight)={vdd} v(xdut.chp)={vdd} v(xdut.chn)=0
.nodeset v(xdut.xclock.next)={vdd} v(xdut.xclock.nextf)=0 v(xdut.xclock.timer)=0 v(xdut.xclock.strobe)=0
