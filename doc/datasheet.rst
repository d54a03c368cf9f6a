raksigmadelta datasheet
=======================

raksigmadelta is a second-order switched-capacitor sigma-delta modulator for the acoustic front end of a
wearable health patch that listens to heart and breath sounds. It is built on IHP SG13G2 with sg13_lv devices,
runs from 1.2 V, samples a differential input at 2.56 MHz and delivers a 1-bit stream for a 10 kHz band
(oversampling ratio 128). A sinc3 decimator by 128 in SystemVerilog turns the stream into 22-bit words at
20 kHz. The loop is the modified second-order architecture of Boser and Wooley (The Design of Sigma-Delta
Modulation Analog-to-Digital Converters, section II-B). Both integrators are delaying, each is preceded by a gain
of 0.5, and the 1-bit DAC feeds both::

    V1[n+1] = V1[n] + 0.5 (x[n]  - y[n] Vref)
    V2[n+1] = V2[n] + 0.5 (V1[n] - y[n] Vref)
    y[n]    = sign(V2[n])              bs = 1 for y = +1

Full scale is Vref = 0.4 V differential. The ones density of the stream for a DC input x is (1 + x/0.4)/2.

The amplifier of the first integrator, OTA1, is chopped at half the sampling rate, so its offset and flicker noise
are moved to fs/2 and the heart-sound band from 20 to 500 Hz is left with the thermal noise of the loop.

Pins
----

Modulator (sdm2):

======== ========= ==============================================================================
pin      direction description
======== ========= ==============================================================================
vdd, vss supply    1.08 to 1.32 V
clk      in        2.56 MHz, 50 % duty, phase 1 follows clk high
chop     in        high chops OTA1 every cycle, low holds it straight, sampled as phase 1 starts
ibias    in        10 uA into the pin, held at an NMOS gate-source voltage
refp     in        vcm + 0.2 V
refn     in        vcm - 0.2 V
vcm      in        vdd/2
inp, inn in        +-0.4 V differential full scale, common mode vcm +- 50 mV
bs       out       bitstream, valid a few ns after clk rises, to be sampled on the falling edge of clk
======== ========= ==============================================================================

Decimator (sinc3_decimator):

======== ========= ==============================================================================
pin      direction description
======== ========= ==============================================================================
clk      in        the modulator clock; every register takes the falling edge
rst      in        synchronous reset, active high
bs       in        the modulator's bitstream; 1 counts as +1 and 0 as -1
data     out       22-bit two's complement word, full scale +-2^21
valid    out       high for one clock when a new word is on data, every 128 clocks
======== ========= ==============================================================================

The decimator keeps 23-bit sums, because a sinc3 by 128 has a gain of 2^21 and a held full-scale input sums to
+2^21. The output saturates to the 22-bit range, so a held full-scale input reads +2097151 (all zeros
-2097152) and never wraps. The first word after reset covers the bits up to 124 clocks after the reset is
released.

Operating conditions
--------------------

============================ ======================================
supply                       1.08 to 1.32 V
temperature                  -20 to 85 C
clock                        2.56 MHz, 0.5 ns edges
bias current                 10 uA
references                   vcm +- 0.2 V, through 50 Ohm or less
input                        through 1 kOhm or less a side
============================ ======================================

The four corners of sign-off are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives worst case), ss_hot
(1.08 V, 85 C, passives worst case) and ff_cold (1.32 V, -20 C, passives best case). OTA1's gain and phase margin in
the drawn first integrator are also held at ff_cold taken to 85 C at 1.08 and 1.32 V (rows ota1_gain_hot and
ota1_pm_hot), where its phase margin is least.

The chopped first integrator
----------------------------

