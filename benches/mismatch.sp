mismatch: untrimmed offsets of the first integrator, straight and chopped, and of the comparator, and the Cs1 to Ci1 ratio
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/dacdrv.spice
.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/comparator.spice
.param period={1/2.56meg}
.param straight=11 cycles=24
.param first=21m
.param window=100n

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

* clock, phase 2 first
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
.param clock_rise={period/2}
.include breakpoints.inc

* the chopper straight for eleven cycles, then chopping
vchop chop_source 0 pwl(0 0 {straight*period} 0 {straight*period+1n} {vdd})
rchop chop_source chop 1k

Xbias vdd 0 ibias ibn1 ibn2 ibc vcmi bias
Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen

* first integrator at zero input, its dac alternating every cycle
vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 1k
rinn inn_source inn 1k
vdac dac_source 0 pulse(0 {vdd} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
vdacb dacb_source 0 pulse({vdd} 0 {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
rdac dac_source dac 1k
rdacb dacb_source dacb 1k
Xdac vdd 0 phi2 dac dacb rpp rnp rpn rnn dacdrv
Xdut vdd 0 inp inn refp refn vcm vcmi outp outn phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn1 chp chn int1

* the second integrator is the load
Xload vdd 0 outp outn refp refn vcm vcmi out2p out2n phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn2 int2

* comparator on phi1e of the same clock generator
Xcomp vdd 0 cinp cinn phi1e q qb comparator
XCbs q 0 cparasitic c=10f $ bs pin wiring and the decimator input

* successive approximation of the trip point
* Each phase 2 moves the input against the decision just made, by a step that halves every cycle. The first step
* is 21 mV (first), so eleven decisions reach +-42 mV and bracket the trip point within 0.041 mV.
vwindow gate 0 pulse(0 1 {period+30n} 2n 2n {window} {period})
rgate gate 0 1k
btrack 0 track i={1p*first/(window+2n)}*exp(-0.6931*(time-period-30n-window/2)/period)*v(gate)*(1-2*v(q)/v(vdd))
ctrack track 0 1p
bsrcp srcp 0 v={vdd/2}+0.5*v(track)
bsrcn srcn 0 v={vdd/2}-0.5*v(track)

* ota2 output in phase 1, as in the comparator bench
rota2p srcp cinp 13.3k
cota2p cinp 0 0.25p
rota2n srcn cinn 13.3k
cota2n cinn 0 0.25p

* The first integrator starts at +0.1 V, so its states alternate around zero and the finite-gain leak of the
* drift stays small.
.ic v(xdut.vgp)={vdd/4} v(xdut.vgn)={vdd/4}
.ic v(outp)={vdd/2+0.05} v(outn)={vdd/2-0.05}
.ic v(xload.vgp)={vdd/4} v(xload.vgn)={vdd/4}
.ic v(out2p)={vdd/2} v(out2n)={vdd/2}
.ic v(track)=0

* The shunt and the charge tolerance are those of the modulator benches. The truncation-error tolerance is
* tightened sevenfold, which costs half again the time points. At the default, the trip point of one sample moved
* by 0.41 mV and the ratio by 0.012 % against a run at reltol=1e-6, chgtol=1e-16 and a 1 ns step limit. Here
* they moved by 0.06 mV and 0.003 %.
.option rshunt=1e12 chgtol=1e-13 trtol=1

* the clock starts in phase 2, and a plain operating point can't find that at ss_cold
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi2)={vdd} v(phi2b)=0 v(phi2e)={vdd}
.nodeset v(q)=0 v(qb)={vdd}
.nodeset v(xclock.crossed)=0 v(xclock.straight)={vdd} v(chp)={vdd} v(chn)=0
.nodeset v(xclock.next)={vdd} v(xclock.nextf)=0 v(xclock.timer)=0 v(xclock.strobe)=0

.save v(clk) v(vdd) v(dac) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(phi1e) v(q) v(qb) v(srcp) v(srcn) v(chp) v(chn)
.tran 0.5n {cycles*period+10n} 0 10n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt v(clk) v(vdd) v(dac) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(phi1e) v(q) v(qb) v(srcp) v(srcn) v(chp) v(chn)
.endc
.end
