sdm_rate: cpu time of a 30-cycle modulator run
.param vin=0.28
.include modulator.inc

.save v(bs) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.tran 0.5n {30*period} 0 10n

.control
run
rusage trantime tranpoints traniter
let stop_s = time[length(time)-1]
print stop_s
.endc
.end
