# Comparator memory

Two faults kept the last decision in the StrongARM latch. With the NAND SR latch wired straight to the latch nodes,
the state-dependent input capacitance of the NAND gates gave about 19 mV of hysteresis at tt (trip points at +9.5 and
-9.5 mV). With no reset on the drains of the input pair, a +1 mV input after a large negative one was decided with
the wrong sign. Two small inverters per side now isolate the SR latch, and reset PMOS devices clear both drains
during phase 2. The hysteresis is below the 0.025 mV resolution of the comp bench at every corner.
