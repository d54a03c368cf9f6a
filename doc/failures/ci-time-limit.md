# CI past its time limit

The CI run of commit a636e6d was stopped after 120 minutes, during `make signoff`, where the CI run of commit
9fbe405 had passed in 4,063 s with the same benches. The circuit change between them was not the cause: side by
side on one machine, sdm_dc at tt, vin +0.28 V took 17.9 CPU minutes with the Miller network of commit 2bf33cb and
17.6 minutes with the one before it. In the CI run of commit 2bf33cb `make test` took 1,008 CPU minutes and
138.8 minutes with eight runs side by side, most of it in the 34 modulator runs of 300 cycles (26 of sdm_dc, 8
of model_match), so the time of a CI run follows the speed of the machine it gets.

A profile of sdm_rate at tt put 66 % of the CPU time in the evaluation of PSP103, about 1,600 Newton iterations
a cycle over 203 transistors. Without any forced time point a run took fewer time points (210 a cycle against 425)
but as many iterations (44,565 against 48,472 in 30 cycles), since each clock edge then costs more iterations and
rejected steps. Looser tolerances gained little: abstol 1e-9 took 6 % off the iterations, reltol 3e-4 16 %, and
the reltol study had already shown that the comparator's decisions move at 1e-3. The modulator runs keep their
settings.

The model benches made the same block runs three times a corner, once in each model_match run and once in
model_sndr, about 8 CPU minutes each, the comparator's wide staircase taking half. They now share them: the first
bench of a corner makes the block runs and records them in the run's spec folder, keyed by the corner's header,
the netlist and the temperature, and the others read that record. Of the two model_match runs of a corner, the
one at -0.28 V runs its transistors first, so that it finds the record made by the other. The staircase also
takes the modulator runs' charge tolerance of 100 fC, which took a third off its Newton iterations. At tt the
comparator's offset and hysteresis then moved by 1e-4 and 1e-3 mV, and sndr by 0.002 dB (80.9248 dB against
80.9226 dB).

In the CI run of these changes (commit de2d08d, `.ci/run` on a clean clone, 8 cores) `make test` took 111.3
minutes and 828 CPU minutes, with the 26 sdm_dc runs at 15.0 to 21.3 CPU minutes each and the faults at 661 s
against 900 s before. That keeps within the limit by 9 minutes on this machine, not on a slower one, so the CI
time stays on the pending list.
