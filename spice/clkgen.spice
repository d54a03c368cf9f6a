.subckt clkgen vdd vss clk chop ibc phi1 phi1b phi1e phi2 phi2b phi2e chp chn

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
* Both latches are clocked inverters, so no pass gate joins two stored nodes and neither can be written back.
XMW vdd vss nextb next phi2 phi2b clkgen_cinv wn=0.3u wp=0.6u
XMI vdd vss next nextf clkgen_inv wn=0.3u wp=0.6u
XMK vdd vss nextf next phi2b phi2 clkgen_cinv wn=0.3u wp=0.6u $ keeper, off while the master is written
XMC1 next vss cap_cmim w=2.6u l=2.6u $ 10 fF on each stored node, as on the slave's
XMC2 nextf vss cap_cmim w=2.6u l=2.6u

* timer, cleared outside phase 1 and charged by a copy of ibc in phase 1
* The delay is C Vth / I. The slow corners have the larger capacitor and the lower supply, the fast ones the
* smaller capacitor and the higher supply, so the delay stays near 12 ns at all four corners, where an rc spreads
* from 0.8 to 1.2 of its value. The mirror has its own diode, since its gate kicks as the source turns on and
* off, and on the ibias line they had moved the amplifier's references by several mV.
XTD ibc ibc vdd vdd sg13_lv_pmos w=4u l=1u $ takes the 2.5 uA that bias sinks from ibc
XTS top phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ above the source, so timer shares no charge with its drain
XTM timer ibc top vdd sg13_lv_pmos w=4u l=1u
XTR timer phi1b vss vss sg13_lv_nmos w=1u l=0.13u $ clears timer within the 190 ns of phase 2
XTC timer vss cap_cmim w=4.47u l=4.47u $ 30 fF, about 45 fF with the drains and gate on timer
* Three stages of gain turn the slow ramp into sharp strobes, so the slave's writer and keeper pass each other
* quickly. With one stage the strobes took 2 ns, and the model's comparator run at ff_cold stopped with 'timestep too
* small' in that overlap.
XTI1 vdd vss timer sharp clkgen_inv wn=0.3u wp=0.6u $ threshold near mid-rail
XTI2 vdd vss sharp sharpb clkgen_inv wn=0.3u wp=0.6u
XTI3 vdd vss sharpb strobeb clkgen_inv wn=0.3u wp=0.6u
XTI4 vdd vss strobeb strobe clkgen_inv wn=0.3u wp=0.6u

* slave, open once the timer has run
* The keeper pulls straight up harder than it pulls it down, so a supply ramp leaves the divider in the straight
* state and never at its midpoint.
XSW vdd vss next straight strobe strobeb clkgen_cinv wn=0.3u wp=0.6u
XSI vdd vss straight crossed clkgen_inv wn=0.3u wp=0.6u
XSK vdd vss crossed straight strobeb strobe clkgen_cinv wn=0.15u wp=0.6u $ keeper, strong pull-up

* stored nodes held by capacitors
* With only their gates and wiring on them, the simulator flipped a held latch now and then in a step of a few
* hundred ps as the timer crossed its threshold, so the chopper missed a cycle. 10 fF on each node, which costs
* the clocked inverters about 0.2 ns, ended it at every corner.
XSC1 straight vss cap_cmim w=2.6u l=2.6u
XSC2 crossed vss cap_cmim w=2.6u l=2.6u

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
XCW15 next vss cparasitic c=1f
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

* inverter enabled while en is high
.subckt clkgen_cinv vdd vss a y en enb wn=0.3u wp=0.6u
XMP1 up a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 y enb up vdd sg13_lv_pmos w={wp} l=0.13u
XMN2 y en down vss sg13_lv_nmos w={wn} l=0.13u
XMN1 down a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends clkgen_cinv
