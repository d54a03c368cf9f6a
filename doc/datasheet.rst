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

Pins
----

Modulator (sdm2):

======== ========= ==============================================================================
pin      direction description
======== ========= ==============================================================================
vdd, vss supply    1.08 to 1.32 V
clk      in        2.56 MHz, 50 % duty, phase 1 follows clk high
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
(1.08 V, 85 C, passives worst case) and ff_cold (1.32 V, -20 C, passives best case).

Results
-------

======================= ================= ============== ============================== ============================ ==============
row                     figure            limit          worst at                       source                       bench
======================= ================= ============== ============================== ============================ ==============
ota1_gain               72.8 dB           60 dB or more  ss_hot                         int1 extracted               ota1_ac
ota1_pm                 63.7 deg          60 deg or more ff_cold                        int1 extracted               ota1_ac
ota1_cm_pm              71.6 deg          45 deg or more ss_cold                        int1 extracted               ota1_ac
ota2_pm                 69.7 deg          60 deg or more ff_cold                        schematic                    ota2_ac
ota2_cm_pm              60.5 deg          45 deg or more ss_cold                        schematic                    ota2_ac
int1_settle             106.0 ns          160 ns or less ss_cold                        int1 extracted               int1_step
comp_resolve            1.61 ns           8 ns or less   ss_cold                        schematic                    comp
density_tt              0.0023            0.02 or less   tt                             int1 extracted               sdm_dc
density                 0.0102            0.02 or less   ss_hot, vin -0.28 V, sample 1  int1 extracted               sdm_dc
swing1                  0.664 V           0.68 V or less ff_cold, vin +0.28 V, sample 1 int1 extracted               sdm_dc
swing2                  0.657 V           0.68 V or less ff_cold, vin +0.28 V, sample 1 int1 extracted               sdm_dc
power                   0.336 mW          1.0 mW or less tt                             int1 extracted               sdm_dc
startup                 16 cycles         20 or less     ss_cold                        int1 extracted               sdm_startup
density_match           0.0039            0.01 or less   ss_cold, vin +0.28 V           model against int1 extracted model_match
sndr                    76.49 dB          76 dB or more  ss_hot                         model                        model_sndr
dynamic_range (stretch) 79.90 dB, missed  84 dB or more  ss_hot                         model                        model_sndr
sfdr (stretch)          93.37 dB          85 dB or more  ss_hot                         model                        model_sndr
qnoise                  0.585 dB          1 dB or less   tt                             ideal model                  model_ideal
clip_knee               1.5 full scales   1.3 to 1.8     tt                             ideal model                  model_ideal
ota1_offset (stretch)   1.51 mV           printed        tt, sigma of 30 samples        int1 extracted               mismatch
comp_offset (stretch)   7.20 mV           printed        tt, sigma of 30 samples        schematic                    mismatch
cap_ratio (stretch)     0.028 %           printed        tt, sigma of 30 samples        int1 extracted               mismatch
decimator_bench         0 failures        0              no corner                      RTL in Icarus                decimator
decimator_reset         0 unknown outputs 0              no corner                      RTL in Icarus                decimator
flow_setup_slow         171.58 ns         0 or more      slow Liberty, 5 % derate       routed layout                decimator_flow
flow_hold_slow          0.372 ns          0 or more      slow Liberty, 5 % derate       routed layout                decimator_flow
flow_setup_fast         173.66 ns         0 or more      fast Liberty, 5 % derate       routed layout                decimator_flow
flow_hold_fast          0.127 ns          0 or more      fast Liberty, 5 % derate       routed layout                decimator_flow
flow_route              0 violations      0              no corner                      routed layout                decimator_flow
======================= ================= ============== ============================== ============================ ==============

