# OTA phase margin with the planned nulling resistor

With a nulling resistor of 1.3/gm2, the phase 1 margin (the faster loop) was 65 degrees on OTA1 and 60.6 degrees on
OTA2 at ff_cold, at the limit. The resistor is now about 2.4/gm2 (4.6 kOhm on OTA1, 18 kOhm on OTA2), which puts the
left-half-plane zero near 2.5 times the phase 1 unity gain and gives 75 and 70 degrees.
