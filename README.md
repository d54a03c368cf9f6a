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

Every block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. The first
integrator (ota1, cmfb1 and sc1 under their parent int1) is drawn, passes DRC and LVS, and is simulated from its
extraction in every bench that holds it. The rest of the modulator is simulated from its schematics, at the four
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
 clk ---> clkgen ---> phi1 phi1b phi1e phi2 phi2b phi2e (non-overlapping, early phases on the top-plate switches)
 ibias -> bias -----> ibn1 (10 uA), ibn2 (2.5 uA), vcmi (vdd/4)

 bs, clk, rst ---> sinc3_decimator (rtl/) ---> data[21:0], valid (20 kHz words)
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 2.56 MHz, 50 % duty, phase 1 follows clk high |
| ibias | in | 10 uA into the pin, held at an NMOS gate-source voltage |
| refp, refn | in | vcm + 0.2 V and vcm - 0.2 V |
| vcm | in | vdd/2 |
| inp, inn | in | +-0.4 V differential full scale, common mode vcm +- 50 mV |
| bs | out | bitstream, valid from a few ns after clk rises, sampled on the falling edge of clk |

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit 003bd52 (`make test`, which runs
`signoff run` on signoff/raksigmadelta.toml and signoff/int1.toml), and is the worst over the corners that its row
names: tt, ss_cold, ss_hot and ff_cold, or tt alone for density_tt, power, the ideal model and the mismatch sigmas
(and over vin = +-0.28 V and three mismatch samples where the row has them). The bench column names the bench of
that run, and the source column says whether the figure is the model's, the schematic's or comes with int1
extracted. "int1 extracted" means that
the bench simulates int1 from Magic's extraction of the layout, with its fingers folded, and every other cell
from its schematic. The mismatch figures are sigmas of 30 samples at tt.

| row | figure | limit | worst at | source | bench |
|---|---|---|---|---|---|
| ota1_gain | 72.8 dB | 60 dB or more | ss_hot | int1 extracted | ota1_ac |
| ota1_pm | 63.7 deg | 60 deg or more | ff_cold | int1 extracted | ota1_ac |
| ota1_cm_pm | 71.6 deg | 45 deg or more | ss_cold | int1 extracted | ota1_ac |
| ota2_pm | 69.7 deg | 60 deg or more | ff_cold | schematic | ota2_ac |
| ota2_cm_pm | 60.5 deg | 45 deg or more | ss_cold | schematic | ota2_ac |
| int1_settle | 106.0 ns | 160 ns or less | ss_cold | int1 extracted | int1_step |
| comp_resolve | 1.61 ns | 8 ns or less | ss_cold | schematic | comp |
| density_tt | 0.0023 | 0.02 or less | tt | int1 extracted | sdm_dc |
| density | 0.0102 | 0.02 or less | ss_hot, vin -0.28 V, sample 1 | int1 extracted | sdm_dc |
| swing1 | 0.664 V | 0.68 V or less | ff_cold, vin +0.28 V, sample 1 | int1 extracted | sdm_dc |
| swing2 | 0.657 V | 0.68 V or less | ff_cold, vin +0.28 V, sample 1 | int1 extracted | sdm_dc |
| power | 0.336 mW | 1.0 mW or less | tt | int1 extracted | sdm_dc |
| startup | 16 cycles | 20 or less | ss_cold | int1 extracted | sdm_startup |
| ota1_offset (stretch) | 1.51 mV | printed | tt, 30 samples | int1 extracted | mismatch |
| comp_offset (stretch) | 7.20 mV | printed | tt, 30 samples | schematic | mismatch |
| cap_ratio (stretch) | 0.028 % | printed | tt, 30 samples | int1 extracted | mismatch |
| density_match | 0.0039 | 0.01 or less | ss_cold, vin +0.28 V | model against int1 extracted | model_match |
| sndr | 76.49 dB | 76 dB or more | ss_hot | model | model_sndr |
| dynamic_range (stretch) | 79.90 dB, missed | 84 dB or more | ss_hot | model | model_sndr |
| sfdr (stretch) | 93.37 dB | 85 dB or more | ss_hot | model | model_sndr |
| qnoise | 0.585 dB | 1 dB or less | tt | ideal model | model_ideal |
| clip_knee | 1.5 full scales | 1.3 to 1.8 | tt | ideal model | model_ideal |
| decimator_bench | 0 failures | 0 | no corner | RTL in Icarus | decimator |
| decimator_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus | decimator |
| flow_setup_slow, flow_hold_slow | 171.58 ns, 0.372 ns | 0 or more | slow Liberty, 5 % derate | routed layout | decimator_flow |
| flow_setup_fast, flow_hold_fast | 173.66 ns, 0.127 ns | 0 or more | fast Liberty, 5 % derate | routed layout | decimator_flow |
| flow_route | 0 violations | 0 | no corner | routed layout | decimator_flow |

