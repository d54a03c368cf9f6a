# Modulator runs stopped at a chop edge

With chopping on, two modulator runs stopped with 'timestep too small' 15.6 ns after clk rose, as a chop phase
fell: sdm_dc at ff_cold, vin +0.28 V, sample 1, at 24.43 us (node vcm_feed) in the CI run, and `make sine` at tt in
cycle 501 (node vcm). Both instants lay between two of the forced time points that stood 1 ns apart over the chop
timer and the chop edges. An earlier sine run, made before the forced points at the start of phase 2 were added,
had stopped there at 436.9 us.

breakpoints.inc now adds points halfway between those over the chop edges themselves, 12.5 to 19.5 ns after clk
rises, and the sine bench adds them over the rest of the timer's window as well. The sdm_dc run at ff_cold,
vin +0.28 V, sample 1 then completed (swing1 0.564 V, chop_missed 0). The added points cost about 13 % more Newton
iterations in sdm_rate at tt.
