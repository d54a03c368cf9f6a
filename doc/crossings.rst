Corner crossings
================

CI signs the modulator off at four corners (tt, ss_cold, ss_hot and ff_cold). The specification's ranges of
supply (1.08 to 1.32 V), temperature (-20 to 85 C), process and passives allow further combinations, and the
shortest bench of each block is run at five of them as well. These runs are not part of CI. The configuration
benches/crossings.toml includes signoff/raksigmadelta.toml, so every bench and row is the one that CI runs, and
adds the five corners below. The target::

    make crossings

runs::

    signoff sim benches/crossings.toml ota1_ac ota2_ac int1_step comp clkgen sdm_startup bias_dc \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_fast_passives,ff_slow_passives,ff_hot_1v32,ff_hot_1v08 \
        --samples 0 -j 8 --out build/crossings

and the tables below hold the figures that it printed. The OTA1 tables come from the same command with ota1_ac
alone, run on the chopped integrator with its present Miller network at all nine corners. Every other table comes
from the whole target on the first release at the first seven corners, and has not been rerun since. The rows with
an input common-mode sweep (vicm at -50 and +50 mV) run it at every corner. Each run's deck and log stay under
build/crossings/spec/, and build/crossings/spec/values.csv holds every judged figure.

The first integrator int1 is simulated from its extraction (the drawn layout, extracted by Magic, its fingers
folded), as in CI, wherever a bench holds it: ota1_ac, int1_step, clkgen and sdm_startup. Every other cell, and
every figure of ota2_ac, comp and bias_dc, comes from the schematic. ``make crossings`` draws and extracts int1
first.

Corners
-------

================== ======= ====== ===== ========================
Corner             Process Supply Temp  Passives (res, cap, hbt)
================== ======= ====== ===== ========================
tt                 tt      1.20 V 27 C  typical
ss_cold            ss      1.08 V -20 C wcs
ss_hot             ss      1.08 V 85 C  wcs
ff_cold            ff      1.32 V -20 C bcs
ff_hot_low         ff      1.08 V 85 C  typical
ss_fast_passives   ss      1.08 V -20 C bcs
ff_slow_passives   ff      1.32 V -20 C wcs
ff_hot_1v32        ff      1.32 V 85 C  bcs
ff_hot_1v08        ff      1.08 V 85 C  bcs
================== ======= ====== ===== ========================

The first four are the CI corners. signoff/int1.toml also holds OTA1's gain and phase margin to their limits at
the last two (rows ota1_gain_hot and ota1_pm_hot, ff_cold taken to 85 C at both supplies). The temperature of each crossing is chosen as follows.

ff_hot_low (85 C)
   Thresholds fall with temperature, so the fast process at 85 C has the lowest thresholds of the ranges, while
   the mobility falls as well. The first-stage output level of both amplifiers, which is the gate of the
   second-stage drivers, is then at its lowest (0.35 V), and the leakage into the held capacitor-only nodes at
   its highest. The supply is held at 1.08 V so that the fast transistors also meet the least headroom.

ss_fast_passives (-20 C)
   The slow thresholds are highest at -20 C, and at 1.08 V this is where the transistors are slowest and have
   the least headroom (ss_cold resolves later than ss_hot, 1.61 against 1.31 ns). Bcs passives give the
   shortest RC delays in the clock generator and the smallest capacitors in the loops, so the slowest gates
   meet the fastest passive time constants.

ff_slow_passives (-20 C)
   The fast process at -20 C and 1.32 V has the highest mobility and gate drive of the ranges, so the
   transistors are at their fastest. Wcs passives give the longest RC delays and the largest compensation,
   sampling and sense capacitors, which is the reverse of ss_fast_passives.

ff_hot_1v32 and ff_hot_1v08 (85 C)
   Fast transistors at 85 C with their own best-case passives, at both ends of the supply. The Miller capacitor,
   its resistor and the loads are at their smallest while the second pole of OTA1 is at its lowest, so OTA1's
   phase margin is least there.

Limits
------

