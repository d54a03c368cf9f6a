Transient tolerance
===================

The [spice] options of signoff/raksigmadelta.toml and signoff/int1.toml set method=gear and reltol=1e-4 for every
simulation. The 300-cycle modulator runs, the 26 runs of sdm_dc and the
300-cycle run of model_match, which takes the same deck, hold most of the CPU time of CI. A relative tolerance of
1e-3 shortens them. A bench is moved to 1e-3 only where every figure at 1e-3 agrees with its value at 1e-4 within
the figure's resolution at every corner, and where no run at 1e-3 stops with "timestep too small". This section
compares sdm_dc and int1_step at both tolerances. Neither bench meets the condition, so both stay at 1e-4.

Runs
----

The configuration benches/reltol.toml includes signoff/raksigmadelta.toml, so every cell, corner, seed and option
is the one that CI uses, and adds the benches below. Each deck takes its circuit, saves, transient and record from
one shared include (benches/sdm_dc_reltol.inc, which repeats the run of benches/sdm_dc.sp, or
benches/int1_step_reltol.inc, which repeats benches/int1_step.sp and logs the CPU time) and adds only its
``.option reltol``. That line follows signoff's header in the simulated deck and overrides the header's reltol.

==================== =============================== ========================================= ======================
bench                deck                            reltol                                    post
==================== =============================== ========================================= ======================
sdm_dc_reltol_1e4    benches/sdm_dc_reltol_1e4.sp    1e-4                                      measure.modulator
sdm_dc_reltol_1e3    benches/sdm_dc_reltol_1e3.sp    1e-3                                      measure.modulator
int1_step_reltol_1e4 benches/int1_step_reltol_1e4.sp 1e-4                                      measure.settle
int1_step_reltol_1e3 benches/int1_step_reltol_1e3.sp 1e-3                                      measure.settle
int1_chop_reltol_1e6 benches/int1_chop.sp            1e-4 for the single step, 1e-6 for the    measure.settle --chop
                                                     chop steps, as in signoff/int1.toml
int1_chop_reltol_1e3 benches/int1_chop_reltol_1e3.sp 1e-3 for the single step and the chop      measure.settle --chop
                                                     steps
==================== =============================== ========================================= ======================

sdm_dc_reltol_1e4 simulates the deck of sdm_dc unchanged, with its reltol stated. At tt and vin = -0.28 V both
benches printed the same figures to the last digit, the CPU time aside (``signoff sim benches/reltol.toml sdm_dc
sdm_dc_reltol_1e4 --corner tt --samples 0 --at vin=-0.28``, the decks of commit f4fb9d4).

The target::

    make reltol

draws and extracts int1 and runs::

    signoff sim benches/reltol.toml int1_step_reltol_1e4 int1_step_reltol_1e3 int1_chop_reltol_1e6 \
        int1_chop_reltol_1e3 --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 --out build/reltol/int1
    signoff sim benches/reltol.toml sdm_dc_reltol_1e4 sdm_dc_reltol_1e3 \
        --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at vin=0.28,-0.28 -j 4 --out build/reltol/sdm
    signoff sim benches/reltol.toml sdm_dc_reltol_1e3 \
        --corner tt,ss_cold,ss_hot,ff_cold --samples 3 --at vin=0.28,-0.28 -j 4 --out build/reltol/samples

Each command is run even when an earlier one has a stopped run, and the target fails at the end when any run
stopped. It is never run by CI. Every figure below comes from one run of ``make reltol`` on commit 164c87f, as each
run's post script printed it (post.log under build/reltol/), and comes from transistors with int1 extracted: int1
is simulated from Magic's extraction of the drawn layout with its fingers folded, and every other cell from its
schematic. The first two commands run without mismatch (sample 0). The third runs the three mismatch samples of the
density rows, whose seeds are those of CI. The run ended with exit status 2, because runs stopped.

The decks of commit 164c87f ran each chop step after ten cycles with a 2 us phase 2. They came before the
three-stage chop timer and had none of the forced time points that now lie at the start of phase 2 and halfway
over the chop edges. The chop steps now start after four cycles and end 1 us into
the long phase 2, and this study has not been rerun on them.