"model" means the Python model in model/, whose parameters come from block simulations (amplifier curves, the
first integrator's step, the comparator's trip points and OTA1's .noise) that the same bench made at the same
corner with int1 extracted. Its noise figures are estimates, since ngspice has no periodic noise analysis. The
model puts OTA1's in-band input noise at 20.5 uV rms at tt, four times the architecture's budget, which leaves the
SNDR 0.5 dB of margin at ss_hot and misses the dynamic-range stretch goal (doc/failures/ota1-flicker-noise.md).
doc/datasheet.rst gives the model, the decimator, the runs outside CI and the curves.

The project's own rows:

| row | figure | limit | worst at | source | bench |
|---|---|---|---|---|---|
| ota1_gain_icm | 71.7 dB | 60 dB or more | ss_hot, input common mode vcm + 50 mV | int1 extracted | ota1_ac |
| ota1_pm_icm | 63.6 deg | 60 deg or more | ff_cold, vcm - 50 mV | int1 extracted | ota1_ac |
| int1_settle_icm | 106.2 ns | 160 ns or less | ss_cold, vcm - 50 mV | int1 extracted | int1_step |
| ota1_break | 8 terminals moved | exactly 8 | every corner | int1 extracted | ota1_ac |
| swing1_margin | 0.664 V | 0.65 V or less | ff_cold, vin +0.28 V, sample 1 | int1 extracted | sdm_dc, missed, pending |
| swing2_margin | 0.657 V | 0.65 V or less | ff_cold, vin +0.28 V, sample 1 | int1 extracted | sdm_dc, missed, pending |
| clock_nonoverlap | 1.55 ns | 1 to 5 ns | ff_cold | int1 extracted as the load | clkgen |
| clock_early | 0.76 ns | 0.5 ns or more | ff_cold | int1 extracted as the load | clkgen |
| clock_edge | 0.73 ns | 1 ns or less | ss_hot | int1 extracted as the load | clkgen |
| clock_phase2 | 189.8 ns | 185 ns or more | ss_cold | int1 extracted as the load | clkgen |
| comp_hysteresis | 0.0008 mV | -0.3 to 0.3 mV | ss_cold | schematic | comp |

signoff/int1.toml holds int1_settle (106.0 ns at ss_cold), ota1_gain, ota1_pm, ota1_cm_pm and ota1_break on the
extraction of int1 alone, with the same figures, and ends with SIGNOFF PASS. The swing rows hold the continuous
peak of each integrator output. The settled states peak at 0.634 V (V1) and 0.618 V (V2) in the worst run, and the
phase-start transients add about 30 and 40 mV. The shortest bench of each block was also run at three crossings
of the supply, temperature and process ranges, outside CI, and met every limit there (doc/crossings.rst, `make
crossings`).

## Layout of the first integrator

![int1](doc/int1_layout.png)

layout/int1.py draws int1 with the kit's PCells (`make layout`, build/layout/int1.gds). The cell is 174 by
462 um, 80,550 um2. A column of metal3 routing tracks, the spine, runs down its middle, and every cell is drawn in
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
devices for simulation and drops the dummies, keeping all 414 wiring capacitors (1,905 fF) that Magic found. The
bench symmetry sums that capacitance on each net of every twin pair (x1, the outputs, a3, a5, z, the virtual
grounds, d1 and the pair's gates), and the row wiring_asymmetry holds the largest difference to 3 % of the pair's
mean. The extraction reaches 1.5 %, on the pair's gates. DRC (the kit's KLayout deck) finds no error and LVS
matches, in signoff/int1.toml. That configuration also plants a layout fault, the pair's gates taken from the
wrong side of the input chopper, which LVS catches.

## Commands

    make sim     # the modulator at tt at a DC input of +0.28 V (VIN=-0.28 for the other): density, swings, power
    make test    # the project's own tests, then signoff run on each configuration in signoff/

Longer runs outside CI, each recorded in doc/datasheet.rst with what it printed:

    make sine          # 2,560 cycles of the transistor modulator with a -3 dBFS tone, against the model
    make curves plots  # the model's spectrum, SNDR against level and clipping curves, drawn into doc/
    make crossings     # the shortest bench of each block at the crossings of the ranges
    make reltol        # sdm_dc and int1_step at reltol 1e-4 and 1e-3 at the four corners (doc/reltol.rst)

`make test` is what CI runs (`.ci/run`, which installs what it uses and then prints signoff/pending). Both draw
and extract int1 first (`make layout`, `make extracted`). `make crossings` runs the crossing corners and `make
picture` redraws doc/int1_layout.png.

The sign-off tool `signoff` is needed for both commands (`signoff help`). It judges every bench against the limits
copied unchanged into signoff/raksigmadelta.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. signoff/int1.toml ends with SIGNOFF PASS. signoff/raksigmadelta.toml ends with SIGNOFF OPEN: every
item that fails is on the pending list, signoff/pending, with its reason. `signoff run signoff/raksigmadelta.toml --release`, run
once on the clean clone of commit 003bd52, ended with SIGNOFF FAIL, since a release allows nothing open and three
items are: swing1_margin, swing2_margin and the listed miss of the fault cmfb2_references_swapped. Python 3 with NumPy runs the measurement
scripts in measure/, ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT runs the decks, and KLayout, Magic and
netgen draw, check and extract the layout. Icarus Verilog runs the decimator's testbenches, and the kit's stock
OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and its slang frontend) takes the decimator to a
routed layout. matplotlib is needed only by `make plots`, which installs it.

