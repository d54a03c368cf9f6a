clkgen and dacdrv driving the switch gates of both integrators and the comparator
.include ../spice/clkgen.spice
.include ../spice/bias.spice
.include ../spice/dacdrv.spice
.include ../spice/int1.spice
.include ../spice/sc2.spice
.include ../spice/comparator.spice
.include ../spice/cmfb2.spice

.param period=390.625n

* clock generator and switch drive supply, measured
vvdd vdd 0 {vdd}

* supplies and levels of the loads
vload vload 0 {vdd}
vcm vcms 0 {vdd/2}
rcm vcms vcm 50
vcmi vcmis 0 {vdd/4}
rcmi vcmis vcmi 50
vrefp refps 0 {vdd/2+0.2}
rrefp refps refp 50
vrefn refns 0 {vdd/2-0.2}
rrefn refns refn 50

* clock, and the chop pin high
vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50
rchop vload chop 1k

Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen
Xdrive vdd 0 phi2 q qb rpp rnp rpn rnn dacdrv

* comparator input changes sign in every phase 2, so q alternates and every dac gate switches
vcompp comppd 0 pulse({vdd/2-10m} {vdd/2+10m} 105n 0.5n 0.5n {period-0.5n} {2*period})
rcompp comppd compp 1k
vcompn compnd 0 pulse({vdd/2+10m} {vdd/2-10m} 105n 0.5n 0.5n {period-0.5n} {2*period})
rcompn compnd compn 1k
Xcomparator vload 0 compp compn phi1e q qb comparator

* both switched-capacitor cells, analog ports held near their levels in the modulator
* The first integrator is the drawn cell itself, so its extraction carries the clock wiring and gate loads as
* drawn. Its amplifier and the chop timer take their bias from the bias cell.
rin1p vcm in1p 1k
rin1n vcm in1n 1k
* bias of the amplifier and of the chop timer, from the bias cell
iibias 0 ibias 10u
ribias ibias 0 10meg
Xbias vload 0 ibias ibn1 ibn2 ibc vcmi_bias bias
Xint1 vload 0 in1p in1n refp refn vcm vcmi out1p out1n phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn1 chp chn int1
rvg2p vcmi vg2p 1k
rvg2n vcmi vg2n 1k
rout2p vcm out2p 1k
rout2n vcm out2n 1k
Xsc2 vload 0 out1p out1n refp refn vcmi vg2p vg2n out2p out2n phi1 phi1b phi1e phi2e rpp rnp rpn rnn sc2

* second cmfb, with the amplifier bias level on ibn and a dc path on cmc in place of the second-stage gates
vibn ibns 0 {vdd-0.45}
ribn ibns ibn 1k
rcmc2 ibn cmc2 1meg
Xcmfb2 vload 0 out2p out2n vcm cmc2 phi1 phi2 ibn cmfb2

* the first integrator at rest, its cmfb control near the bias diode level, as in int1_step
.ic v(xint1.vgp)={vdd/4} v(xint1.vgn)={vdd/4} v(out1p)={vdd/2} v(out1n)={vdd/2} v(xint1.cmc)={vdd-0.45}

* start in phase 2 with q low and the chopper straight, so the operating point does not search the latches'
* middle states
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi2)={vdd} v(phi2b)=0 v(phi2e)={vdd} v(q)=0 v(qb)={vdd}
.nodeset v(xclock.crossed)=0 v(xclock.straight)={vdd} v(chp)={vdd} v(chn)=0
.nodeset v(xclock.next)={vdd} v(xclock.nextf)=0 v(xclock.timer)=0 v(xclock.strobe)=0

.save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(rpp) v(rnp) v(rpn) v(rnn) v(chp) v(chn) i(vvdd)

.control
tran 0.05n 1.6u 0 0.05n
let supply = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(vdd) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(rpp) v(rnp) v(rpn) v(rnn) v(chp) v(chn) supply
.endc
.end