Resolution
----------

A figure at 1e-3 agrees with its value at 1e-4 when the two differ by no more than the resolution below.

=================================== ================================= =================================================
figure                              resolution                        basis
=================================== ================================= =================================================
density                             0.0039                            one decision in the 256 judged cycles
coefficient1, coefficient2          the fit's standard error          coefficient1_error and coefficient2_error, the
                                                                      larger of the two runs
swing1_v, swing2_v, swing1_state_v, 1 mV                              the precision to which the swing rows are
swing2_state_v                                                        reported
power_mw                            0.001 mW                          the precision to which the power row is reported
settle_ns                           2 ns                              ten of int1_step's 0.2 ns output steps
chop_delta                          2e-5                              the accuracy that the measurement's tests hold
=================================== ================================= =================================================

coefficient1 and coefficient2 are the least-squares slopes of V1[n+1] - V1[n] against x - y[n] Vref and of
V2[n+1] - V2[n] against V1[n] - y[n] Vref, with an intercept, over the judged cycles (Vref = 0.4 V, nominal 0.5).
Each state is read 2 ns before the falling clock edge that ends its phase 1, where V2 is held for the comparator
and int2 has sampled V1. decisions_against_v2 counts the judged cycles whose decision disagrees with the sign of
that V2, and decision_against_v2_max_mv gives the largest magnitude of V2 among them. Without mismatch the
comparator has no offset to explain such a decision.

Modulator without mismatch
--------------------------

Four of the eight runs at 1e-3 stopped, all four at ss_cold and ff_cold, and two of the eight at 1e-4 (see
Stopped runs). The tables hold the four pairs in which both runs completed. Δ is the value at 1e-3 less the value at
1e-4, the density's in decisions, and the coefficients' Δ and standard errors in units of 1e-5.

Ones density and integrator coefficients:

====== ====== ====== = ======== ======== ==== === ==== ======== ======== ==== === ====
run           density  coefficient1                    coefficient2
------------- -------- ------------------------------- -------------------------------
corner vin, V 1e-4   Δ 1e-4     1e-3     Δ    SE  Δ/SE 1e-4     1e-3     Δ    SE  Δ/SE
====== ====== ====== = ======== ======== ==== === ==== ======== ======== ==== === ====
tt     +0.28  0.8516 0 0.500853 0.500896 +4.3 4.7 0.9  0.499565 0.499628 +6.3 0.7 9.0
tt     -0.28  0.1484 0 0.500866 0.500883 +1.7 5.2 0.3  0.499567 0.499624 +5.7 0.7 7.9
ss_hot +0.28  0.8477 0 0.499692 0.499712 +2.0 1.6 1.2  0.499531 0.499543 +1.2 0.6 1.9
ss_hot -0.28  0.1523 0 0.499733 0.499708 -2.5 1.3 1.9  0.499531 0.499543 +1.2 0.5 2.3
====== ====== ====== = ======== ======== ==== === ==== ======== ======== ==== === ====

Integrator swings in V, with Δ in mV:

====== ====== ===== ===== ===== ===== ===== ====== ===== ===== ===== ===== ===== ======
run           swing1_v          swing2_v           swing1_state_v    swing2_state_v
------------- ----------------- ------------------ ----------------- ------------------
corner vin, V 1e-4  1e-3  Δ     1e-4  1e-3  Δ      1e-4  1e-3  Δ     1e-4  1e-3  Δ
====== ====== ===== ===== ===== ===== ===== ====== ===== ===== ===== ===== ===== ======
tt     +0.28  0.578 0.579 +1.6  0.443 0.461 +17.4  0.552 0.553 +1.7  0.419 0.435 +16.0
tt     -0.28  0.592 0.678 +86.2 0.468 0.737 +269.8 0.566 0.652 +86.5 0.442 0.699 +256.8
ss_hot +0.28  0.586 0.586 +0.7  0.454 0.453 -0.8   0.562 0.563 +1.4  0.435 0.434 -0.8
ss_hot -0.28  0.574 0.559 -15.5 0.449 0.414 -34.8  0.550 0.535 -15.1 0.430 0.396 -33.2
====== ====== ===== ===== ===== ===== ===== ====== ===== ===== ===== ===== ===== ======

