# Bias currents off by 9 %

The plain NMOS mirrors of the bias cell delivered ibn1 and ibn2 9 % high, because their drains sit at the OTA diode
level (about 0.76 V) while the diode sits at 0.4 V, and the NMOS of this kit has an Early voltage of a few volts.
The mirrors are now self-cascodes, and the quarter copy for OTA2 is one of four equal fingers, so both currents lie
within 2.5 % of 10 uA and 2.5 uA at every corner (bias_dc).
