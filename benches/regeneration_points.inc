* forced time points 0.25 ns apart from 1.5 to 7 ns after each clk rise, over the comparator's regeneration, for the
* long modulator runs
* With the chopper running, sdm_dc and model_match runs of one CI run and the sine run stopped with 'timestep too
* small' 3.3 to 4.3 ns after clk rose (tt and ff_cold), between the points of breakpoints.inc 0.5 ns apart. The
* block benches keep only breakpoints.inc: with these points the comp bench's 0.025 mV staircase at tt read one
* decision away from its trip points.
vbreak16 break16 0 pulse(0 1 {clock_rise+1.75n} 0.5n 0.5n 0.5n {period})
rbreak16 break16 0 1k
vbreak14 break14 0 pulse(0 1 {clock_rise+3.75n} 0.5n 0.5n 0.5n {period})
rbreak14 break14 0 1k
vbreak15 break15 0 pulse(0 1 {clock_rise+5.75n} 0.5n 0.5n 0.5n {period})
rbreak15 break15 0 1k
