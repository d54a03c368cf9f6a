# Chop edges timed by an RC

The first chop divider delayed its state through an rppd and a cap_cmim to reach the middle of phase 1. The kit's
resistor and capacitor corners move together (wcs +10 % each, bcs -10 % each), and the gates around the RC slow
down at the same corners, so the chop edges fell 9.7 ns after phase 1 started at ff_cold and 19.4 ns at ss_cold
(schematic, clkgen bench). The window of 10 to 20 ns had no margin left at either end.

The delay now comes from a timer that a copy of the bias current charges during phase 1 (C Vth / I). The corners
with the larger capacitor have the lower supply and so the lower threshold, which cancels to first order. The
edges fall 12.6 to 18.5 ns after phase 1 starts over the four corners.
