# Integrator swing set by phase-start transients

The swing rows take the continuous peak of each integrator output, and swing1 stood at 0.678 V against 0.68 V
(ss_cold, vin -0.28 V, sample 2, schematic) while the settled states peaked at 0.614 V. Two transients added to
the states. At the start of phase 2 the charge of Cs1 lands on the virtual grounds within a ns, and out1 followed
them by 85 % because nothing held the output node before OTA1 answered (a 73 mV overshoot at tt). At the start of
phase 1 the charge of Cs2 and of the cmfb1 switched pair pulled out1 towards zero by 0.23 V, and OTA1, slewing,
came back 62 mV past the state.

Runs of 60 cycles at tt, vin -0.27 V (states of 0.58 V), schematic, gave these overshoots beyond the state:

| change | phase 1 | phase 2 | OTA1 phase margin |
|---|---|---|---|
| none | 62 mV | 73 mV | 74 deg |
| 2 kOhm in series with each dac switch | 62 mV | 48 mV | not measured |
| Cs2 and Ci2 of 125 fF units | 52 mV | 73 mV | 74 deg |
| 1 pF across the OTA1 outputs | 43 mV | 35 mV | 53 deg |
| 1 pF across the outputs, second stage at twice the current, 125 fF units in int2 | 27 mV | 31 mV | 67.5 deg |

The last row is the design. The load capacitor holds the differential output while the charge arrives, and the
doubled second stage keeps the second pole clear of the loop unity gain. A smaller cmfb1 pair was tried as well and
left the output common mode 17 mV from vcm, so it was dropped. The cost is 100 uA more in OTA1 (0.12 mW) and about
8 deg of phase margin, and settling moved from 105.9 to 109.8 ns at ss_cold on the schematic.

The aim was a worst continuous swing of 0.65 V at every corner with mismatch. Three attempts, each over every
corner, both inputs and three samples:

| attempt | swing1 | swing2 |
|---|---|---|
| first design, schematic | 0.678 V (ss_cold, vin -0.28 V, sample 2) | 0.602 V (the same run) |
| the design above, schematic | 0.645 V (ff_cold, vin +0.28 V, sample 2) | 0.620 V (the same run) |
| the design above, int1 drawn and extracted | 0.664 V (ff_cold, vin +0.28 V, sample 1) | 0.657 V (the same run) |

The first design's figures come from a rerun of sdm_dc at ss_cold, vin -0.28 V, with its three samples, the run
that held the worst swing1 in CI. The other two rows are whole runs of sdm_dc at every corner (signoff sim).

In the last run the settled states alone reach 0.634 V and 0.618 V, because the mismatch of that sample moves the
effective input into the range where the ideal loop's states peak, so the transients would have to stay under
16 mV. The rows swing1_margin and swing2_margin hold 0.65 V and stay open. The specification's rows swing1 and
swing2 (0.68 V) are met.
