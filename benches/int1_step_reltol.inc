* the single step of int1_step, for the decks of the reltol study, which set their own reltol
.include int1_step.inc
.param sign=1 chopstart={period}

.save v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)
.tran 0.2n {cycles*period+long+100n} 0 1n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk) v(outp) v(outn) v(xdut.xota.x1p) v(xdut.xota.x1n)
.endc
