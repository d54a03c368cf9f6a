ota2_ac: second integrator amplifier, differential and common-mode loop gains with each phase held
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/dacdrv.spice
.include ../spice/sc2.spice
.include ../spice/ota2.spice
.include ../spice/cmfb2.spice
.include ../spice/comparator.spice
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

* the dac alternates every cycle, so the output steps by 0.2 V each phase 2 and returns
vq q_source 0 dc 0 pulse(0 {vdd} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
vqb qb_source 0 dc {vdd} pulse({vdd} 0 {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
rq q_source q 1k
rqb qb_source qb 1k

* zero differential input, in place of v1
vinp inp_source 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
vinn inn_source 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

Xbias vdd 0 ibias ibn1 ibn2 ibc vcmi bias
rchop vdd chop 1k
Xclock vdd 0 clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn clkgen
Xdac vdd 0 phi2 q qb rpp rnp rpn rnn dacdrv

* second integrator from its leaves, broken at the amplifier outputs and at cmc
Xsc vdd 0 inp inn refp refn vcmi vgp vgn outp outn phi1 phi1b phi1e phi2e rpp rnp rpn rnn sc2
vsupply_ota vdd vdd_ota 0
Xota vdd_ota 0 vgn vgp drivep driven cmc_gate ibn2 ota2
Xcmfb vdd 0 outp outn vcm cmc_drive phi1 phi2 ibn2 cmfb2

* the comparator as the load
Xcomparator vdd 0 outp outn phi1e bs bsb comparator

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

.save v(vdd) v(vcm) v(vgp) v(vgn) v(outp) v(outn) v(drivep) v(driven) v(cmc_gate) v(cmc_drive)
+ v(xota.x1p) v(xota.x1n) i(vinjp) i(vinjn) i(vinjc) i(vsupply_ota)
.tran 0.5n 6445n 0 1n uic

* A shunt of 1e12 Ohm on every node lets the held operating point converge at ss_cold, where it otherwise
* fails with every stepping method. It moves the loop gain by less than 0.01 dB above 10 Hz.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)[length(time)-1]

* the sixteenth cycle ends phase 1 at 6250 ns and the phase 2 after it at 6445 ns
foreach phase 2 1
  setplot tran1
  if $phase = 1
    set held_at = 6248n
    alter vclk_hold dc = $&supply
  else
    set held_at = 6443n
    alter vclk_hold dc = 0
  end
  let late = time gt $held_at
  let sample = length(time) - length(time)*mean(late)
  foreach node vgp vgn outp outn cmc_gate
    let held = v($node)[sample]
    alter vh_$node dc = $&held
  end

  op
  let outcm = (v(outp)+v(outn))/2
  let vcmv = v(vcm)
  let stage1 = (v(xota.x1p)+v(xota.x1n))/2
  let supply_current = i(vsupply_ota)
  let outdiff = v(outp)-v(outn)
  wrdata op_p{$phase}.txt outcm vcmv stage1 supply_current outdiff

  * differential loop, voltage then current injected at the amplifier outputs
  alter vinjp acmag = 0.5
  alter vinjn acmag = -0.5
  ac dec 20 10 1g
  let vx = v(drivep)-v(driven)
  let vy = v(outp)-v(outn)
  let vin = v(vgn)-v(vgp)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vy_re = real(vy)
  let vy_im = imag(vy)
  let vin_re = real(vin)
  let vin_im = imag(vin)
  wrdata dm_p{$phase}_v.txt vx_re vx_im vy_re vy_im vin_re vin_im
  alter vinjp acmag = 0
  alter vinjn acmag = 0

  alter iinjp acmag = 0.5
  alter iinjn acmag = -0.5
  ac dec 20 10 1g
  let ix = 1+i(vinjp)-i(vinjn)
  let iy = i(vinjn)-i(vinjp)
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata dm_p{$phase}_i.txt ix_re ix_im iy_re iy_im
  alter iinjp acmag = 0
  alter iinjn acmag = 0

  * common-mode loop, voltage then current injected at cmc
  alter vinjc acmag = 1
  ac dec 20 10 1g
  let vx = v(cmc_drive)
  let vy = v(cmc_gate)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vy_re = real(vy)
  let vy_im = imag(vy)
  wrdata cm_p{$phase}_v.txt vx_re vx_im vy_re vy_im
  alter vinjc acmag = 0

  alter iinjc acmag = 1
  ac dec 20 10 1g
  let ix = 1+i(vinjc)
  let iy = -i(vinjc)
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata cm_p{$phase}_i.txt ix_re ix_im iy_re iy_im
  alter iinjc acmag = 0
end
.endc
.end
