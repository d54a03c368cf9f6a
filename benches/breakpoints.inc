* forced time points after each clk rise, the first at clock_rise
* Without them about half of the 300-cycle runs stop with 'timestep too small': a device evaluation gives NaN after
* a long step into the phi1e edge, 3.4 to 6 ns after clk rises, where the comparator and the top-plate switches
* turn on. With breakpoints every 0.5 ns from 1.5 to 7 ns after the edge, eight 300-cycle runs at tt with inputs
* near +-0.28 V all completed, where four of six had stopped without them. The sources drive only their resistors.
vbreak1 break1 0 pulse(0 1 {clock_rise+1.5n} 0.5n 0.5n 0.5n {period})
rbreak1 break1 0 1k
vbreak2 break2 0 pulse(0 1 {clock_rise+3.5n} 0.5n 0.5n 0.5n {period})
rbreak2 break2 0 1k
vbreak3 break3 0 pulse(0 1 {clock_rise+5.5n} 0.5n 0.5n 0.5n {period})
rbreak3 break3 0 1k

* the chop timer and the chop edges, 8 to 27 ns after clk rises over the corners, every 1 ns
vbreak4 break4 0 pulse(0 1 {clock_rise+8n} 1n 1n 1n {period})
rbreak4 break4 0 1k
vbreak5 break5 0 pulse(0 1 {clock_rise+12n} 1n 1n 1n {period})
rbreak5 break5 0 1k
vbreak6 break6 0 pulse(0 1 {clock_rise+16n} 1n 1n 1n {period})
rbreak6 break6 0 1k
vbreak7 break7 0 pulse(0 1 {clock_rise+20n} 1n 1n 1n {period})
rbreak7 break7 0 1k
vbreak8 break8 0 pulse(0 1 {clock_rise+24n} 1n 1n 1n {period})
rbreak8 break8 0 1k

* Halfway points over the chop edges themselves, 12.5 to 19.5 ns after clk rises. Between points 1 ns apart, an
* sdm_dc run at ff_cold (vin +0.28 V, sample 1) stopped with 'timestep too small' at 15.6 ns, as a chop phase fell.
vbreak12 break12 0 pulse(0 1 {clock_rise+12.5n} 1n 1n 1n {period})
rbreak12 break12 0 1k
vbreak13 break13 0 pulse(0 1 {clock_rise+16.5n} 1n 1n 1n {period})
rbreak13 break13 0 1k

* the start of phase 2, 1.5 to 7.5 ns after clk falls, where S4 and the cmfb switches close
vbreak9 break9 0 pulse(0 1 {clock_rise+period/2+1.5n} 0.5n 0.5n 0.5n {period})
rbreak9 break9 0 1k
vbreak10 break10 0 pulse(0 1 {clock_rise+period/2+3.5n} 0.5n 0.5n 0.5n {period})
rbreak10 break10 0 1k
vbreak11 break11 0 pulse(0 1 {clock_rise+period/2+5.5n} 0.5n 0.5n 0.5n {period})
rbreak11 break11 0 1k
