# Settling step shifted by the start of the run

With the second stage of ota1 at twice its current, int1_step at ss_hot failed its own check: the dac walk ran
from -0.174 V to +0.226 V instead of -0.2 V to +0.2 V (schematic). The operating point left the cmfb control
nodes floating, the output common mode fell to 0.09 V in the first cycles, and the integrator lost part of the
first dac charges, which no later cycle restores. The first design had the same collapse (0.18 V) but lost only
a few mV. The bench now starts both cmc nodes near the bias diode level, where they sit in operation, and the
walk at ss_hot runs from -0.1999 V to +0.1999 V.