Each figure is the worst over the corners that its row names, which are tt, ss_cold, ss_hot and ff_cold unless
the row is held at tt alone (density_tt, power, the ideal model and the mismatch sigmas), and over vin = +-0.28 V
and three mismatch samples where the row has them. The decimator's rows sit at one corner: its bench
has no analog corner, and its flow times its own slow and fast Liberty corners. Any row can be rerun alone with
``signoff sim signoff/raksigmadelta.toml BENCH --corner CORNER``. The swing margin rows of the project (0.65 V,
30 mV inside the limits above) are missed at ff_cold and stay open.

Each figure comes from one CI run, ``.ci/run`` on a clean clone of commit 003bd52, whose ``make test`` runs
``signoff run`` on signoff/raksigmadelta.toml and signoff/int1.toml. Its verdicts were SIGNOFF OPEN for
raksigmadelta, with every failing item on the pending list, and SIGNOFF PASS for int1. The release bars (``signoff
run signoff/raksigmadelta.toml --release`` on the same clone) ended with SIGNOFF FAIL, because a release allows
nothing open and three items are: the rows swing1_margin and swing2_margin and the listed miss of the fault
cmfb2_references_swapped. "int1 extracted" means that the first integrator is simulated from Magic's extraction of
its layout (fingers folded) and every other cell from its schematic. "model" means the Python model in model/ with
parameters from block simulations that the same bench made at the same corner, with int1 extracted.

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
  20 mV steps across +-410 mV after the comparator's resolve tests. This resolution is coarse for the
  comparator itself, whose hysteresis the comp bench resolves to 0.025 mV, but 50 mV of hysteresis cost the model
  only 1.3 dB of SNDR at tt.
* kT/C noise of both sampling capacitors, both phases and both sides (4 kT/Cs per sample), is added at the input
  of each integrator at the corner's temperature.
* OTA1 noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
  transient. The .noise spectrum at the virtual grounds of the held phase-2 integrator, from 100 Hz to 1 GHz, is
  taken as sampled onto Ci1 each cycle: its part above 10 kHz aliases as white noise and its in-band part stays
  in band. Noise below 100 Hz is left out, where the held extraction shows leakage doublets.

SNDR, SNR and SFDR come from model/sinefit.py. It fits a sine with DC and harmonics up to the ninth to the
bitstream, weighted by a Hann window, and sums the residual's Hann periodogram up to 10 kHz. Its tests hold its own
error on second-order shaped noise to about -0.06 dB. Every model figure is a mean over the 32 start phases of
tests/cases/start_phases.txt, 2^18 samples each. The dynamic range follows AES17: the noise under a -60 dBFS tone
against a full-scale sine (0.08 V^2).

Curves
------

.. image:: spectrum.png

The output spectrum of the model at tt for a -3 dBFS 1 kHz tone, one start phase.

.. image:: sndr_level.png

SNDR and SNR of the model at tt against input level.

.. image:: clipping.png

Noise and SNDR of the ideal model for a -1 dBFS tone against the level at which both integrators clip, beside the
architecture study's points.

The three curves are drawn by ``make curves plots``: doc/plots.py reads the runs of ``signoff sim
benches/curves.toml levels model_sndr model_ideal --corner tt`` under build/curves. The run drawn here, made
with the code of commit 85ce01e (whose comparator staircase spanned +-205 mV, and the comparator read no
hysteresis there or now), printed a peak SNDR of 77.46 dB at -1 dBFS (levels), an SNDR of 77.25 dB at -3 dBFS (model_sndr), and a
quantization noise 0.585 dB above the formula with a clipping knee at 1.5 full scales (model_ideal).

The ideal model follows the architecture study at 1.2 full scales, where clipping costs 45.0 dB of SNDR against
the study's 45 dB, and it loses under 1 dB of SNR from 1.5 full scales on, which the row clip_knee holds. Between
1.5 and 1.6 full scales it differs: clipping there lowers the mean in-band noise by 0.5 to 3 dB and costs 0.9 to
2.0 dB of SNDR through distortion, where the study has 3 to 15 dB at 1.5 full scales and about 1.5 dB at 1.6. The
knee measured on SNDR instead of noise would lie at 1.8 full scales.

