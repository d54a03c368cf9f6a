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
the band and leaves the heart-sound band from 20 to 500 Hz with 3.3 uV rms of noise or less.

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

{RESULTS}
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
copied unchanged from the locked files into signoff/*.limits.toml. Its last line is the verdict, and only SIGNOFF
PASS is signed off. In the CI run, signoff/int1.toml ended with SIGNOFF PASS and signoff/raksigmadelta.toml with
SIGNOFF OPEN, because the one item that fails, the listed miss of the fault cmfb2_references_swapped, is on the
pending list, signoff/pending, with its reason. `signoff run signoff/raksigmadelta.toml --release` was not run on
the chopped release, and the pending list says why. A release allows nothing open, so with that listed miss it
cannot end with SIGNOFF PASS. Python 3 with NumPy runs the measurement
scripts in measure/, ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT runs the decks, and KLayout, Magic and
netgen draw, check and extract the layout. Icarus Verilog runs the decimator's testbenches, and the kit's stock
OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and its slang frontend) takes the decimator to a
routed layout. matplotlib is needed only by `make plots`, which installs it.

{SIMTIME}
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