OTA1 carries two choppers. The input chopper (four NMOS switches, 3u/0.13u) sits between the virtual grounds and
the gates of the input pair, and the output chopper (four NMOS switches, 4u/0.5u) between the first-stage drains
and the gates of the second stage. The Miller network, the second stage and both common-mode loops lie outside
the chopped section, so the output never changes sign. The pair's offset and flicker noise, and those of the
first-stage loads, reach the integrator's input multiplied by the chop sign, a square wave at fs/2, and leave the
signal band.

clkgen makes the two chop phases chp (straight) and chn (crossed) from a divide-by-2. The chop pin is taken by a
latch in phase 2 and held from the start of phase 1, and its next state is chop and not the present one, so the
chopper changes state in every cycle while chop is high and returns to the straight state once chop is low. A
timer charged by a copy of the 2.5 uA that bias sinks from ibc opens the second latch about 12 ns into phase 1.
The timer capacitor and the supply move that delay in opposite directions, so it spreads little over the corners.
The two phases do not overlap, and each edge falls while both integrators hold their charge:

=================================================== ================= ===================
chop timing (schematic clkgen, int1 load)   worst             limit
=================================================== ================= ===================
earliest edge after phase 1 starts (phi1e rising)   12.61 ns, ff_cold 10 ns or more
latest edge after phase 1 starts                    18.05 ns, ss_cold 20 ns or less
earliest edge after S4 opens (phi2e falling)        15.31 ns, ff_cold 10 ns or more
one chop phase falling to the other rising          0.78 ns, ff_cold  0.5 to 5 ns
=================================================== ================= ===================

A change on the pin acts from the next phase 1. sdm_startup reads the first cycle in which the chop phases
toggle (2 to 4 over the corners), and every sdm_dc run counts the judged cycles in which they did not change state (none).

The chop states must give the same integrator coefficient. A difference d between them mixes any input near fs/2
into the band with (d/2)^2 of its power. int1_step in signoff/int1.toml steps the drawn integrator by +0.4 and
-0.4 V in each state at reltol 1e-6, takes each state's gain from the difference of its two steps, so that the
offset drops out, and holds d to 1.8e-4 or less. The extraction gives 2.6e-8 to 4.6e-7 over the four corners (row chop_leak). With
chopping on, the first integrator's input offset is a residue of 0.056 mV sigma, against 2.03 mV with the chopper
held straight (30 mismatch samples at tt, int1 extracted, mismatch bench).

Results
-------

======================= ================================= ============== ============================= ============================ ==============
row                     figure                            limit          worst at                      source                       bench
======================= ================================= ============== ============================= ============================ ==============
ota1_gain               72.8 dB                           60 dB or more  ss_hot                        int1 extracted               ota1_ac
ota1_pm                 68.2 deg                          60 deg or more ff_cold                       int1 extracted               ota1_ac
ota1_cm_pm              70.8 deg                          45 deg or more ff_cold                       int1 extracted               ota1_ac
ota2_pm                 69.7 deg                          60 deg or more ff_cold                       schematic                    ota2_ac
ota2_cm_pm              60.5 deg                          45 deg or more ss_cold                       schematic                    ota2_ac
int1_settle             132.0 ns                          160 ns or less ss_cold                       int1 extracted               int1_step
comp_resolve            1.62 ns                           8 ns or less   ss_cold                       schematic                    comp
density_tt              0.0055                            0.02 or less   tt, vin -0.28 V               int1 extracted               sdm_dc
density                 0.0055                            0.02 or less   tt, vin -0.28 V, sample 1     int1 extracted               sdm_dc
swing1                  0.639 V                           0.68 V or less ss_hot, vin -0.28 V, sample 1 int1 extracted               sdm_dc
swing2                  0.613 V                           0.68 V or less ss_hot, vin -0.28 V, sample 1 int1 extracted               sdm_dc
power                   0.340 mW                          1.0 mW or less tt, vin +0.28 V               int1 extracted               sdm_dc
startup                 16 cycles                         20 or less     ss_cold                       int1 extracted               sdm_startup
density_match           0.0078                            0.01 or less   tt, vin -0.28 V               model against int1 extracted model_match
sndr                    80.59 dB                          76 dB or more  ss_hot                        model                        model_sndr
dynamic_range (stretch) 85.23 dB                          84 dB or more  ss_hot                        model                        model_sndr
sfdr (stretch)          95.93 dB                          85 dB or more  ss_hot                        model                        model_sndr
qnoise                  0.585 dB                          1 dB or less   tt                            ideal model                  model_ideal
clip_knee               1.5 full scales                   1.3 to 1.8     tt                            ideal model                  model_ideal
ota1_offset (stretch)   0.056 mV                          printed        tt, sigma of 30 samples       int1 extracted               mismatch
comp_offset (stretch)   8.45 mV                           printed        tt, sigma of 30 samples       schematic                    mismatch
cap_ratio (stretch)     0.023 %                           printed        tt, sigma of 30 samples       int1 extracted               mismatch
decimator_bench         0 failures                        0              no corner                     RTL in Icarus                decimator
decimator_reset         0 unknown outputs                 0              no corner                     RTL in Icarus                decimator
flow_setup_slow         171.58 ns                         0 or more      slow Liberty, 5 % derate      routed layout                decimator_flow
flow_hold_slow          0.372 ns                          0 or more      slow Liberty, 5 % derate      routed layout                decimator_flow
flow_setup_fast         173.66 ns                         0 or more      fast Liberty, 5 % derate      routed layout                decimator_flow
flow_hold_fast          0.127 ns                          0 or more      fast Liberty, 5 % derate      routed layout                decimator_flow
flow_route              0 violations                      0              no corner                     routed layout                decimator_flow
======================= ================================= ============== ============================= ============================ ==============

