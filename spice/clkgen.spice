.subckt clkgen vdd vss clk chop ibias phi1 phi1b phi1e phi2 phi2b phi2e chp chn

* phase 1 starts on clk high once phase 2 has been off for the non-overlap time
XR1 phi2b done2 vss rppd w=0.5u l=60u $ 31 kOhm, high enough to leave the phi2b edge sharp
XC1 done2 vss cap_cmim w=7u l=7u $ 75 fF, 2.3 ns with XR1
XS1 vdd vss clk done2 set1b clkgen_nand2
XMN1 phi1e set1b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 30 fF of s3 and comparator clock gates in 0.3 ns
XMP1 phi1e set1b vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ wide pull-up, set1b falls slowly

* phase 1 late, rising with phi1e and falling 1 ns after it
XR2 phi1e trail1 vss rppd w=0.5u l=25u $ 13 kOhm
XC2 trail1 vss cap_cmim w=6.3u l=6.3u $ 60 fF, 0.8 ns with XR2
XT1 vdd vss phi1e trail1 late1b clkgen_nor2 wn=0.3u wp=1.2u
XMN3 phi1 late1b vss vss sg13_lv_nmos w=0.8u l=0.13u $ 55 fF of s1 nmos and cmfb gates in 0.3 ns
XMP3 phi1 late1b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN4 phi1b phi1 vss vss sg13_lv_nmos w=1u l=0.13u $ 70 fF of s1 pmos gates in 0.3 ns
XMP4 phi1b phi1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* phase 2 starts on clk low once phase 1 has been off for the non-overlap time
* phi2e is taken from phi1b, the last of the phase 1 gates to turn off.
XR3 phi1b done1 vss rppd w=0.5u l=40u $ 21 kOhm
XC3 done1 vss cap_cmim w=7.6u l=7.6u $ 87 fF, 1.8 ns with XR3
XMN5 busy1 done1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ sharpens the rc ramp for the nor
XMP5 busy1 done1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XS2 vdd vss clk busy1 phi2e clkgen_nor2 wn=0.7u wp=4.5u $ drives 35 fF of s4 gates in 0.3 ns

* phase 2 late, rising with phi2e and falling 1 ns after it
XR4 phi2e trail2 vss rppd w=0.5u l=25u $ 13 kOhm
XC4 trail2 vss cap_cmim w=6.6u l=6.6u $ 65 fF, a little above XC2 to match the phase 1 time
XT2 vdd vss phi2e trail2 late2b clkgen_nor2 wn=0.3u wp=1.2u
XMN9 phi2 late2b vss vss sg13_lv_nmos w=0.45u l=0.13u $ 30 fF of cmfb and dac drive gates in 0.3 ns
XMP9 phi2 late2b vdd vdd sg13_lv_pmos w=1.1u l=0.13u
XMN10 phi2b phi2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ only XR1 and the wire, but fed back
XMP10 phi2b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* chop divider
* The next state is chop and not the present one, so the chopper toggles every cycle while chop is high and
* returns to the straight state (chp high) once chop is low. The master takes chop in phase 2 and closes as phase
* 1 starts, and the slave opens only once the timer below has run, so a change on the pin never flips the chopper
* during a charge transfer.
XDN vdd vss chop straight nextb clkgen_nand2

* master, open while phi2 is high
XTM1n nextb phi2 master vss sg13_lv_nmos w=0.3u l=0.13u
XTM1p nextb phi2b master vdd sg13_lv_pmos w=0.6u l=0.13u
XMI1 vdd vss master masterb clkgen_inv wn=0.3u wp=0.6u
XMI2 vdd vss masterb masterf clkgen_inv wn=0.15u wp=0.3u $ weak keeper
XTM2n masterf phi2b master vss sg13_lv_nmos w=0.15u l=0.13u
XTM2p masterf phi2 master vdd sg13_lv_pmos w=0.3u l=0.13u

