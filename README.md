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

Every block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. This release
works at the typical corner and is run at every corner of the specification. The layout, the Python model and the
sinc3 decimator are not built yet.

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

RESULTS

## Commands

    make sim     # the modulator at tt at a DC input of +0.28 V (VIN=-0.28 for the other): density, swings, power
    make test    # the project's own tests, then signoff run on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs what it uses and then prints signoff/pending).

The sign-off tool `signoff` is needed for both commands (`signoff help`). It judges every bench against the limits
copied unchanged into signoff/raksigmadelta.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. This release ends with SIGNOFF OPEN: every item that fails is on the pending list, signoff/pending,
with its reason. Python 3 with NumPy runs the measurement scripts in measure/, and ngspice 45 with the IHP SG13G2
kit under $PDK_ROOT runs the decks.

## Simulation time

CPUTIME

## Files

| folder | contents |
|---|---|
| spice/ | one cell a file: ota1, cmfb1, ota2, cmfb2, sc1, sc2, comparator, clkgen, dacdrv, bias, and the parents int1, int2, sdm2 |
| benches/ | ngspice decks, one a bench |
| measure/ | the measurements that the benches' post scripts run |
| tests/ | unit tests of the measurements, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and one note for each design failure met |
