* first integrator stepped in one long phase 2, its chop state and step sign set by chopstart and sign
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/dacdrv.spice
.include ../spice/int1.spice
.include ../spice/int2.spice
.param period={1/2.56meg}
.param long=2u
.param cycles=10
.param vicm=0

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 50
vrefp refp_source 0 {vdd/2+0.2}
rrefp refp_source refp 50
vrefn refn_source 0 {vdd/2-0.2}
rrefn refn_source refn 50
iibias 0 ibias 10u
ribias ibias 0 10meg

* ordinary cycles, then a long phase 2 for the final value
vclk clk_ordinary 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period} {cycles})
vclk_end clk_source clk_ordinary pulse(0 {vdd} {cycles*period+long} 0.5n 0.5n 1u 2u 1)
rclk clk_source clk 50

* chop pin
* The pin is low at the first phase 1, which sets the straight state whatever the operating point left in the
* divider. Raised before the second phase 1 it leaves the long phase 2 crossed, before the third straight.
vchop chop_source 0 pwl(0 0 {chopstart} 0 {chopstart+1n} {vdd})
rchop chop_source chop 1k
.param clock_rise={period/2}
.include breakpoints.inc

* the dac alternates every cycle, which walks the output between 0 and -0.2 V (sign -1: 0 and +0.2 V) and ends
* with the step
vq q_source 0 pulse({vdd*(1-sign)/2} {vdd*(1+sign)/2} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period} {cycles/2})
vqb qb_source 0 pulse({vdd*(1+sign)/2} {vdd*(1-sign)/2} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period} {cycles/2})
rq q_source q 1k
rqb qb_source qb 1k

* full-scale input of the step's sign sampled in the last phase 1, with its common mode vicm away from vcm
vinp inp_source 0 pwl(0 {vdd/2+vicm} {(cycles-1)*period+50n} {vdd/2+vicm} {(cycles-1)*period+51n} {vdd/2+vicm+0.2*sign})
vinn inn_source 0 pwl(0 {vdd/2+vicm} {(cycles-1)*period+50n} {vdd/2+vicm} {(cycles-1)*period+51n} {vdd/2+vicm-0.2*sign})
rinp inp_source inp 1k
rinn inn_source inn 1k

Xbias vdd 0 ibias ibn1 ibn2 ibc vcmi bias
Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen
Xdac vdd 0 phi2 q qb rpp rnp rpn rnn dacdrv
Xdut vdd 0 inp inn refp refn vcm vcmi outp outn phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn1 chp chn int1

* the second integrator is the load
Xload vdd 0 outp outn refp refn vcm vcmi out2p out2n phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn2 int2

* the virtual grounds of the first integrator settle at vcmi less the input common-mode offset
.ic v(xdut.vgp)={vdd/4-vicm} v(xdut.vgn)={vdd/4-vicm}
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xload.vgp)={vdd/4} v(xload.vgn)={vdd/4}

* The cmfb control nodes start near the bias diode level, where they sit in operation. Left to the operating
* point they float, the output common mode falls to 0.1 V in the first cycles, and the integrator loses part of
* the first dac charges, which shifts the whole walk by up to 30 mV at ss_hot.
.ic v(xdut.cmc)={vdd-0.45} v(xload.cmc)={vdd-0.45}
.ic v(out2p)={vdd/2} v(out2n)={vdd/2}

* A shunt of 1e12 Ohm on every node lets the operating point converge at ss_cold, where the capacitor-only
* nodes otherwise defeat every stepping method. Its time constant on a virtual ground is seconds.
.option rshunt=1e12

* the clock starts in phase 2, and a plain operating point can't find that at ss_cold
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi2)={vdd} v(phi2b)=0 v(phi2e)={vdd}
.nodeset v(xclock.crossed)=0 v(xclock.straight)={vdd} v(chp)={vdd} v(chn)=0
.nodeset v(xclock.next)={vdd} v(xclock.nextf)=0 v(xclock.timer)=0 v(xclock.strobe)=0
