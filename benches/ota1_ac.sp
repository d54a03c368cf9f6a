ota1_ac: first integrator amplifier, differential and common-mode loop gains with each phase and chop state held
* The first integrator, int1_broken, is written into the run folder by measure/ota1_ac.py from the netlist that
* is signed off (the extraction of int1 once it is drawn), with the loops opened by connectivity. The script also
* supplies the corner's header and the input common-mode offset vicm.
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/dacdrv.spice
.include ../spice/sc2.spice
.include ../spice/ota2.spice
.include ../spice/cmfb2.spice
.param period={1/2.56meg}
.param ramp=1u

* supplies and references, ramped from zero for the clocked run
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvcm vcm_source 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rvcm vcm_source vcm 50
vrefp refp_source 0 dc {vdd/2+0.2} pwl(0 0 {ramp} {vdd/2+0.2})
rrefp refp_source refp 50
vrefn refn_source 0 dc {vdd/2-0.2} pwl(0 0 {ramp} {vdd/2-0.2})
rrefn refn_source refn 50
iibias 0 ibias dc 10u pwl(0 0 {ramp} 10u)
ribias ibias 0 10meg

* clock, with a static part that holds phase 1 for the ac analysis
vclk clk_pulse 0 dc 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
vclk_hold clk_source clk_pulse dc 0
rclk clk_source clk 50

* chopping on
vchop chop_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rchop chop_source chop 1k
.param clock_rise={period/2}
.include breakpoints.inc

