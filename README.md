# raksigmadelta

raksigmadelta is a second-order switched-capacitor sigma-delta modulator on IHP SG13G2 (sg13_lv devices) for the
acoustic front end of a wearable health patch that listens to heart and breath sounds. It samples a differential
input at 2.56 MHz from a 1.2 V supply and delivers a 1-bit stream for a 10 kHz band (oversampling ratio 128). The
loop is the modified second-order architecture of Boser and Wooley (The Design of Sigma-Delta Modulation
Analog-to-Digital Converters, section II-B). Both integrators are delaying, each is preceded by a gain of 0.5, and
the 1-bit DAC feeds both. Full scale is 0.4 V differential, set by the references, so the ones density for a DC
input x is (1 + x/0.4)/2.

    V1[n+1] = V1[n] + 0.5 (x[n]  - y[n] Vref)
    V2[n+1] = V2[n] + 0.5 (V1[n] - y[n] Vref)
    y[n]    = sign(V2[n])              bs = 1 for y = +1

OTA1, the amplifier of the first integrator, is chopped at fs/2, which moves its offset and flicker noise out of
the band and leaves the heart-sound band from 20 to 500 Hz with 3.3 uV rms of noise or less (model, worst corner).

Every block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. The first
integrator (ota1 with its choppers, cmfb1 and sc1 under their parent int1) is drawn, passes DRC and LVS, and is
simulated from its extraction in every bench that holds it. The rest of the modulator is simulated from its schematics, at the four
corners of the specification and with mismatch where the rows ask for it. A Python model of the loop, with the
errors and noise of its blocks taken from block simulations at each corner, gives the SNDR, and a sinc3 decimator
by 128 in SystemVerilog turns the bitstream into 22-bit words at 20 kHz. doc/datasheet.rst is the reference
manual.

## Block diagram