* timer, precharged outside phase 1 and run down by a copy of ibias in phase 1
* The delay is C (vdd - Vth) / I. The slow corners have the larger capacitor and the lower supply, the fast ones
* the smaller capacitor and the higher supply, so the delay stays near 12 ns at all four corners, where an rc
* spreads from 0.8 to 1.2 of its value.
XTP timer phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge, done within the 190 ns of phase 2
XTC timer vss cap_cmim w=4.28u l=4.28u $ 27.5 fF, about 42 fF with the drains and gate on timer
XTMT timer ibias tail vss sg13_lv_nmos w=10u l=1u $ one finger of the ibias diode, as in bias
XTMB tail ibias foot vss sg13_lv_nmos w=2u l=2u $ 2.5 uA
XTN foot phi1 vss vss sg13_lv_nmos w=1u l=0.13u $ below the mirror, so timer shares no charge with its drain
XTI1 vdd vss timer strobe clkgen_inv wn=0.3u wp=0.6u $ threshold near mid-rail
XTI2 vdd vss strobe strobeb clkgen_inv wn=0.3u wp=0.6u

* slave, open once the timer has run; straight holds the inverse of the chopped state
* The keeper pulls straight up harder than it pulls it down, so a supply ramp leaves the divider in the straight
* state and never at its midpoint.
XTS1n master strobe straight vss sg13_lv_nmos w=0.3u l=0.13u
XTS1p master strobeb straight vdd sg13_lv_pmos w=0.6u l=0.13u
XSI1 vdd vss straight crossed clkgen_inv wn=0.3u wp=0.6u
XSI2 vdd vss crossed straightf clkgen_inv wn=0.15u wp=0.6u $ keeper, strong pull-up
XTS2n straightf strobeb straight vss sg13_lv_nmos w=0.15u l=0.13u
XTS2p straightf strobe straight vdd sg13_lv_pmos w=0.3u l=0.13u

* non-overlapping chop phases
* Each phase may rise only once the other's gate drive has turned and a further rc delay has passed.
XNP vdd vss straight chnlate chpb clkgen_nand2
XNN vdd vss crossed chplate chnb clkgen_nand2
XBP vdd vss chpb chp clkgen_inv wn=1u wp=2.5u $ 60 fF of chopper gates in 0.3 ns
XBN vdd vss chnb chn clkgen_inv wn=1u wp=2.5u
XRP chpb chplate vss rppd w=0.5u l=25u $ 13 kOhm
XCP chplate vss cap_cmim w=6.3u l=6.3u $ 60 fF, 0.8 ns with XRP
XRN chnb chnlate vss rppd w=0.5u l=25u
XCN chnlate vss cap_cmim w=6.3u l=6.3u

* wire loads
XCW1 set1b vss cparasitic c=1f
XCW2 busy1 vss cparasitic c=1f
XCW3 late1b vss cparasitic c=1f
XCW4 late2b vss cparasitic c=1f
XCW5 done1 vss cparasitic c=1f
XCW6 done2 vss cparasitic c=1f
XCW7 trail1 vss cparasitic c=1f
XCW8 trail2 vss cparasitic c=1f
XCW9 phi1 vss cparasitic c=5f
XCW10 phi1b vss cparasitic c=5f
XCW11 phi1e vss cparasitic c=5f
XCW12 phi2 vss cparasitic c=5f
XCW13 phi2b vss cparasitic c=2f
XCW14 phi2e vss cparasitic c=5f
XCW15 master vss cparasitic c=1f
XCW16 straight vss cparasitic c=1f
XCW17 crossed vss cparasitic c=1f
XCW18 timer vss cparasitic c=2f
XCW19 nextb vss cparasitic c=1f
XCW20 chp vss cparasitic c=10f
XCW21 chn vss cparasitic c=10f
.ends clkgen

.subckt clkgen_nand2 vdd vss a b y
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives only the phi1e inverter
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends clkgen_nand2

* input b is the later one, so its pmos sits at the output
.subckt clkgen_nor2 vdd vss a b y wn=0.3u wp=1.2u
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ series pair
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends clkgen_nor2

.subckt clkgen_inv vdd vss a y wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_inv