Each figure is the worst over the corners that its row names, which are tt, ss_cold, ss_hot and ff_cold unless
the row is held at tt alone (density_tt, power, the ideal model and the mismatch sigmas), and over vin = +-0.28 V
and three mismatch samples where the row has them. The decimator's rows sit at one corner: its bench has no
analog corner, and its flow times its own slow and fast Liberty corners. Any row can be rerun alone with
``signoff sim signoff/raksigmadelta.toml BENCH --corner CORNER``.

The project's own rows:

===================== ============================= =============== ============================= =========================== ==========
row                   figure                        limit           worst at                      source                      bench
===================== ============================= =============== ============================= =========================== ==========
sndr_margin           80.59 dB                      79 dB or more   ss_hot                        model                       model_sndr
heart_noise           3.28 uV                       4 uV or less    ss_hot                        model                       model_sndr
ota1_offset_chopped   0.056 mV                      0.15 mV or less tt, sigma of 30 samples       int1 extracted              mismatch
ota1_offset_unchopped 2.03 mV                       printed         tt, sigma of 30 samples       int1 extracted              mismatch
chop_every_cycle      0 cycles                      0               every run                     int1 extracted              sdm_dc
chop_leak             4.6e-7                        1.8e-4 or less  ff_cold                       int1 extracted              int1_step
wiring_asymmetry      1.54 %                        3 % or less     no corner                     int1 extraction             symmetry
swing1_margin         0.639 V                       0.65 V or less  ss_hot, vin -0.28 V, sample 1 int1 extracted              sdm_dc
swing2_margin         0.613 V                       0.65 V or less  ss_hot, vin -0.28 V, sample 1 int1 extracted              sdm_dc
ota1_gain_icm         71.6 dB                       60 dB or more   ss_hot, vcm + 50 mV           int1 extracted              ota1_ac
ota1_pm_icm           68.1 deg                      60 deg or more  ff_cold, vcm - 50 mV          int1 extracted              ota1_ac
int1_settle_icm       132.1 ns                      160 ns or less  ss_cold, vcm + 50 mV          int1 extracted              int1_step
ota1_break            8 terminals moved             exactly 8       every corner                  int1 extracted              ota1_ac
ota1_gain_hot         71.75 dB                      60 dB or more   ff, 85 C, 1.08 V, bcs         int1 extracted              ota1_ac
ota1_pm_hot           63.0 deg                      60 deg or more  ff, 85 C, 1.08 V, bcs         int1 extracted              ota1_ac
clock_nonoverlap      1.54 ns                       1 to 5 ns       ff_cold                       schematic, int1 as the load clkgen
clock_early           0.85 ns                       0.5 ns or more  ff_cold                       schematic, int1 as the load clkgen
clock_edge            0.84 ns                       1 ns or less    ss_hot                        schematic, int1 as the load clkgen
clock_phase2          189.5 ns                      185 ns or more  ss_cold                       schematic, int1 as the load clkgen
clock_chop_start      12.61 ns                      10 ns or more   ff_cold                       schematic, int1 as the load clkgen
clock_chop_end        18.05 ns                      20 ns or less   ss_cold                       schematic, int1 as the load clkgen
clock_chop_after_s4   15.31 ns                      10 ns or more   ff_cold                       schematic, int1 as the load clkgen
clock_chop_gap        0.78 ns                       0.5 to 5 ns     ff_cold                       schematic, int1 as the load clkgen
comp_hysteresis       0.0008 mV                     -0.3 to 0.3 mV  ss_cold                       schematic                   comp
===================== ============================= =============== ============================= =========================== ==========