Power and decisions:

====== ====== ====== ====== ====== ==== =============== ==========================
run           power_mw             decisions_against_v2 decision_against_v2_max_mv
------------- -------------------- -------------------- --------------------------
corner vin, V 1e-4   1e-3   Δ, uW  1e-4 1e-3            1e-3
====== ====== ====== ====== ====== ==== =============== ==========================
tt     +0.28  0.3402 0.3402 -0.006 0    3               5.7
tt     -0.28  0.3402 0.3402 -0.010 0    8               9.8
ss_hot +0.28  0.2996 0.2996 -0.004 0    0               0
ss_hot -0.28  0.2996 0.2996 +0.002 0    0               0
====== ====== ====== ====== ====== ==== =============== ==========================

At the two corners where both runs completed, the density and the power agree. coefficient1 agrees at tt and lies
1.2 and 1.9 standard errors apart at ss_hot. coefficient2 disagrees everywhere, by 1.9 to 9 standard errors, and at
tt by 6e-5. The swings disagree in three of the four pairs, by up to 0.27 V. At tt and -0.28 V the run at 1e-3
puts swing2_v at 0.737 V, over the specification's limit of 0.68 V, where the run at 1e-4 reads 0.468 V.

At tt the comparator at 1e-3 decided against the sign of V2 in 3 and 8 of the 256 judged cycles, with V2 as large
as 9.8 mV, while at 1e-4 every decision followed the sign of V2. These wrong decisions send the loop on another
path, which explains the swings at tt. At ss_hot every decision follows V2 at both tolerances, and the swings
still differ by up to 35 mV at -0.28 V, since a small difference in the states changes the sequence of decisions.
The swing peaks of a DC input follow the path of the loop, so they can move by tens of mV while the density holds.

Modulator with mismatch
-----------------------

Of the 24 runs at 1e-3 with the three mismatch samples, 16 stopped with "timestep too small": every run at tt and
ff_cold, two of three at ss_cold and +0.28 V, one of three at ss_cold and -0.28 V, and one of three at ss_hot and
-0.28 V. CI runs the same 24 at 1e-4.

======= ====== =============== =============== ===============
corner  vin, V sample 1        sample 2        sample 3
======= ====== =============== =============== ===============
tt      +0.28  stopped 88.5 us stopped 88.7 us stopped 42.2 us
tt      -0.28  stopped 86.5 us stopped 5.9 us  stopped 7.0 us
ss_cold +0.28  completed       stopped 22.3 us stopped 39.9 us
ss_cold -0.28  stopped 6.3 us  completed       completed
ss_hot  +0.28  completed       completed       completed
ss_hot  -0.28  completed       stopped 6.3 us  completed
ff_cold +0.28  stopped 59.8 us stopped 3.9 us  stopped 4.9 us
ff_cold -0.28  stopped 48.6 us stopped 2.3 us  stopped 11.3 us
======= ====== =============== =============== ===============

Stopped runs
------------

==================== ======= ====== ====== ============================================================================
bench                corner  vin, V sample stop
==================== ======= ====== ====== ============================================================================
sdm_dc_reltol_1e4    ss_cold +0.28  0      operating point failed ("Transient op failed, timestep too small")
sdm_dc_reltol_1e4    ff_cold +0.28  0      timestep too small at 22.7 us, 2.6 ns after clk falls
sdm_dc_reltol_1e3    ss_cold +0.28  0      timestep too small at 70.1 us, 21.2 ns after clk rises
sdm_dc_reltol_1e3    ss_cold -0.28  0      timestep too small at 28.1 us, 5.7 ns after clk falls
sdm_dc_reltol_1e3    ff_cold +0.28  0      timestep too small at 41.8 us, 2.7 ns after clk falls
sdm_dc_reltol_1e3    ff_cold -0.28  0      timestep too small at 11.3 us, 2.7 ns after clk falls
sdm_dc_reltol_1e3    ..      ..     1 to 3 timestep too small in 16 of 24 runs (Modulator with mismatch)
int1_chop_reltol_1e3 ff_cold ..     0      timestep too small at 3.13 us, 2.4 ns after clk falls, chop state a, step up
==================== ======= ====== ====== ============================================================================

