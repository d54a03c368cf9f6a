# Modulator runs past their time-outs

In the CI run of commit 2bf33cb (`.ci/run` on a clean clone, 8 cores) six of the 26 sdm_dc runs passed their
20-minute time-out and one model_match run its 30-minute one, so signoff/raksigmadelta.toml ended with SIGNOFF FAIL
although every row met its limit in the runs that completed. The completed sdm_dc runs took 17.0 to 19.8 CPU
minutes each with eight side by side, against 7.4 to 12.1 minutes in the CI run of commit e1f04d6. On the same
machine sdm_rate at tt took 80.5 CPU-s alone with the code of commit e1f04d6 and 113.4 s with the forced time
points 0.25 ns apart over the comparator's regeneration, so the machine and those points share the rise. Each
planted fault's sndr row, four model_sndr runs side by side, took 875 s against their 15-minute time-out.

A time-out of a run that is bounded by its cycle count only guards against a hung simulator, and the CPU time is
judged by sdm_rate and the CI times on the pending list. The time-outs of sdm_dc, model_match and model_sndr are
now 40, 60 and 30 minutes.
