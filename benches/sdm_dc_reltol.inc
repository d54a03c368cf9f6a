* the run of sdm_dc, for the decks of the reltol study, which set their own reltol
.param vin=0.28
.include modulator.inc

.save v(clk) v(bs) v(xdut.chp) v(inp_source) v(inn_source) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(vdd) v(ibias) v(refp) v(refn) v(vcm)
+ i(vmeter_vdd) i(vmeter_ibias) i(vmeter_refp) i(vmeter_refn) i(vmeter_vcm)
.tran 0.5n {300.6*period} 0 10n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata sdm.txt v(clk) v(bs) v(xdut.chp) v(inp_source) v(inn_source) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(vdd) v(ibias) v(refp) v(refn) v(vcm) i(vmeter_vdd) i(vmeter_ibias) i(vmeter_refp) i(vmeter_refn) i(vmeter_vcm)
.endc
