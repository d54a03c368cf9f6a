sdm_sine: modulator at a -3 dBFS sine, two periods over the run
.include ../spice/sdm2.spice
.param period={1/2.56meg}
.param cycles=2560 periods=2
.param amplitude={0.4*pwr(10,-3/20)} tone={periods/(cycles*period)}

* supplies and references, fed as in the dc runs
vvdd vdd 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 50
vrefp refp_source 0 {vdd/2+0.2}
rrefp refp_source refp 50
vrefn refn_source 0 {vdd/2-0.2}
rrefn refn_source refn 50
iibias 0 ibias 10u
ribias ibias 0 10meg

* sine input from zero at the start, and clock
vinp inp_source 0 sin({vdd/2} {amplitude/2} {tone})
vinn inn_source 0 sin({vdd/2} {-amplitude/2} {tone})
rinp inp_source inp 1k
rinn inn_source inn 1k
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
.param clock_rise={period/2}
.include breakpoints.inc
.include regeneration_points.inc

* forced points halfway between those of the chop timer, beyond those that breakpoints.inc adds over the edges
* With chopping on, the run stopped at cycle 501 with 'timestep too small' at the chop edge, 15.6 ns after clk rose,
* between two of the forced points that lay 1 ns apart there.
vbreak_sine1 break_sine1 0 pulse(0 1 {clock_rise+8.5n} 1n 1n 1n {period})
rbreak_sine1 break_sine1 0 1k
vbreak_sine2 break_sine2 0 pulse(0 1 {clock_rise+20.5n} 1n 1n 1n {period})
rbreak_sine2 break_sine2 0 1k
vbreak_sine3 break_sine3 0 pulse(0 1 {clock_rise+24.5n} 1n 1n 1n {period})
rbreak_sine3 break_sine3 0 1k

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

* tolerances, shunt and start-up hints of the dc runs, whose reasons benches/modulator.inc gives
.option chgtol=1e-13
.option rshunt=1e12
.nodeset v(xdut.phi1)=0 v(xdut.phi1b)={vdd} v(xdut.phi1e)=0 v(xdut.phi2)={vdd} v(xdut.phi2b)=0 v(xdut.phi2e)={vdd}
.nodeset v(bs)=0 v(xdut.bsb)={vdd}
.nodeset v(xdut.xclock.crossed)=0 v(xdut.xclock.straight)={vdd} v(xdut.chp)={vdd} v(xdut.chn)=0
.nodeset v(xdut.xclock.next)={vdd} v(xdut.xclock.nextf)=0 v(xdut.xclock.timer)=0 v(xdut.xclock.strobe)=0

* phi1e falling ends the input sample of each cycle
.save v(clk) v(bs) v(inp_source) v(inn_source) v(xdut.phi1e)
.tran 0.5n {(cycles+0.6)*period} 0 10n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(bs) v(inp_source) v(inn_source) v(xdut.phi1e)
.endc
.end