chop_leak, wiring_asymmetry, ota1_gain_hot and ota1_pm_hot are rows of signoff/int1.toml, which holds
int1_settle, the amplifier rows and ota1_break on the extraction of int1 alone as well, with the same figures, and
ended with SIGNOFF PASS. ota1_gain_hot and ota1_pm_hot take ff_cold's fast transistors and best-case passives to
85 C at 1.08 and 1.32 V, where OTA1's second pole is lowest. The amplifier rows take the lowest margin of four
held states, both chop states in both phases. The swing rows hold the continuous peak of each integrator output.
In the worst run the settled states peak at 0.617 V (V1) and 0.588 V (V2), and the phase-start transients add
about 22 and 25 mV.

Every figure comes from one run, ``.ci/run`` on a clean clone of commit de2d08d, whose ``make test`` runs ``signoff
run`` on signoff/raksigmadelta.toml and signoff/int1.toml side by side. Every run of it completed, and none
stopped with 'timestep too small'. signoff/int1.toml ended with SIGNOFF PASS, and signoff/raksigmadelta.toml with
SIGNOFF OPEN, its one failed item being the listed miss of the fault cmfb2_references_swapped. The CI run of
commit a05d84c, whose benches share more of their runs, gave every figure and verdict the same. The mismatch
samples at tt drew 0.328 to 0.340 mW. "int1 extracted" means that the first integrator is simulated from Magic's
extraction of its layout (fingers folded) and every other cell from its schematic. "model" means the Python model in model/ with
parameters from block simulations that the model benches of the run made once at each corner, with int1
extracted, and share.

The model
---------

model/modulator.py holds the difference equations above with each impairment as its own term, after section III
of the paper:

* The amplifier of each integrator holds an output V only with an error e(V) across its inputs. The curve e(V)
  comes from a DC sweep of OTA1 and OTA2 in their integrators, held at the end of a clocked phase 2, with their
  outputs free and their common mode servoed to the held level. Charge conservation at the virtual ground,
  V[n+1] + (1 + Cs/Ci) e(V[n+1]) = V[n] + e(V[n]) + (Cs/Ci) u[n], then gives the finite-gain leak, the gain that
  falls with swing and the clipping at the ends of the amplifier's range.
* Settling of the first integrator follows a single-pole loop with a slew rate, both taken from its step in a long
  phase 2 (time constant from the 10 % and 0.1 % error crossings, slew rate from the steepest slope), over a
  190 ns transfer. The second integrator settles completely in the model, since no bench measures its step.
