.subckt clkgen vdd vss clk chop phi1 phi1b phi1e phi2 phi2b phi2e chp chn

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

* chop divider, clocked as phase 1 starts
* The next state is chop and not the present one, so the chopper toggles every cycle while chop is high and
* returns to the straight state (chp high) once chop is low. chop is only read at the phi1e edge, so a change on
* the pin never flips the chopper during a charge transfer.
XDI1 vdd vss phi1e ckb clkgen_inv wn=0.3u wp=0.6u $ a light load on phi1e
XDI2 vdd vss ckb ck clkgen_inv wn=0.3u wp=0.6u
XDI3 vdd vss chop chopb clkgen_inv wn=0.3u wp=0.6u
XDN vdd vss chopb state next clkgen_nor2 wn=0.3u wp=1.2u

* master, open while phi1e is low
XTM1n next ckb master vss sg13_lv_nmos w=0.3u l=0.13u
XTM1p next ck master vdd sg13_lv_pmos w=0.6u l=0.13u
XMI1 vdd vss master masterb clkgen_inv wn=0.3u wp=0.6u
XMI2 vdd vss masterb masterf clkgen_inv wn=0.15u wp=0.3u $ weak keeper
XTM2n masterf ck master vss sg13_lv_nmos w=0.15u l=0.13u
XTM2p masterf ckb master vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, open while phi1e is high
* The keeper pulls held up harder than the forward inverter pulls state up, so a supply ramp leaves the divider
* in the straight state and never at its midpoint.
XTS1n masterb ck held vss sg13_lv_nmos w=0.3u l=0.13u
XTS1p masterb ckb held vdd sg13_lv_pmos w=0.6u l=0.13u
XSI1 vdd vss held state clkgen_inv wn=0.6u wp=0.3u $ strong pull-down, weak pull-up
XSI2 vdd vss state heldf clkgen_inv wn=0.15u wp=0.6u $ keeper, strong pull-up
XTS2n heldf ckb held vss sg13_lv_nmos w=0.15u l=0.13u
XTS2p heldf ck held vdd sg13_lv_pmos w=0.3u l=0.13u

* delay into the middle of phase 1
* The rc sets when the chopper switches, clear of the comparator's decision and of both charge transfers. It
* is driven from a balanced inverter, since the keeper-biased state node rises and falls at unequal rates.
XDB vdd vss held drive clkgen_inv wn=0.6u wp=1.2u
XRD drive late vss rppd w=0.5u l=166u $ 86 kOhm
XCD late vss cap_cmim w=11.5u l=11.5u $ 200 fF, 12 ns to mid-rail with XRD
XDI4 vdd vss late lateb clkgen_inv wn=0.8u wp=1u $ threshold near mid-rail, so both edges see the same delay
XDI5 vdd vss lateb crossed clkgen_inv wn=0.3u wp=0.6u
XDI6 vdd vss crossed straight clkgen_inv wn=0.3u wp=0.6u

* non-overlapping chop phases
* Each phase may rise only once the other has fallen at its own gates and a further rc delay has passed.
XNP vdd vss crossed chnlate chpset clkgen_nor2 wn=0.3u wp=1.2u
XNN vdd vss straight chplate chnset clkgen_nor2 wn=0.3u wp=1.2u
XBP1 vdd vss chpset chpsetb clkgen_inv wn=0.3u wp=0.6u
XBP2 vdd vss chpsetb chp clkgen_inv wn=1u wp=2.5u $ 60 fF of chopper gates in 0.3 ns
XBN1 vdd vss chnset chnsetb clkgen_inv wn=0.3u wp=0.6u
XBN2 vdd vss chnsetb chn clkgen_inv wn=1u wp=2.5u
XRP chp chplate vss rppd w=0.5u l=25u $ 13 kOhm
XCP chplate vss cap_cmim w=6.3u l=6.3u $ 60 fF, 0.8 ns with XRP
XRN chn chnlate vss rppd w=0.5u l=25u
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
XCW16 held vss cparasitic c=1f
XCW17 state vss cparasitic c=1f
XCW23 drive vss cparasitic c=1f
XCW18 late vss cparasitic c=1f
XCW19 chpset vss cparasitic c=1f
XCW20 chnset vss cparasitic c=1f
XCW21 chp vss cparasitic c=10f
XCW22 chn vss cparasitic c=10f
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