========================== ============== ============================================================
Figure                     Limit          Row
========================== ============== ============================================================
ota1_ac.gain_db            60 dB or more  ota1_gain (specification), ota1_gain_icm (project, vicm)
ota1_ac.pm_deg             60 deg or more ota1_pm (specification), ota1_pm_icm (project, vicm)
ota1_ac.cm_pm_deg          45 deg or more ota1_cm_pm (specification)
ota2_ac.pm_deg             60 deg or more ota2_pm (specification)
ota2_ac.cm_pm_deg          45 deg or more ota2_cm_pm (specification)
int1_step.settle_ns        160 ns or less int1_settle (specification), int1_settle_icm (project, vicm)
comp.resolve_ns            8 ns or less   comp_resolve (specification)
comp.hysteresis_mv         -0.3 to 0.3 mV comp_hysteresis (project)
clkgen.nonoverlap_ns       1 to 5 ns      clock_nonoverlap (project)
clkgen.early_ns            0.5 ns or more clock_early (project)
clkgen.edge_ns             1 ns or less   clock_edge (project)
clkgen.phase2_ns           185 ns or more clock_phase2 (project)
sdm_startup.startup_cycles 20 or less     startup (specification)
========================== ============== ============================================================

The specification's rows are those of signoff/raksigmadelta.limits.toml, and the project's rows those of
signoff/raksigmadelta.toml. The gain of OTA2, the bias currents and vcmi have no row. They are listed below for
the reader.

Results
-------

In the first release's run every figure met its limit at all seven corners, with and without the input
common-mode offsets, and no block stopped working at a crossing. On the chopped integrator with its first Miller
network (Cc 1.2 pF, Rz 5.8 kOhm), ota1_ac read pm_deg 58.72 deg at ff_hot_1v08 and 58.79 deg at ff_hot_1v32
(doc/failures/ota1-phase-margin-hot.md). Both cases were kept as the rows ota1_gain_hot and ota1_pm_hot of
signoff/int1.toml, and the Miller network is now Cc 1.4 pF with Rz 4.75 kOhm.

With it, the crossings set the worst value of every OTA1 row but one: ota1_pm 63.0 deg, ota1_pm_icm 62.8 deg,
ota1_gain 71.8 dB and ota1_gain_icm 70.4 dB, all at ff_hot_1v08. ota1_cm_pm is lowest at ff_slow_passives
(70.5 deg). The smallest margin to a limit is that of ota1_pm_icm at ff_hot_1v08 (2.8 deg). OTA1 drives a 1 pF
load across its outputs, which holds the integrator swing near its settled states, and the extracted output wiring
adds to it, so its margin sits below that of OTA2. The gain of OTA2, which has no row, is lowest at ff_hot_low
(67.7 dB) in the first release's run.

OTA1 (ota1_ac)
~~~~~~~~~~~~~~

Loop gains with each phase and chop state held, vicm = 0, on the extraction of int1. pm_deg is the lowest of the
four held states, pm_p1_deg and pm_p2_deg the lower of the two chop states in each phase, stage1_v the first-stage
output level, and current_ua the supply current of the whole first integrator.

================== ======= ======= ========= ========= ========= ======== ==========
Corner             gain_db pm_deg  cm_pm_deg pm_p1_deg pm_p2_deg stage1_v current_ua
================== ======= ======= ========= ========= ========= ======== ==========
tt                 75.3    69.7    74.2      69.7      75.1      0.396    236.1
ss_cold            75.2    74.9    70.9      74.9      80.2      0.444    225.7
ss_hot             72.8    69.9    78.8      69.9      74.9      0.424    231.3
ff_cold            77.1    68.2    70.8      68.2      74.3      0.366    241.2
ff_hot_low         72.1    66.5    80.4      66.5      72.2      0.343    238.8
ss_fast_passives   74.4    67.9    71.3      67.9      73.7      0.445    225.8
ff_slow_passives   77.9    74.7    70.5      74.7      80.8      0.366    241.2
ff_hot_1v32        74.4    63.2    80.0      63.2      69.3      0.345    244.4
ff_hot_1v08        71.8    63.0    80.9      63.0      69.2      0.343    238.8
================== ======= ======= ========= ========= ========= ======== ==========

With the input common mode at vcm - 50 mV and vcm + 50 mV:

================== ================ ================ =============== ===============
Corner             gain_db (-50 mV) gain_db (+50 mV) pm_deg (-50 mV) pm_deg (+50 mV)
================== ================ ================ =============== ===============
tt                 75.9             74.5             69.5            69.8
ss_cold            75.8             74.3             74.6            75.2
ss_hot             73.5             71.6             69.7            70.1
ff_cold            77.6             76.4             68.1            68.3
ff_hot_low         73.0             70.8             66.3            66.7
ss_fast_passives   75.0             73.5             67.5            68.1
ff_slow_passives   78.4             77.1             74.5            74.8
ff_hot_1v32        75.0             73.7             63.1            63.3
ff_hot_1v08        72.6             70.5             62.8            63.2
================== ================ ================ =============== ===============

OTA2 (ota2_ac)
~~~~~~~~~~~~~~