* The comparator decides on V2 with the offset and the hysteresis of its trip points, taken from a staircase of
  20 mV steps across +-410 mV after the comparator's resolve tests.
* kT/C noise of both sampling capacitors, both phases and both sides (4 kT/Cs per sample), is added at the input
  of each integrator at the corner's temperature.
* OTA1's noise is a seeded sequence with the spectrum of the held phase-2 integrator's virtual-ground noise, in
  which only OTA1's own devices are summed from ngspice's per-device .noise (the switches' noise is the kT/C term).
  The spectrum is integrated over all frequencies with a weight of one: its part above fs/2 folds in as white
  noise and the part below keeps its shape, flicker included. Below the lowest point of the analysis (100 Hz) it
  is extended by a K/f fit over the lowest decade. tests/test_device_noise.py holds the recipe to a single-pole
  loop with a white source, whose sampled power must be S (pi/2) f_cl within 5 %.
* With chopping on, OTA1's noise and offset are multiplied by the chop sign. The offset is three sigma of
  ota1_offset_unchopped (4.53 mV, from the first release's mismatch run), and the two states' coefficients are
  a (1 + d/2) and a (1 - d/2) with d at the limit of chop_leak, 1.8e-4.

These noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in
transient. SNDR, SNR and SFDR come from model/sinefit.py. It fits a sine with DC and harmonics up to the ninth to
the bitstream, weighted by a Hann window, and sums the residual's Hann periodogram up to 10 kHz. Its tests hold its
own error on second-order shaped noise to about -0.06 dB. Every model figure is a mean over the 32 start phases of
tests/cases/start_phases.txt, 2^18 samples each. The dynamic range follows AES17: the noise under a -60 dBFS tone
against a full-scale sine (0.08 V^2).

Noise
-----

The input-referred noise of the model by its source, at tt, in uV rms (model_sndr, in the CI run of commit
de2d08d for this release and of commit 003bd52 for the first):

======================================= ============== ============== ============== ===============
source                                  10 kHz band,   10 kHz band,   heart band,    heart band,
                                        first release  this release   first release  this release
======================================= ============== ============== ============== ===============
OTA1, straight                          20.5           25.8           not printed    17.2
OTA1, chopped                           none           10.4           none           2.28
kT/C of Cs1                             9.28           9.28           2.04           2.04
quantization at -3 dBFS, ideal loop     10.2           10.2           not printed    not printed
all, with the tone removed (-3 dBFS)    not printed    17.7           not printed    3.06
======================================= ============== ============== ============== ===============

The first release printed only its OTA1 figure, from the earlier estimate, which took 100 Hz to 10 kHz as white
noise and left out what lies below 100 Hz. Its kT/C and quantization terms follow from the same formula and the
same ideal loop as this release's. The straight figures of this release come from the same spectrum as the chopped ones,
without the chop sign, from 20 Hz up. The 10 kHz band counts from 20 Hz for the device terms, since K/f has no
integral down to DC. The quantization term is the ideal loop's noise at -3 dBFS, 5.3 dB above the formula of
model_ideal, from the qnoise_levels run under Curves. The totals are the model's in-band noise under the -3 dBFS tone (noise_peak_v2 and
heart_noise_uv of model_sndr at tt). Chopping leaves OTA1 10.4 uV in band. That is well above the 2.3 uV that the architecture budgeted,
because the chopper moves the flicker noise to fs/2 but leaves the amplifier's wideband noise, which folds into
the band as the integrator samples it (122 uV rms sampled in all at tt). The heart band is left with 2.3 uV of
OTA1 against 2.0 uV of kT/C.

At the four corners (model_sndr, same run):

======= ============= ============= ============ ============= ===============
corner  OTA1 chopped  OTA1 straight kT/C         heart band    SNDR, DR
======= ============= ============= ============ ============= ===============
tt      10.4 uV       25.8 uV       9.28 uV      3.06 uV       80.92, 85.78 dB
ss_cold 9.6 uV        24.4 uV       8.52 uV      2.83 uV       81.41, 86.43 dB
ss_hot  11.0 uV       28.8 uV       10.14 uV     3.28 uV       80.59, 85.23 dB
ff_cold 10.0 uV       23.2 uV       8.52 uV      2.90 uV       81.18, 86.25 dB
======= ============= ============= ============ ============= ===============

The heart-sound band
--------------------

Heart sounds lie between 20 and 500 Hz, where a straight OTA1 would put 17 uV of flicker noise. With chopping on,
the model reads 2.83 to 3.28 uV rms from 20 to 500 Hz with the tone removed over the four corners (row
heart_noise, 4 uV or less). Of that, about 2.3 uV is OTA1's folded wideband noise and 2.0 uV the kT/C of Cs1. A
-3 dBFS sine is 200 mV rms at the input, 96 dB above the heart band's noise at tt.

The decimator
-------------

The sinc3 decimator by 128 has the response (sin(pi f N / fs) / (N sin(pi f / fs)))^3 with N = 128, which droops
across the band and leaves the region above 10 kHz aliasing into it at the 20 kHz word rate. Computed from that
formula:

================ ========== ===================================================
frequency        droop      note
================ ========== ===================================================
500 Hz           0.03 dB    top of the heart band
1 kHz            0.11 dB
2 kHz            0.43 dB
5 kHz            2.74 dB
10 kHz           11.77 dB   band edge, half the word rate
================ ========== ===================================================

An 11 kHz tone reads at 9 kHz only 5.2 dB below a real 9 kHz tone, so the words carry no clean information above
about 5 kHz. Heart and breath sounds below 2 kHz lose under 0.5 dB, and tones from 18 to 22 kHz, which alias onto 0 to 2 kHz,
are attenuated by 57.7 dB or more. A system that needs the whole 10 kHz band must follow the decimator with a compensating filter at
a higher word rate or keep the input band-limited.

rtl/sinc3_decimator.sv holds three integrators at the modulator rate in 23-bit wrapping arithmetic, a counter of
128 clocks, three combs at the word rate and the saturation to 22 bits. Its bench (``python3 -m
measure.decimator``) feeds it the ideal model's bitstreams for 1 kHz tones at -3 and -1 dBFS, an all-ones and an
all-zeros stream, and compares every word with the model's own decimation in model/decimator.py. A second
testbench holds bs unknown through the reset and counts every unknown output bit after it. flow/ takes the
decimator through the kit's stock OpenROAD flow (ihp-sg13g2, repaired at the slow and fast corners) on a die of
260 by 260 um, and flow/slack.tcl times the routed design with the flow's extracted parasitics at each corner
alone, with a 5 % derate on both edges. The flow placed and routed 2109 cells with no router violation. The
worst setup path at both corners starts at the bs input, whose 20 ns input delay after the rising edge leaves
about 170 ns to the falling edge, and hold passes by 0.13 ns at the fast corner.

Curves
------

.. image:: spectrum.png

The output spectrum of the model at tt for a -3 dBFS 1 kHz tone, one start phase, with OTA1 chopped.

.. image:: sndr_level.png

SNDR and SNR of the model at tt against input level.

.. image:: clipping.png

Noise and SNDR of the ideal model for a -1 dBFS tone against the level at which both integrators clip, beside the
architecture study's points.

The three curves are drawn by ``make curves plots``: doc/plots.py reads the runs of ``signoff sim
benches/curves.toml levels model_sndr model_ideal qnoise_levels --corner tt`` under build/curves. The run drawn
here, made with the code of commit 6a96622 (the chopped integrator, before the forced time points at the start of
phase 2), printed a peak SNDR of 80.79 dB at -3 dBFS (levels and model_sndr), a quantization noise 0.585 dB above
the formula and a clipping knee at 1.5 full scales (model_ideal).

The ideal loop's in-band noise against the formula delta^2 pi^4 / (60 OSR^5), over the 32 start phases
(qnoise_levels, same run):

============ ================= =====================
level        mean over phases  spread over phases
============ ================= =====================
-40 dBFS     +0.54 dB          -2.15 to +1.81 dB
-20 dBFS     +0.59 dB          -2.95 to +1.91 dB
-6 dBFS      +3.30 dB          +2.12 to +4.29 dB
-3 dBFS      +5.32 dB          +3.71 to +6.40 dB
============ ================= =====================

The row qnoise holds the mean power at -20 dBFS, where a single start phase lies anywhere from 2.95 dB below to
1.91 dB above the formula. Towards full scale the loop's effective quantizer gain falls and its noise rises, by
5.3 dB at -3 dBFS.

The ideal model follows the architecture study at 1.2 full scales, where clipping costs 45.0 dB of SNDR against
the study's 45 dB, and it loses under 1 dB of SNR from 1.5 full scales on, which the row clip_knee holds. Between
1.5 and 1.6 full scales it differs: clipping there lowers the mean in-band noise by 0.5 to 3 dB and costs 0.9 to
2.0 dB of SNDR through distortion, where the study has 3 to 15 dB at 1.5 full scales and about 1.5 dB at 1.6. The
knee measured on SNDR instead of noise would lie at 1.8 full scales.

.. image:: int1_layout.png

The drawn first integrator (``make picture``), 174 by 464 um.

The transistor sine run
-----------------------

``make sine`` runs the transistor modulator, int1 extracted and chopping on, for 2,560 cycles at tt with a -3 dBFS
tone at 2 kHz (two whole periods) through 1 kOhm a side, and the model with the same corner's block parameters on
the input that the circuit sampled at each cycle, without noise as the transient has none and with the chopper's
offset and d left out. It is too long for CI. Two runs were made on the chopped integrator, and both stopped with
'timestep too small' (doc/failures/chop-edge-timestep.md): the first at cycle 501 at a chop edge, the second
(``signoff sim benches/sine.toml sine --corner tt --samples 0``, the sine bench of commit e1f04d6) at cycle 2519
of 2560 after 199 CPU minutes, 4.3 ns after clk rose. The bench's script prints nothing for a stopped run. The
figures below were computed from the second run's record by the functions of measure/sine_run.py, called by hand
on the 2519 cycles that it completed with the tone of the full run, so the amplitude fits cover one period:

=================================================== =====================
figure                                              value
=================================================== =====================
sine-fit amplitude, transistors                     0.28380 V
sine-fit amplitude, model                           0.28313 V
input amplitude as sampled                          0.28318 V
ones density, transistors and model                 0.50060 and 0.50060
largest difference of the 16 filled decimated words 0.165 % of full scale
bits alike                                          64.5 %
=================================================== =====================

The transistor amplitude lies 0.22 % above the sampled input and the model's 0.01 % below it. The decimated words
differ by up to 0.165 % of full scale, against 0.025 % in the unchopped release's run (commit 85ce01e, 2,560
cycles, 33.7 CPU minutes, 0.28321 V against 0.28314 V), and the bitstreams differ from the first cycle on. The
model here holds neither the chopped offset nor the chop-state difference, and the chopper's charge injection is
absent from it, so the run shows the size of what the model leaves out of the chopped integrator, not a
measurement of the model's accuracy with chopping. The run has not been repeated to completion.

