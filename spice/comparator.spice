.subckt comparator_inv vdd vss in out wn=0.5u wp=1u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u $ small, a light load on the latch
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u $ twice the nmos for equal edges
.ends comparator_inv

.subckt comparator_nand2 vdd vss a b out
XMna out a stack vss sg13_lv_nmos w=1u l=0.13u $ twice the inverter nmos for the series pair
XMnb stack b vss vss sg13_lv_nmos w=1u l=0.13u
XMpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the inverter pmos
XMpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator_nand2

.subckt comparator vdd vss inp inn clk q qb

* strongarm latch, latchn falls when inp wins
XM0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u $ as wide as one input device, so the pair sets the current
XM1 dp inp tail vss sg13_lv_nmos w=2u l=0.5u $ long for 130 mV of overdrive at ss_cold, narrow for kickback
XM2 dn inn tail vss sg13_lv_nmos w=2u l=0.5u $ long for 130 mV of overdrive at ss_cold, narrow for kickback
XM3 latchn latchp dp vss sg13_lv_nmos w=1u l=0.13u $ minimum length for fast regeneration
XM4 latchp latchn dn vss sg13_lv_nmos w=1u l=0.13u $ minimum length for fast regeneration
XM5 latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the nmos, keeps the latch nodes light
XM6 latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the nmos, keeps the latch nodes light

* precharge while clk is low
XM7 latchn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, the reset lasts 195 ns
XM8 latchp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, the reset lasts 195 ns
XM9 dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains, else the last decision is kept
XM10 dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains, else the last decision is kept

* isolation from the sr latch
* The sr latch loads latchn and latchp only through inverters. A nand input presents a capacitance that depends
* on the state held, and on latchn and latchp directly it gave about 19 mV of hysteresis at tt.
Xisn1 vdd vss latchn setb1 comparator_inv
Xisn2 vdd vss setb1 setb comparator_inv
Xisp1 vdd vss latchp resetb1 comparator_inv
Xisp2 vdd vss resetb1 resetb comparator_inv

* nand sr latch, holds through phase 2
Xsr1 vdd vss setb heldb held comparator_nand2
Xsr2 vdd vss resetb held heldb comparator_nand2

* output buffers for the dac gates and the bs pin
Xbufq vdd vss heldb q comparator_inv wn=1u wp=2u $ two dacdrv gates and the bs pin
Xbufqb vdd vss held qb comparator_inv wn=1u wp=2u $ two dacdrv gates

* wire loads
XCW1 tail vss cparasitic c=1f
XCW2 dp vss cparasitic c=1f
XCW3 dn vss cparasitic c=1f
XCW4 latchn vss cparasitic c=1.5f
XCW5 latchp vss cparasitic c=1.5f
XCW6 setb vss cparasitic c=1f
XCW7 resetb vss cparasitic c=1f
XCW8 held vss cparasitic c=1.5f
XCW9 heldb vss cparasitic c=1.5f
XCW10 clk vss cparasitic c=2f
.ends comparator