================== ======= ======= ========= ========= ========= ======== ==========
Corner             gain_db pm_deg  cm_pm_deg pm_p1_deg pm_p2_deg stage1_v current_ua
================== ======= ======= ========= ========= ========= ======== ==========
tt                 70.7    71.2    66.0      71.2      77.4      0.412    33.3
ss_cold            70.9    79.4    60.5      79.4      82.8      0.467    32.0
ss_hot             68.0    72.0    68.6      72.0      77.4      0.445    32.6
ff_cold            72.5    69.7    64.2      69.7      76.7      0.378    34.1
ff_hot_low         67.7    67.7    70.4      67.7      74.7      0.353    33.7
ss_fast_passives   69.9    70.7    61.8      70.7      76.1      0.467    31.9
ff_slow_passives   73.5    78.3    62.3      78.3      83.7      0.378    34.0
================== ======= ======= ========= ========= ========= ======== ==========

First integrator (int1_step)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Settling of a 0.4 V differential step to 0.1 %, in ns, on the extraction of int1, and the first-stage output
level of OTA1 at the end of the run (vicm = 0).

================== ======== =========== =========== ========
Corner             vicm = 0 vicm -50 mV vicm +50 mV stage1_v
================== ======== =========== =========== ========
tt                 63.3     74.1        63.8        0.396
ss_cold            106.0    106.2       106.0       0.445
ss_hot             104.9    106.0       103.8       0.424
ff_cold            63.0     64.0        61.9        0.367
ff_hot_low         99.4     99.5        99.6        0.343
ss_fast_passives   78.0     79.0        77.1        0.445
ff_slow_passives   99.7     99.6        99.9        0.367
================== ======== =========== =========== ========

Comparator (comp)
~~~~~~~~~~~~~~~~~

The hysteresis is below the 0.025 mV step of the bench's input ramp at every corner.

================== ========== =============
Corner             resolve_ns hysteresis_mv
================== ========== =============
tt                 0.72       0.0005
ss_cold            1.61       0.0008
ss_hot             1.31       0.0007
ff_cold            0.44       0.0004
ff_hot_low         0.72       0.0005
ss_fast_passives   1.54       0.0006
ff_slow_passives   0.46       0.0005
================== ========== =============

Clock generator and DAC drive (clkgen)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock drives the extraction of int1 and the schematics of the other switch gates.

================== ============= ======== ======= ========= ==============
Corner             nonoverlap_ns early_ns edge_ns phase2_ns clock_power_uw
================== ============= ======== ======= ========= ==============
tt                 2.04          1.05     0.40    191.7     2.61
ss_cold            2.98          1.60     0.66    189.8     2.10
ss_hot             2.78          1.51     0.73    190.1     2.14
ff_cold            1.55          0.76     0.28    192.7     3.20
ff_hot_low         2.03          1.03     0.47    191.7     2.26
ss_fast_passives   2.18          1.25     0.67    190.9     1.91
ff_slow_passives   2.15          1.02     0.29    191.8     3.60
================== ============= ======== ======= ========= ==============

The shortest non-overlap and early times stay at ff_cold, where fast gates meet fast passives.

Modulator start-up (sdm_startup)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

stage1_int2_v is the first-stage output level of OTA2 at the end of the run. The level of OTA1 is read by
int1_step, where int1 is the top instance.

================== ============== =============
Corner             startup_cycles stage1_int2_v
================== ============== =============
tt                 11             0.412
ss_cold            16             0.467
ss_hot             14             0.445
ff_cold            9              0.378
ff_hot_low         10             0.353
ss_fast_passives   14             0.467
ff_slow_passives   10             0.378
================== ============== =============

Bias (bias_dc)
~~~~~~~~~~~~~~

The mirrors hold no passive device and vcmi is the ratio of four equal resistors, so the crossings with other
passives repeat ss_cold and ff_cold exactly. Both currents stay within 2.2 % of 10 uA and 2.5 uA, and vcmi is
vdd/4.

================== ======= ======= ======= =======
Corner             ibn1_ua ibn2_ua vcmi_v  ibias_v
================== ======= ======= ======= =======
tt                 10.18   2.545   0.300   0.350
ss_cold            10.08   2.519   0.270   0.411
ss_hot             10.13   2.532   0.270   0.371
ff_cold            10.22   2.554   0.330   0.325
ff_hot_low         10.20   2.549   0.270   0.284
ss_fast_passives   10.08   2.519   0.270   0.411
ff_slow_passives   10.22   2.554   0.330   0.325
================== ======= ======= ======= =======