What changed at 1.2 V
---------------------

The original design ran from 5 V with a 4 V differential full scale. At 1.2 V every part of the budget was set
again.

============================ ============================ =======================================================
quantity                     5 V original                 this design
============================ ============================ =======================================================
reference and full scale     4 V differential             0.8 V peak to peak differential (Vref 0.4 V)
sampling capacitors          1 pF                         Cs1 = 1.5 pF, Ci1 = 3.0 pF, Cs2 = 0.25 pF, Ci2 = 0.5 pF
amplifier                    class AB, single stage       two-stage Miller, PMOS input, switched-capacitor CMFB
integrator clipping budget   6 V output swing             +-0.68 V differential, +-0.34 V a side
============================ ============================ =======================================================

The reference
  Two stacked devices and an output swing of 1.7 times full scale must fit in 1.08 V, the lowest supply. A
  reference of vcm +- 0.2 V (0.4 V differential) puts 1.7 times full scale at +-0.68 V differential, +-0.34 V
  a side about vcm.

The capacitors
  With full scale down by a factor of five, the signal power falls by 14 dB, so kT/C sets the first sampling
  capacitor. 4kT/(Cs1 OSR) is 1.03e-10 V^2 at 85 C with Cs1 = 1.5 pF, a third of the noise budget at -3 dBFS.
  The second integrator's noise is shaped by the first, so its capacitors are six times smaller. All are built
  from 250 fF cap_cmim units in a common centroid.

