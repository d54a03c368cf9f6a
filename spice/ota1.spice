.subckt ota1 vdd vss inp inn outp outn cmc ibn chp chn

* bias, every pmos source at the density of this diode
XMB ibn ibn vdd vdd sg13_lv_pmos w=20u l=1u ng=1 $ takes the 10 uA that bias sinks from ibn
XMT tail ibn vdd vdd sg13_lv_pmos w=40u l=1u ng=2 $ 20 uA tail, its fingers on either side of XMB

* input chopper, straight on chp and crossed on chn
* The pair's offset and flicker noise leave the band as a square wave at fs/2. Each gate node has one switch
* opening as its partner closes, so their charges cancel to first order.
XCIpp inp chp gp vss sg13_lv_nmos w=3u l=0.13u $ 590 ohm at ff_hot_low with the virtual ground at 0.32 V
XCInn inn chp gn vss sg13_lv_nmos w=3u l=0.13u
XCIpn inp chn gn vss sg13_lv_nmos w=3u l=0.13u
XCInp inn chn gp vss sg13_lv_nmos w=3u l=0.13u

* input pair, bulk on the common source for headroom at ss_cold
XM1p d1p gp tail tail sg13_lv_pmos w=20u l=1u ng=2 $ about 145 uS at 10 uA, 1u keeps the threshold low at ss_cold
XM1n d1n gn tail tail sg13_lv_pmos w=20u l=1u ng=2

* first stage loads
* Each load is a self-cascode: the wide top device sits in weak inversion and holds the narrow bottom one
* near saturation, which gives about 4 MOhm where a plain device of this kit gives 0.3 MOhm.
XM3pt d1p cms a3p vss sg13_lv_nmos w=40u l=1u ng=1 $ cascode half, weak inversion
XM3pb a3p cms vss vss sg13_lv_nmos w=4u l=2u $ narrow bottom half, sets the first-stage level
XM3nt d1n cms a3n vss sg13_lv_nmos w=40u l=1u ng=1
XM3nb a3n cms vss vss sg13_lv_nmos w=4u l=2u

* local common-mode loop of the first stage
* The loads take their gates from the midpoint of the outputs, so they are diodes to the common mode and
* current sources to the difference. The first-stage level then equals the load gate voltage at 10 uA.
XR1p d1p cms vss rppd w=0.5u l=49.3u b=31 $ 0.8 MOhm, sets most of the first-stage gain, drawn as 32 stripes that equal the 1600u bar
XR1n d1n cms vss rppd w=0.5u l=49.3u b=31

* output chopper, between the loads and the second-stage gates, so the output never flips
* An nmos alone serves the 0.445 V drains at ss_cold, where a pmos half would have no overdrive. It sits in
* series with the first stage's current, so its resistance barely moves the poles.
XCOpp d1p chp x1p vss sg13_lv_nmos w=4u l=0.5u $ 1.3 kOhm at ss_cold, 0.5u for a lower threshold
XCOnn d1n chp x1n vss sg13_lv_nmos w=4u l=0.5u
XCOpn d1p chn x1n vss sg13_lv_nmos w=4u l=0.5u
XCOnp d1n chn x1p vss sg13_lv_nmos w=4u l=0.5u

* second stage, loads ten times the first-stage loads
* The drivers copy the loads, so 100 uA flows where cmc equals ibn and the output sits at vcm. Twice the current
* of a plain Miller stage holds the second pole above the loop unity gain with the load capacitor below.
XM5pt outp x1p a5p vss sg13_lv_nmos w=400u l=1u ng=5 $ ten first-stage loads, weak inversion, so wider fingers are harmless
XM5pb a5p x1p vss vss sg13_lv_nmos w=40u l=2u ng=10 $ ten first-stage loads, finger for finger
XM5nt outn x1n a5n vss sg13_lv_nmos w=400u l=1u ng=5
XM5nb a5n x1n vss vss sg13_lv_nmos w=40u l=2u ng=10
XM6p outp cmc vdd vdd sg13_lv_pmos w=200u l=1u ng=10 $ 100 uA at the diode density, in fingers as wide as XMB
XM6n outn cmc vdd vdd sg13_lv_pmos w=200u l=1u ng=10

* miller compensation
XRzp x1p zp vss rppd w=1u l=18u $ 4.75 kOhm, a longer one adds margin at ff and 85 C but slows settling and costs margin at ss_cold
XRzn x1n zn vss rppd w=1u l=18u
XCcp zp outp cap_cmim w=30.5u l=30.5u $ 1.4 pF, sized for 60 deg at ff, 85 C and bcs, where the second pole is lowest
XCcn zn outn cap_cmim w=30.5u l=30.5u

* output load
* At the start of each phase a capacitor charge lands on the outputs (cs1 through the virtual grounds in phase 2,
* cs2 and the cmfb pair in phase 1) faster than the loop answers. 1 pF across the outputs holds the differential
* output still for those few ns, which keeps the integrator's peak swing near its settled state.
XCL outp outn cap_cmim w=25.8u l=25.8u $ 1 pF differential, 2 pF a side for the differential mode
.ends ota1
