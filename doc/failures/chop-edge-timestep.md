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

The CI run of that change (commit e1f04d6) then stopped in two other sdm_dc runs (tt, vin -0.28 V, and vin
+0.28 V sample 3) at 24.03 and 47.47 us and in model_match at ff_cold, vin -0.28 V, at 70.90 us, and the sine run
stopped at cycle 2519 of 2560. All of these fell 3.3 to 4.3 ns after clk rose, between the forced points 0.5 ns
apart over the comparator's regeneration, with node vcm_feed or vcm in trouble. Points 0.25 ns apart now cover 1.5
to 7 ns after clk rises. In sdm_rate at tt, points from 3.5 to 7 ns changed the Newton
iterations of 30 cycles from 49,242 to 47,553. No CI run of this last change had completed when it was committed, so whether every
modulator run now completes is not shown. The stops are rare, about one in 4,000 cycles with chopping on, and
none was seen in the unchopped release's runs once the 0.5 ns points were in.

In the CI run of that change every sdm_dc run completed, but the comp bench at tt failed its own measurement: its
staircase of 0.025 mV steps read one decision away from the trip points, which the bench refuses. The denser
points had moved the comparator's answer near its trip point by a numerical amount of that size. They now sit in
benches/regeneration_points.inc, which only the long modulator runs (modulator.inc, the sine bench) include, and
the block benches keep the points of breakpoints.inc with which they passed.