The amplifier
  A single stage cannot give 60 dB of gain with 0.68 V of swing at 1.08 V. Each amplifier is a two-stage Miller
  OTA with a PMOS input pair at vcmi = vdd/4, a nulling resistor in series with each Miller capacitor, a local
  common-mode loop on the first stage and a switched-capacitor CMFB on the second. OTA2 is OTA1 scaled by 1/4.

The clipping budget
  Read from the paper (section II-B and Fig. 4), clipping costs under 1 dB from about 1.7 times full scale. The
  integrators are therefore sized to swing +-0.68 V, 1.7 times the 0.4 V full scale, and the rows swing1 and
  swing2 hold them there for DC inputs of +-0.28 V.

Limits and open items
---------------------

Every binding row met its limit in the CI run, and no run stopped with 'timestep too small'. The specification's
row swing1 stands at 0.639 V and the project's swing1_margin, 30 mV inside it, was met with 11 mV to spare. The
swing rows judge the mismatch samples. The plain run at tt and vin +0.28 V, which density_tt and power read, peaks
at 0.645 V in the first integrator and 0.630 V in the second, 5 mV inside swing1_margin (CI run of commit de2d08d).
OTA1's phase margin is least with fast transistors at 85 C and best-case passives (63.0 deg at 1.08 V, row
ota1_pm_hot), 3 deg above the limit, and its settling is slowest at ss_cold (132.0 ns against 160).

