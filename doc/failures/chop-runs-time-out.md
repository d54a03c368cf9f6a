# Chop runs past their time-out

int1_step in signoff/int1.toml ran its single step and then four steps at reltol 1e-6, one of each sign in each
chop state, each after ten cycles and with a 2 us phase 2. In the CI run that also held the modulator's benches
(load near 13 on 8 cores) every chop run took about 3.3 minutes, and tt and ff_cold passed the bench's 15-minute
time-out in their last run, so int1_settle and chop_leak gave no value there and the configuration failed. The chop
runs now step after four cycles and end 1 us into the long phase 2. The measurement takes the step inside the long
phase, so the walk before it drops out. At tt, with a load near 9, each chop run then took about 50 s, and the
bench printed the same gains in both states (0.99974) and a chop-state difference of 3.0e-7.