ngspice names the node of the vcm pin (vcm_feed in sdm_dc, between its 50 Ohm feed and its ammeter, and vcm in
int1_chop) as the troubled node in every stop but one, which names xdut.phi2. Of the 22 stops in a transient, 17
fall 2.4 to 7.2 ns after clk falls, at the start of phase 2, where benches/breakpoints.inc forces no time points,
and 5 fall 3.3 to 21.2 ns after clk rises. Sample 0 is not among the runs of CI at ss_cold and ff_cold, so the two
stops at 1e-4 do not reach CI, but they show that the 300-cycle run is not robust at 1e-4 either.

First integrator
----------------

int1_step's single step completed at every corner at both tolerances. The chop steps ran at 1e-6 in
int1_chop_reltol_1e6 and at 1e-3 in int1_chop_reltol_1e3, whose run at ff_cold stopped in its first chop step. Δ is
the value at 1e-3 less the reference, and chop_delta is given in units of 1e-6.

======= ====== ====== ===== ==== ======= =====
run     settle_ns           chop_delta, 1e-6
------- ------------------- ------------------
corner  1e-4   1e-3   Δ     1e-6 1e-3    Δ
======= ====== ====== ===== ==== ======= =====
tt      94.23  94.19  -0.04 0.33 0.91    +0.58
ss_cold 119.29 119.28 -0.01 0.42 1.32    +0.90
ss_hot  112.66 112.69 +0.03 0.27 0.54    +0.28
ff_cold 77.09  77.09  -0.00 0.41 stopped ..
======= ====== ====== ===== ==== ======= =====

settle_ns agrees within 0.04 ns at every corner, and chop_delta within 1e-6 where its run completed, both far
inside their resolution.

CPU time
--------

The CPU time is that of the transient (ngspice's rusage trantime, cpu_min for sdm_dc). Four runs went side by side
on 8 cores that other work shared, so a single run's time depends on the load of the machine, and the ratio
between the tolerances is the figure to read.

======= ====== ========= ========= =====
run            sdm_dc, CPU minutes ratio
-------------- ------------------- -----
corner  vin, V 1e-4      1e-3      ..
======= ====== ========= ========= =====
tt      +0.28  8.38      4.76      1.76
tt      -0.28  7.83      4.82      1.62
ss_cold +0.28  op failed stopped   ..
ss_cold -0.28  7.63      stopped   ..
ss_hot  +0.28  7.33      4.76      1.54
ss_hot  -0.28  7.49      4.64      1.61
ff_cold +0.28  stopped   stopped   ..
ff_cold -0.28  9.30      stopped   ..
======= ====== ========= ========= =====

A 300-cycle run took 7.3 to 9.3 CPU minutes at 1e-4 and 4.6 to 4.8 at 1e-3, 1.5 to 1.8 times less. The eight
mismatch runs that completed at 1e-3 took 4.4 to 5.4 minutes. int1_step's single step took 33.5 to 41.9 CPU s at
1e-4 and 25.2 to 31.2 s at 1e-3.

Conclusion
----------

sdm_dc stays at reltol 1e-4, and so does the 300-cycle run of model_match, which takes the same deck. At 1e-3, 20
of its 32 runs at the four corners stopped with "timestep too small", every run at ff_cold among them, and of the
figures that could be compared only the density, the power and, at tt, coefficient1 agree within their
resolution. coefficient2 and the swings do not, and the comparator decides against the sign of V2 at tt by up to
9.8 mV.

int1_step's settling agrees within 0.04 ns at every corner at 1e-3, and chop_delta within 1e-6 at three corners.
The same circuit stopped at ff_cold at 1e-3, in a chop step that differs from the single step only in the chop
phase, and the single step gains only about a quarter of its half-minute run. int1_step therefore stays at 1e-4 as
well.