The project's time budget is missed, and it is on the pending list. With the chopped integrator a 300-cycle
modulator run takes about twice the CPU time of the first release. Every one of its 203 transistors, 76 of them
in the clock generator with its chop divider, is evaluated at each of about 1,600 Newton iterations a cycle, and
holding the chopper straight takes only 7 % of those iterations off. The README gives the CI run's wall and CPU
time under Simulation time. The reltol study (doc/reltol.rst) refused reltol 1e-3, because runs stopped and the
swings, the second coefficient and the comparator's decisions moved.

In the model at ss_cold and vin = -0.28 V, the integrator states peak at 0.617 and 0.591 V where the transistors
peak at 0.536 and 0.369 V, while the ones densities agree within one decision of 256. At the other corners and
inputs the peaks agree within 0.15 V, and the densities within two decisions (model_match).

Two circuit slips are planted for the model. The latch-node precharge of the comparator left out gives the
comparator hundreds of mV of hysteresis and takes the model's SNDR to 46 to 65 dB, which fails the row sndr at
every corner. The references of cmfb2 swapped raise the second integrator's output common mode to about 0.93 V
and narrow its swing, but the loop tolerates it: the SNDR stays between 78.53 and 81.40 dB in the CI run of commit de2d08d, so the row sndr is met
at every corner and that fault is a listed miss. Planted against the project's sndr_margin as well, the same slip
failed that row at ff_cold (78.63 dB against 79) in the CI run of commit e1f04d6. That second entry was taken out
afterwards to save CI time, so no planted case guards sndr_margin now.