```
            refp refn vcm                 refp refn vcm
              |   |   |                     |   |   |
 inp -->+-----+---+---+-----+     +---------+---+---+-----+     +------------+
        | int1: sc1, ota1,  |out1 | int2: sc2, ota2,      |out2 | comparator |--+--> bs
 inn -->| cmfb1 (gain 0.5,  |---->| cmfb2 (gain 0.5,      |---->| StrongARM  |  |
        | delaying)         |     | delaying)             |     | + SR latch |  |
        +---------^---------+     +----------^------------+     +-----^------+  |
                  |  rpp rnp rpn rnn         |                        | phi1e   |
                  +--------------+-----------+                        |         |
                          +------+------+                             |         |
                          |   dacdrv    |<-- phi2, bs -----------------+---------+
                          +-------------+
 clk, chop ---> clkgen ---> phi1 phi1b phi1e phi2 phi2b phi2e (non-overlapping, early phases on the top-plate
                            switches), chp chn (OTA1's chop phases, a divide-by-2)
 ibias -> bias -----> ibn1 (10 uA), ibn2 (2.5 uA), ibc (2.5 uA, the chop timer), vcmi (vdd/4)

 bs, clk, rst ---> sinc3_decimator (rtl/) ---> data[21:0], valid (20 kHz words)
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 2.56 MHz, 50 % duty, phase 1 follows clk high |
| chop | in | high chops OTA1 in every cycle, low holds it straight, sampled as phase 1 starts |
| ibias | in | 10 uA into the pin, held at an NMOS gate-source voltage |
| refp, refn | in | vcm + 0.2 V and vcm - 0.2 V |
| vcm | in | vdd/2 |
| inp, inn | in | +-0.4 V differential full scale, common mode vcm +- 50 mV |
| bs | out | bitstream, valid from a few ns after clk rises, sampled on the falling edge of clk |

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit de2d08d (`make test`, which runs
`signoff run` on signoff/raksigmadelta.toml and signoff/int1.toml), and is the worst over the corners that its row
names: tt, ss_cold, ss_hot and ff_cold, or tt alone for density_tt, power, the ideal model and the mismatch sigmas
(and over vin = +-0.28 V and three mismatch samples where the row has them), or ff_cold taken to 85 C at 1.08 and
1.32 V for ota1_gain_hot and ota1_pm_hot. The source column says whether the figure is the model's, the
schematic's or comes with int1 extracted. "int1 extracted" means that the bench simulates int1 from Magic's
extraction of the layout, with its fingers folded, and every other cell from its schematic. Every bench drives chop
high. The mismatch figures are sigmas of 30 samples at tt. Every run of that CI run completed, none stopped with
'timestep too small', signoff/int1.toml ended SIGNOFF PASS and signoff/raksigmadelta.toml SIGNOFF OPEN, with only
the listed fault miss open. The CI run of commit a05d84c, whose benches share more of their runs, gave all 49
figures of both reports and the planted faults' SNDR figures the same to the last digit, with the same verdicts.

| row | figure | limit | worst at | source | bench |
|---|---|---|---|---|---|
| ota1_gain | 72.8 dB | 60 dB or more | ss_hot | int1 extracted | ota1_ac |
| ota1_pm | 68.2 deg | 60 deg or more | ff_cold | int1 extracted | ota1_ac |
| ota1_cm_pm | 70.8 deg | 45 deg or more | ff_cold | int1 extracted | ota1_ac |
| ota2_pm | 69.7 deg | 60 deg or more | ff_cold | schematic | ota2_ac |
| ota2_cm_pm | 60.5 deg | 45 deg or more | ss_cold | schematic | ota2_ac |
| int1_settle | 132.0 ns | 160 ns or less | ss_cold | int1 extracted | int1_step |
| comp_resolve | 1.62 ns | 8 ns or less | ss_cold | schematic | comp |
| density_tt | 0.0055 | 0.02 or less | tt, vin -0.28 V | int1 extracted | sdm_dc |
| density | 0.0055 | 0.02 or less | tt, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| swing1 | 0.639 V | 0.68 V or less | ss_hot, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| swing2 | 0.613 V | 0.68 V or less | ss_hot, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| power | 0.340 mW | 1.0 mW or less | tt, vin +0.28 V | int1 extracted | sdm_dc |
| startup | 16 cycles | 20 or less | ss_cold | int1 extracted | sdm_startup |
| density_match | 0.0078 | 0.01 or less | tt, vin -0.28 V | model against int1 extracted | model_match |
| sndr | 80.59 dB | 76 dB or more | ss_hot | model | model_sndr |
| dynamic_range (stretch) | 85.23 dB | 84 dB or more | ss_hot | model | model_sndr |
| sfdr (stretch) | 95.93 dB | 85 dB or more | ss_hot | model | model_sndr |
| qnoise | 0.585 dB | 1 dB or less | tt | ideal model | model_ideal |
| clip_knee | 1.5 full scales | 1.3 to 1.8 | tt | ideal model | model_ideal |
| ota1_offset (stretch) | 0.056 mV | printed | tt, sigma of 30 samples | int1 extracted | mismatch |
| comp_offset (stretch) | 8.45 mV | printed | tt, sigma of 30 samples | schematic | mismatch |
| cap_ratio (stretch) | 0.023 % | printed | tt, sigma of 30 samples | int1 extracted | mismatch |
| decimator_bench | 0 failures | 0 | no corner | RTL in Icarus | decimator |
| decimator_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus | decimator |
| flow_setup_slow | 171.58 ns | 0 or more | slow Liberty, 5 % derate | routed layout | decimator_flow |
| flow_hold_slow | 0.372 ns | 0 or more | slow Liberty, 5 % derate | routed layout | decimator_flow |
| flow_setup_fast | 173.66 ns | 0 or more | fast Liberty, 5 % derate | routed layout | decimator_flow |
| flow_hold_fast | 0.127 ns | 0 or more | fast Liberty, 5 % derate | routed layout | decimator_flow |
| flow_route | 0 violations | 0 | no corner | routed layout | decimator_flow |

"model" means the Python model in model/, whose parameters come from block simulations (amplifier curves, the
first integrator's step, the comparator's trip points and OTA1's per-device .noise) that the model benches of
the run made once at each corner, with int1 extracted, and share. Its noise figures are estimates, since ngspice
has no periodic noise analysis. With OTA1 chopped, the model puts OTA1's input noise at 10.4 uV rms in band at tt against 25.8 uV with
the chopper held straight, and 2.3 uV against 17.2 uV in the heart-sound band. doc/datasheet.rst gives the chop
mode, the model, the noise by source, the decimator's droop and aliasing, the runs outside CI and the curves.

The project's own rows:

| row | figure | limit | worst at | source | bench |
|---|---|---|---|---|---|
| sndr_margin | 80.59 dB | 79 dB or more | ss_hot | model | model_sndr |
| heart_noise | 3.28 uV | 4 uV or less | ss_hot | model | model_sndr |
| ota1_offset_chopped | 0.056 mV | 0.15 mV or less | tt, sigma of 30 samples | int1 extracted | mismatch |
| ota1_offset_unchopped | 2.03 mV | printed | tt, sigma of 30 samples | int1 extracted | mismatch |
| chop_every_cycle | 0 cycles | 0 | every run | int1 extracted | sdm_dc |
| chop_leak | 4.6e-7 | 1.8e-4 or less | ff_cold | int1 extracted | int1_step |
| wiring_asymmetry | 1.54 % | 3 % or less | no corner | int1 extraction | symmetry |
| swing1_margin | 0.639 V | 0.65 V or less | ss_hot, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| swing2_margin | 0.613 V | 0.65 V or less | ss_hot, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| ota1_gain_icm | 71.6 dB | 60 dB or more | ss_hot, vcm + 50 mV | int1 extracted | ota1_ac |
| ota1_pm_icm | 68.1 deg | 60 deg or more | ff_cold, vcm - 50 mV | int1 extracted | ota1_ac |
| int1_settle_icm | 132.1 ns | 160 ns or less | ss_cold, vcm + 50 mV | int1 extracted | int1_step |
| ota1_break | 8 terminals moved | exactly 8 | every corner | int1 extracted | ota1_ac |
| ota1_gain_hot | 71.75 dB | 60 dB or more | ff, 85 C, 1.08 V, bcs | int1 extracted | ota1_ac |
| ota1_pm_hot | 63.0 deg | 60 deg or more | ff, 85 C, 1.08 V, bcs | int1 extracted | ota1_ac |
| clock_nonoverlap | 1.54 ns | 1 to 5 ns | ff_cold | schematic, int1 as the load | clkgen |
| clock_early | 0.85 ns | 0.5 ns or more | ff_cold | schematic, int1 as the load | clkgen |
| clock_edge | 0.84 ns | 1 ns or less | ss_hot | schematic, int1 as the load | clkgen |
| clock_phase2 | 189.5 ns | 185 ns or more | ss_cold | schematic, int1 as the load | clkgen |
| clock_chop_start | 12.61 ns | 10 ns or more | ff_cold | schematic, int1 as the load | clkgen |
| clock_chop_end | 18.05 ns | 20 ns or less | ss_cold | schematic, int1 as the load | clkgen |
| clock_chop_after_s4 | 15.31 ns | 10 ns or more | ff_cold | schematic, int1 as the load | clkgen |
| clock_chop_gap | 0.78 ns | 0.5 to 5 ns | ff_cold | schematic, int1 as the load | clkgen |
| comp_hysteresis | 0.0008 mV | -0.3 to 0.3 mV | ss_cold | schematic | comp |

signoff/int1.toml holds int1_settle, ota1_gain, ota1_pm, ota1_cm_pm, ota1_break, chop_leak and wiring_asymmetry on
the extraction of int1 alone, with the same figures, and ota1_gain_hot and ota1_pm_hot as well. These two take
ff_cold's fast transistors and best-case passives to 85 C at 1.08 and 1.32 V, where the second pole of OTA1 is
lowest and its phase margin least. That configuration ended with SIGNOFF PASS. The amplifier rows take
the lowest margin of both chop states in both phases. The swing rows hold the continuous peak of each integrator
output. The shortest bench of each block was also run at three crossings of the supply, temperature and process
ranges, outside CI, on the first release (doc/crossings.rst, `make crossings`). Of these, only ota1_ac has been
rerun on the chopped integrator, at five crossings, where OTA1 keeps 62.8 deg or more.

## Layout of the first integrator

![int1](doc/int1_layout.png)

layout/int1.py draws int1 with the kit's PCells (`make layout`, build/layout/int1.gds). The cell is 174 by
464 um, 80,942 um2. A column of metal3 routing tracks, the spine, runs down its middle, and every cell is drawn in
two halves mirrored about it, the p nets on the left and their n twins in mirror positions on the right. Cs1 and
Ci1 of both sides share a 6 by 6 common-centroid array of 250 fF units inside a ring of dummy units at the top,
with the switches of sc1 below it and the row of pins below them. Under the pins follow the two choppers, the
input pair, the PMOS mirrors, the second-stage tops beside R1, the bottoms, the Miller row with the load
capacitor, and cmfb1. doc/int1_layout.png names these blocks and the unit of the array that each capacitor takes
(A and B for Cs1 p and n, C and D for Ci1 p and n, X for a dummy).

The input pair is drawn D A B B A D in its own well on tail, inside a ring of substrate ties, and every mirror
group ends on a dummy finger whose terminals all sit on its rail (tail for the pair). Rows of substrate ties
separate the rows of ota1. The bottoms of the loads and drivers are drawn in the loads' 4 um fingers, and the
second-stage PMOS and the tail in the 20 um finger of the bias diode. The driver tops sit in weak inversion and
take 80 um fingers against the single 40 um finger of each load top.

Both choppers share one row across the spine. Their clocks chp and chn come down slots of their own between
ground tracks, and their buses run under a metal3 ground plate, over which every other track rises to metal4. The
virtual grounds end above the choppers, so no clock runs beside or across them. A bare metal5 plate on outp below
the load capacitor matches the capacitance that the capacitor's bottom plate gives outn. NoMetFiller and the
Activ and GatPoly nofill layers keep the kit's fill off the array and the virtual-ground routing. The metal
nofill layers are not used, since Magic reads them as obstructions and loses the wiring capacitance beneath them.

The layout holds 105 transistor fingers, 16 of them dummies. `make extracted` folds the fingers back into 42
devices for simulation and drops the dummies, keeping all 414 wiring capacitors (1,912 fF) that Magic found. The
bench symmetry sums that capacitance on each net of every twin pair (x1, the outputs, a3, a5, z, the virtual
grounds, d1 and the pair's gates), and the row wiring_asymmetry holds the largest difference to 3 % of the pair's
mean. The extraction reaches 1.5 %, on the pair's gates. DRC (the kit's KLayout deck) finds no error and LVS
matches, in signoff/int1.toml. That configuration also plants a layout fault, the pair's gates taken from the
wrong side of the input chopper, which LVS catches.

## Commands

    make sim     # the modulator at tt at a DC input of +0.28 V (VIN=-0.28 for the other): density, swings, power
    make test    # the project's own tests beside signoff run on each configuration in signoff/

Longer runs outside CI, each recorded in doc/datasheet.rst with what it printed:

    make sine          # 2,560 cycles of the transistor modulator with a -3 dBFS tone, against the model
    make curves plots  # the model's spectrum, SNDR against level and clipping curves, drawn into doc/
    make crossings     # the shortest bench of each block at the crossings of the ranges
    make reltol        # sdm_dc and int1_step at reltol 1e-4 and 1e-3 at the four corners (doc/reltol.rst)

`make test` is what CI runs (`.ci/run`, which installs what it uses and then prints signoff/pending). Both draw
and extract int1 first (`make layout`, `make extracted`). `make crossings` runs the crossing corners and `make
picture` redraws doc/int1_layout.png.

The sign-off tool `signoff` is needed for both commands (`signoff help`). It judges every bench against the limits
copied unchanged from the locked files into signoff/*.limits.toml. Its last line is the verdict, and only SIGNOFF
PASS is signed off. In the CI run of commit de2d08d, signoff/int1.toml ended with SIGNOFF PASS and
signoff/raksigmadelta.toml with SIGNOFF OPEN, since the one item that failed was the listed miss of the fault
cmfb2_references_swapped, which is on the pending list, signoff/pending, with its reason. `signoff run signoff/raksigmadelta.toml --release` was not run on
the chopped release, and the pending list says why. A release allows nothing open, so with that listed miss it
cannot end with SIGNOFF PASS. Python 3 with NumPy runs the measurement
scripts in measure/, ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT runs the decks, and KLayout, Magic and
netgen draw, check and extract the layout. Icarus Verilog runs the decimator's testbenches, and the kit's stock
OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and its slang frontend) takes the decimator to a
routed layout. matplotlib is needed only by `make plots`, which installs it.

## Simulation time

The bench sdm_rate runs 30 cycles of the modulator at each corner and projects a 300-cycle run. Its deck at tt,
with int1 extracted and folded, took 84.8 CPU-s run by ngspice alone on the machine (2.8 s a cycle, 14.1 minutes
for 300 cycles), against the 5 CPU minutes that the project aims at. The same bench had taken 113.4 s alone on
an earlier day (`signoff sim signoff/raksigmadelta.toml sdm_rate --corner tt --samples 0`, code of commit
2bf33cb, the circuit of this release), so the machine's own speed moves these figures by a third. The 30 cycles
take 48,472 Newton iterations at 425 time points a cycle, and a profile (perf, 8 cycles) puts two thirds of the
time in the evaluation of PSP103, whose 203 transistors are all evaluated at every iteration; the clock generator
with its chop divider holds 76 of them. Run side by side in earlier conditions, the first release's deck took
30.7 s and the chopped one 58.0 s, before the forced time points over the chop edges and the comparator's
regeneration. With the chop pin low, the chopper held straight, the deck took 7 % fewer iterations, so its kicks
take little of the difference. doc/failures/ci-time-limit.md lists the trials on the deck.

Runs that the sign-off would make twice are made once. The model benches of a corner share one set of block runs.
model_match at tt reads sdm_dc's plain runs at tt, which simulate the same circuit, where they have ended and been
judged. A planted fault's run takes from the run it plants into each block run of the model whose circuit its
patch leaves as it was (measure/model_blocks.py keys each by its circuit). The unit tests run beside the
sign-off. In the CI run of commit a05d84c (`.ci/run` on a clean clone, 8 cores), `make test` took 109.2 minutes
and 836 CPU minutes (49,977 s user and 210 s system). The 26 sdm_dc runs took 15.9 to 22.1 CPU minutes each, 495
in all, with eight side by side, the six transistor runs of model_match 14.3 to 17.9 minutes, 96 in all, and the
planted faults 414 s against 661 s in the CI run of commit de2d08d. That run had taken 111.3 minutes and 828 CPU
minutes, its sdm_dc runs 459, so the machine ran about 8 % slower on the later day. The CI run of commit aac8733
on CI's own machine was stopped at the 120-minute limit (doc/failures/ci-time-limit.md). `make test` kept within
the limit on this machine by 11 minutes, misses the 30 minutes that CI aims at, and a machine with 2 cores would
need about 7 hours, so both the CI time and the 300-cycle budget stand on the pending list. `.ci/run` prints the
wall and CPU time of `make test`, and a line every 15 minutes while it runs.

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file: ota1 with its choppers, cmfb1, ota2, cmfb2, sc1, sc2, comparator, clkgen with the chop divider, dacdrv, bias, and the parents int1, int2, sdm2 |
| layout/ | int1.py, the layout of the first integrator; fold.py, which folds the extracted fingers and drops the dummies; picture.py |
| benches/ | ngspice decks, one a bench, the decimator's testbenches, and the configurations of the runs outside CI (crossings, sine, curves, reltol) |
| measure/ | the measurements that the benches' post scripts run, and the command benches: ota1_ac with its loop break, the symmetry of int1's extraction, the model benches, the decimator bench and its flow |
| model/ | the Python model: the loop with its impairments, the sinc3 decimation and the sine-fit estimator |
| rtl/ | sinc3_decimator.sv, the decimator in SystemVerilog |
| flow/ | the decimator's OpenROAD flow configuration, constraints and slack script |
| tests/ | unit tests of the measurements and the model, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits (with those of int2, the comparator and clkgen, whose cells are not drawn yet) and the pending list |
| doc/ | the datasheet with its plots and plots.py, the design review, the crossing runs, the comparison of transient tolerances, and one note for each design failure met |
