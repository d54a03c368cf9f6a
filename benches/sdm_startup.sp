sdm_startup: modulator from a supply ramp with every node at zero
.include ../spice/sdm2.spice
.param period={1/2.56meg}
.param ramp=2u

* supplies and references ramp together from zero
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvcm vcm_source 0 pwl(0 0 {ramp} {vdd/2})
rvcm vcm_source vcm 50
vrefp refp_source 0 pwl(0 0 {ramp} {vdd/2+0.2})
rrefp refp_source refp 50
vrefn refn_source 0 pwl(0 0 {ramp} {vdd/2-0.2})
rrefn refn_source refn 50
iibias 0 ibias pwl(0 0 {ramp} 10u)
ribias ibias 0 10meg

* zero input, clock running from the start
vinp inp_source 0 pwl(0 0 {ramp} {vdd/2})
vinn inn_source 0 pwl(0 0 {ramp} {vdd/2})
rinp inp_source inp 1k
rinn inn_source inn 1k
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
.param clock_rise={period/2}
.include breakpoints.inc

* chopping on, the pin rising with the supply
vchop chop_source 0 pwl(0 0 {ramp} {vdd})
rchop chop_source chop 1k

Xdut vdd 0 clk chop ibias refp refn vcm inp inn bs sdm2
Xdecimator_input bs_load bs vdd 0 sg13g2_buf_1

.save v(clk) v(vdd) v(vcm) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint2.xota.x1p) v(xdut.xint2.xota.x1n) v(xdut.chp) v(xdut.chn)
.tran 0.5n {30*period} 0 2n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd) v(vcm) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.xint2.xota.x1p) v(xdut.xint2.xota.x1n) v(xdut.chp) v(xdut.chn)
.endc
.end
