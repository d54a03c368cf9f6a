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

## The second time-out

The CI run of commit aac8733, which held the changes above, was also stopped at its limit, after its heartbeat
had printed 105 minutes of `make test`. The same benches had taken 111.3 minutes on this machine (commit de2d08d),
and a second run of them here, of commit 8e6f85e, was still in its mismatch samples after 115 minutes, so the
machine that a CI run gets moves its time by a fifth or more.

Trials on sdm_rate's deck at tt (30 cycles, each run alone or up to seven side by side, iterations as ngspice
counted them, 48,472 for the deck as it is):

| trial | Newton iterations | note |
|---|---|---|
| chop pin low, the chopper held straight | 44,950 | the chop edges take 7 % |
| int1 from its schematic | 48,177 | the extraction takes under 1 % |
| no forced time points | 44,565 | as in the first trials |
| forced points over the chop edges left out | stopped | 'timestep too small' at 6.46 us, at refp_feed |
| 20 pF on vcm, refp and refn | 48,381 | the pins' kicks cost nothing |
| itl4 = 40 | 48,472 | no time point needed more than ten iterations |
| trtol 14 | 43,449 | the same as a charge tolerance of 200 fC, refused before |
| method=trap | 42,300 | |
| method=trap, no forced time points | 34,461 | |

The matrix load took 76 of the 85 s, and the clock generator holds 76 of the 203 transistors. The one trial with
a real gain that kept the tolerances was the trapezoidal rule. It was run on the 24 mismatch runs and the eight
plain runs of sdm_dc's rows at the four corners (`signoff sim signoff/raksigmadelta.toml sdm_dc --corner
tt,ss_cold,ss_hot,ff_cold --samples 3 --at vin=0.28,-0.28`, the decks of commit aac8733 with `.option
method=trap` in benches/modulator.inc). The run at ff_cold, +0.28 V, sample 2 stopped with 'timestep too small'
at 14.65 us, at vcm_feed, and the last seven runs were then stopped unfinished. The 24 runs that ended met the
rows of sdm_dc; the plain run at ff_cold and -0.28 V, which no row judges, peaked at 0.658 V in the first
integrator. They took 846 to 1,057 CPU-s each with eight side by side, where the gear runs of the CI run of commit
de2d08d had taken 898 to 1,277 s on an earlier day, so no gain showed at 300 cycles. The modulator runs keep gear.

Three changes leave every simulated figure as it was and take runs out of CI:

- model_match at tt read the same 300-cycle run that sdm_dc's plain runs at tt make for density_tt and power; in
  the CI run of commit de2d08d both gave a density of 0.847656 and the same state peaks. model_match now reads
  sdm_dc's record where that run has ended, its post script has judged it, and it simulated the same circuit.
- A planted fault's run made all the block runs of the model again at each corner. Each block run is now recorded
  under a key of its circuit, and the run of a fault takes from the run it plants into each block run whose key
  its patch leaves as it was: the comparator fault takes the amplifiers' curves and the step, and the cmfb2 fault
  the comparator's staircase.
- The unit tests run on one core beside the sign-off.

In the CI run of these changes (commit a05d84c, `.ci/run` on a clean clone, 8 cores) all 49 figures of both
reports, the verdicts and the planted faults' SNDR figures came out as in the CI run of commit de2d08d. model_match
read both of sdm_dc's plain runs at tt, and the two model faults took 12 block runs from the run they plant into.
`make test` took 109.2 minutes and 836 CPU minutes, the faults 414 s against 661 s. The sdm_dc runs took 495 CPU
minutes against 459, so the machine ran about 8 % slower that day and ate most of what the shared runs saved.
The CI time stays on the pending list: on a machine a tenth slower than this one, `make test` would take about
120 minutes.
