# Operating point at ss_cold

With the clock outputs loaded by the real switch gates, the operating point at ss_cold failed in every stepping
method. The SR latch and the capacitor-only nodes of the switched-capacitor cells had no defined state, and
ngspice fell back to a transient operating point (once with its voltages at NaN). In int1_step at ss_cold with the
input common mode at vcm + 50 mV, that fallback left the first integrator at 0 V instead of -0.2 V before the step.

The benches now give a .nodeset of the clock phases (and of q where the comparator is present), and a shunt of
1e12 Ohm on every node (`.option rshunt=1e12`), whose time constant on a virtual ground is seconds. The amplifier
benches start from zero with uic and a supply ramp. measure/settle.py refuses a step that does not run from
-0.2 V to +0.2 V within 20 mV.