## Simulation time

The bench sdm_rate runs 30 cycles of the modulator at each corner and projects a 300-cycle run. With int1
extracted and folded it took 19.7 CPU-s at tt (0.66 s a cycle, 3.3 min for 300 cycles) and 21.5 s at ff_cold
(3.6 min), from `signoff sim signoff/raksigmadelta.toml sdm_rate`. In the CI run of this release (`.ci/run` on a
clean clone of commit 003bd52, both configurations side by side) the 26 runs of sdm_dc took 2.9 to 3.9 minutes each
while eight ran side by side, the 8 runs of model_match (block runs and a 300-cycle sdm2 run) 4.8 to 6.3 minutes,
model_sndr 1.8 to 2.0 minutes a corner, model_ideal 1.0 minute and the decimator's flow 232 s on 8 cores. `make
test` took 1687 s and the whole of `.ci/run` 28 min 11 s on 8 cores. The last CI run before the release, on a clean clone of the
final code with ../shared beside it, took 2067 s for `make test` on the same 8 cores, over the 30 minutes that CI
aims at. The total CPU time of the benches (about 190 CPU minutes) leaves little room on 8 cores, and the runs of
sdm_dc and model_match take most of it.

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file: ota1, cmfb1, ota2, cmfb2, sc1, sc2, comparator, clkgen, dacdrv, bias, and the parents int1, int2, sdm2 |
| layout/ | int1.py, the layout of the first integrator; fold.py, which folds the extracted fingers and drops the dummies; picture.py |
| benches/ | ngspice decks, one a bench, the decimator's testbenches, and the configurations of the runs outside CI (crossings, sine, curves, reltol) |
| measure/ | the measurements that the benches' post scripts run, and the command benches: ota1_ac with its loop break, the symmetry of int1's extraction, the model benches, the decimator bench and its flow |
| model/ | the Python model: the loop with its impairments, the sinc3 decimation and the sine-fit estimator |
| rtl/ | sinc3_decimator.sv, the decimator in SystemVerilog |
| flow/ | the decimator's OpenROAD flow configuration, constraints and slack script |
| tests/ | unit tests of the measurements and the model, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and plots.py, the design review, the crossing runs, the comparison of transient tolerances, and one note for each design failure met |
