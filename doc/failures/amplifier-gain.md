# OTA gain

Plain NMOS loads and second-stage drivers gave 58 to 62 dB. The Early voltage of the NMOS of this kit stays at 2 to
4 V even at channels of 4 to 16 um. The first-stage loads and the second-stage drivers are now self-cascodes (a wide
top device in weak inversion over a narrow bottom one), about 4 MOhm at 10 uA where a plain device gives 0.3 MOhm.
OTA1 reaches 72.9 dB at tt. Since the drivers copy the loads exactly, cmc sits within 2 mV of ibn.
