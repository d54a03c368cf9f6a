.subckt cmfb2 vdd vss outp outn vcm cmc phi1 phi2 ibn

* clock complements
XMI1n phi1b phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, about 12 fF of switch gates
XMI1p phi1b phi1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u
XMI2n phi2b phi2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMI2p phi2b phi2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u

* sense capacitors
XCMp cmc outp cap_cmim w=6.4u l=6.4u $ 62 fF
XCMn cmc outn cap_cmim w=6.4u l=6.4u

* set a, across the outputs in phase 1, charged to vcm - ibn in phase 2
* Transmission gates with 0.5u channels, because every switched node sits near mid-rail.
XCAp ta bap cap_cmim w=4.05u l=4.05u $ 25 fF, error falls to 0.7 each phase
XCAn ta ban cap_cmim w=4.05u l=4.05u
XSA1pn outp phi1 bap vss sg13_lv_nmos w=0.15u l=0.5u $ a quarter of cmfb1 where the kit allows
XSA1pp outp phi1b bap vdd sg13_lv_pmos w=0.25u l=0.5u
XSA1nn outn phi1 ban vss sg13_lv_nmos w=0.15u l=0.5u
XSA1np outn phi1b ban vdd sg13_lv_pmos w=0.25u l=0.5u
XSA2n cmc phi1 ta vss sg13_lv_nmos w=0.15u l=0.5u
XSA2p cmc phi1b ta vdd sg13_lv_pmos w=0.25u l=0.5u
XSA3pn vcm phi2 bap vss sg13_lv_nmos w=0.15u l=0.5u
XSA3pp vcm phi2b bap vdd sg13_lv_pmos w=0.25u l=0.5u
XSA3nn vcm phi2 ban vss sg13_lv_nmos w=0.15u l=0.5u
XSA3np vcm phi2b ban vdd sg13_lv_pmos w=0.25u l=0.5u
XSA4n ibn phi2 ta vss sg13_lv_nmos w=0.15u l=0.5u
XSA4p ibn phi2b ta vdd sg13_lv_pmos w=0.25u l=0.5u

* set b, the same with the phases swapped, so the outputs see one set in either phase
XCBp tb bbp cap_cmim w=4.05u l=4.05u
XCBn tb bbn cap_cmim w=4.05u l=4.05u
XSB1pn outp phi2 bbp vss sg13_lv_nmos w=0.15u l=0.5u
XSB1pp outp phi2b bbp vdd sg13_lv_pmos w=0.25u l=0.5u
XSB1nn outn phi2 bbn vss sg13_lv_nmos w=0.15u l=0.5u
XSB1np outn phi2b bbn vdd sg13_lv_pmos w=0.25u l=0.5u
XSB2n cmc phi2 tb vss sg13_lv_nmos w=0.15u l=0.5u
XSB2p cmc phi2b tb vdd sg13_lv_pmos w=0.25u l=0.5u
XSB3pn vcm phi1 bbp vss sg13_lv_nmos w=0.15u l=0.5u
XSB3pp vcm phi1b bbp vdd sg13_lv_pmos w=0.25u l=0.5u
XSB3nn vcm phi1 bbn vss sg13_lv_nmos w=0.15u l=0.5u
XSB3np vcm phi1b bbn vdd sg13_lv_pmos w=0.25u l=0.5u
XSB4n ibn phi1 tb vss sg13_lv_nmos w=0.15u l=0.5u
XSB4p ibn phi1b tb vdd sg13_lv_pmos w=0.25u l=0.5u

* wire loads
XCW1 cmc vss cparasitic c=5f
XCW2 ta vss cparasitic c=2f
XCW3 tb vss cparasitic c=2f
XCW4 bap vss cparasitic c=1f
XCW5 ban vss cparasitic c=1f
XCW6 bbp vss cparasitic c=1f
XCW7 bbn vss cparasitic c=1f
XCW8 phi1b vss cparasitic c=2f
XCW9 phi2b vss cparasitic c=2f
.ends cmfb2