* the dac alternates every cycle, so the output steps by 0.2 V each phase 2 and returns
vq q_source 0 dc 0 pulse(0 {vdd} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
vqb qb_source 0 dc {vdd} pulse({vdd} 0 {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
rq q_source q 1k
rqb qb_source qb 1k

* zero differential input, its common mode vicm away from vcm
vinp inp_source 0 dc {vdd/2+vicm} pwl(0 0 {ramp} {vdd/2+vicm})
vinn inn_source 0 dc {vdd/2+vicm} pwl(0 0 {ramp} {vdd/2+vicm})
rinp inp_source inp 1k
rinn inn_source inn 1k

Xbias vdd 0 ibias ibn1 ibn2 ibc vcmi bias
Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen
Xdac vdd 0 phi2 q qb rpp rnp rpn rnn dacdrv

* first integrator, broken at the amplifier outputs and at cmc
vsupply_int1 vdd vdd_int1 0
Xint1 vdd_int1 0 inp inn refp refn vcm vcmi outp outn phi1 phi1b phi1e phi2 phi2e rpp rnp rpn rnn ibn1 chp chn
+ drivep driven cmc_gate cmc_drive vgp vgn stage1p stage1n int1_broken

* second integrator as the load
Xsc2 vdd 0 outp outn refp refn vcmi vg2p vg2n out2p out2n phi1 phi1b phi1e phi2e rpp rnp rpn rnn sc2
Xota2 vdd 0 vg2n vg2p out2p out2n cmc2 ibn2 ota2
Xcmfb2 vdd 0 out2p out2n vcm cmc2 phi1 phi2 ibn2 cmfb2

* injection, differential at the outputs and common mode at cmc
vinjp outp drivep dc 0 ac 0
vinjn outn driven dc 0 ac 0
iinjp 0 drivep dc 0 ac 0
iinjn 0 driven dc 0 ac 0
vinjc cmc_gate cmc_drive dc 0 ac 0
iinjc 0 cmc_drive dc 0 ac 0

* hold paths
* Each floating node is tied to a source through 1e12 H, a short at DC and an open in band. The run
* starts with uic, so the inductors carry no current and stay open through the clocked run.
lh_vgp vgp h_vgp 1e12
vh_vgp h_vgp 0 dc 0
lh_vgn vgn h_vgn 1e12
vh_vgn h_vgn 0 dc 0
lh_outp outp h_outp 1e12
vh_outp h_outp 0 dc 0
lh_outn outn h_outn 1e12
vh_outn h_outn 0 dc 0
lh_cmc_gate cmc_gate h_cmc_gate 1e12
vh_cmc_gate h_cmc_gate 0 dc 0
lh_vg2p vg2p h_vg2p 1e12
vh_vg2p h_vg2p 0 dc 0
lh_vg2n vg2n h_vg2n 1e12
vh_vg2n h_vg2n 0 dc 0
lh_out2p out2p h_out2p 1e12
vh_out2p h_out2p 0 dc 0
lh_out2n out2n h_out2n 1e12
vh_out2n h_out2n 0 dc 0
lh_cmc2 cmc2 h_cmc2 1e12
vh_cmc2 h_cmc2 0 dc 0
* The divider's stored nodes are held as well. Left to itself, its latches made the held operating point fall
* back on a transient one at ss_cold, which now and then returned nothing.
lh_straight xclock.straight h_straight 1e12
vh_straight h_straight 0 dc 0
lh_crossed xclock.crossed h_crossed 1e12
vh_crossed h_crossed 0 dc 0
lh_next xclock.next h_next 1e12
vh_next h_next 0 dc 0
lh_nextf xclock.nextf h_nextf 1e12
vh_nextf h_nextf 0 dc 0
lh_chp chp h_chp 1e12
vh_chp h_chp 0 dc 0
lh_chn chn h_chn 1e12
vh_chn h_chn 0 dc 0

.save v(vdd) v(vcm) v(vgp) v(vgn) v(outp) v(outn) v(drivep) v(driven) v(cmc_gate) v(cmc_drive)
+ v(stage1p) v(stage1n) i(vinjp) i(vinjn) i(vinjc) i(vsupply_int1)
+ v(vg2p) v(vg2n) v(out2p) v(out2n) v(cmc2) v(chp) v(chn)
+ v(xclock.straight) v(xclock.crossed) v(xclock.next) v(xclock.nextf)
.tran 0.5n 6836n 0 1n uic

* A shunt of 1e12 Ohm on every node lets the held operating point converge at ss_cold, where it otherwise
* fails with every stepping method. It moves the loop gain by less than 0.01 dB above 10 Hz.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)[length(time)-1]

* The sweeps start at 100 Hz. Below that the held extraction shows doublets of gate leakage against fF wiring
* capacitors (a 250 deg phase swing between 10 and 40 Hz at tt in phase 2), which the clocked circuit, refreshed
* every 390 ns, never has. The amplifier gain is flat from 10 Hz to past 600 Hz.

* The sixteenth cycle ends phase 1 at 6250 ns and the phase 2 after it at 6445 ns, the seventeenth 390.6 ns
* later. The chopper flips early in each phase 1, so the two cycles hold the two chop states.
foreach cycle 1 2
foreach phase 2 1
  setplot tran1
  if $phase = 1
    if $cycle = 1
      set held_at = 6248n
    else
      set held_at = 6638.6n
    end
    alter vclk_hold dc = $&supply
  else
    if $cycle = 1
      set held_at = 6443n
    else
      set held_at = 6833.6n
    end
    alter vclk_hold dc = 0
  end
  let late = time gt $held_at
  let sample = length(time) - length(time)*mean(late)
  foreach node vgp vgn outp outn cmc_gate vg2p vg2n out2p out2n cmc2 chp chn
    let held = v($node)[sample]
    alter vh_$node dc = $&held
  end
  foreach node straight crossed next nextf
    let held = v(xclock.$node)[sample]
    alter vh_$node dc = $&held
  end

  op
  let outcm = (v(outp)+v(outn))/2
  let vcmv = v(vcm)
  let stage1 = (v(stage1p)+v(stage1n))/2
  let supply_current = i(vsupply_int1)
  let outdiff = v(outp)-v(outn)
  let chpv = v(chp)
  let chnv = v(chn)
  let supplyv = v(vdd)
  wrdata op_p{$phase}_c{$cycle}.txt outcm vcmv stage1 supply_current outdiff chpv chnv supplyv

  * differential loop, voltage then current injected at the amplifier outputs
  alter vinjp acmag = 0.5
  alter vinjn acmag = -0.5
  ac dec 20 100 1g
  let vx = v(drivep)-v(driven)
  let vy = v(outp)-v(outn)
  let vin = v(vgn)-v(vgp)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vy_re = real(vy)
  let vy_im = imag(vy)
  let vin_re = real(vin)
  let vin_im = imag(vin)
  wrdata dm_p{$phase}_c{$cycle}_v.txt vx_re vx_im vy_re vy_im vin_re vin_im
  alter vinjp acmag = 0
  alter vinjn acmag = 0

  alter iinjp acmag = 0.5
  alter iinjn acmag = -0.5
  ac dec 20 100 1g
  let ix = 1+i(vinjp)-i(vinjn)
  let iy = i(vinjn)-i(vinjp)
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata dm_p{$phase}_c{$cycle}_i.txt ix_re ix_im iy_re iy_im
  alter iinjp acmag = 0
  alter iinjn acmag = 0

  * common-mode loop, voltage then current injected at cmc
  alter vinjc acmag = 1
  ac dec 20 100 1g
  let vx = v(cmc_drive)
  let vy = v(cmc_gate)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vy_re = real(vy)
  let vy_im = imag(vy)
  wrdata cm_p{$phase}_c{$cycle}_v.txt vx_re vx_im vy_re vy_im
  alter vinjc acmag = 0

  alter iinjc acmag = 1
  ac dec 20 100 1g
  let ix = 1+i(vinjc)
  let iy = -i(vinjc)
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata cm_p{$phase}_c{$cycle}_i.txt ix_re ix_im iy_re iy_im
  alter iinjc acmag = 0
end
end
.endc
.end
