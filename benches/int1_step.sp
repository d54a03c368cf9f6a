int1_step: first integrator, 0.4 V output step in one phase 2
.include int1_step.inc
.param sign=1 chopstart={period}

.save v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)
.tran 0.2n {cycles*period+long+100n} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)
.endc
.end