.. image:: int1_layout.png

The drawn first integrator (``make picture``), 174 by 462 um.

The decimator's implementation
------------------------------

rtl/sinc3_decimator.sv holds three integrators at the modulator rate in 23-bit wrapping arithmetic, a counter of
128 clocks, three combs at the word rate and the saturation to 22 bits. Its bench (``python3 -m
measure.decimator``) feeds it the ideal model's bitstreams for 1 kHz tones at -3 and -1 dBFS, an all-ones and an
all-zeros stream, and compares every word with the model's own decimation in model/decimator.py. A second
testbench holds bs unknown through the reset and counts every unknown output bit after it. flow/ takes the
decimator through the kit's stock OpenROAD flow (ihp-sg13g2, repaired at the slow and fast corners) on a die of
260 by 260 um, and flow/slack.tcl times the routed design with the flow's extracted parasitics at each corner
alone, with a 5 % derate on both edges. In the CI run the flow placed and routed 2109 cells in 232 s on 8 cores
with no router violation. The worst setup path at both corners starts at the bs input, whose 20 ns input delay
after the rising edge leaves about 170 ns to the falling edge, and hold passes by 0.13 ns at the fast corner.

The transistor sine run
-----------------------

``make sine`` runs the transistor modulator, int1 extracted, for 2,560 cycles at tt with a -3 dBFS tone at 2 kHz
(two whole periods) through 1 kOhm a side, and the model with the same corner's block parameters on the input
that the circuit sampled at each cycle, without noise as the transient has none. It is too long for CI. The run
of this release (``signoff sim benches/sine.toml sine --corner tt --samples 0 --out build/sine``, the code of
commit 85ce01e, whose comparator staircase spanned +-205 mV; the comparator read no hysteresis there or now)
took 33.7 CPU minutes in its transient and printed:

=================================================== =====================
figure                                              value
=================================================== =====================
sine-fit amplitude, transistors                     0.28321 V
sine-fit amplitude, model                           0.28314 V
input amplitude as sampled                          0.28318 V
ones density, transistors and model                 0.5 and 0.5
largest difference of the 17 filled decimated words 0.025 % of full scale
bits alike                                          67.3 %
=================================================== =====================

The two bitstreams first differ at cycle 21 and then go their own ways, as two loops with
slightly different errors must, while the decimated words agree within 0.025 % of full scale. The fit is a
least-squares sine with an offset, weighted by a Hann window, because the record is too short for the band checks
of model/sinefit.py.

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

The rows swing1_margin and swing2_margin, the project's own, hold each integrator 30 mV inside its 0.68 V limit.
They are missed at ff_cold (0.664 and 0.657 V), where the settled states alone reach 0.634 and 0.618 V and the
phase-start transients add the rest. The specification's rows swing1 and swing2 are met.

The dynamic range, a stretch goal of 84 dB, is 79.9 dB at ss_hot and 80.7 dB at tt in the model. OTA1's flicker
noise sets it: the model puts OTA1's input noise at 20.5 uV rms in band at tt and 23.1 uV at ss_hot, four times the
architecture's budget, and the SNDR row has 0.5 dB of margin at ss_hot for the same reason. Every noise figure of
the model is an estimate (see The model).

In the model at ss_cold and vin = -0.28 V, the integrator states peak at 0.617 and 0.591 V where the transistors
peak at 0.500 and 0.352 V, while the ones densities agree within one decision of 256. At the other corners and
inputs the peaks agree within 0.12 V.

Two circuit slips are planted for the model. The latch-node precharge of the comparator left out gives the
comparator 280 to 600 mV of hysteresis and takes the model's SNDR to 47 to 65 dB, which fails the row sndr at
every corner. The
references of cmfb2 swapped raise the second integrator's output common mode to about 0.93 V and narrow its swing,
but the loop tolerates it and the row sndr is still met at every corner, so that fault is a listed miss.
