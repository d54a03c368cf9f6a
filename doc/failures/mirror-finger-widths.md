# Output common mode 0.2 V low after the first layout cut

To keep the extracted device count low, the first drawing of int1 gave the second-stage PMOS of ota1 two 50 um
fingers against the single 20 um finger of the bias diode, and the bottom halves of the drivers 10 um fingers
against the 4 um finger of the first-stage loads. The PSP model of this kit does not scale the drain current with
the total width alone, so the copies ran off their ratios and the common-mode loop ran out of range. On the
schematic at tt, ota1_ac put the output common mode 194 mV below vcm and refused the operating point, and
int1_step at ss_hot began its step at -0.158 V. Each copy now repeats its reference finger exactly (MB, MT and
M6 in 20 um fingers, the bottom halves of loads and drivers in 4 um fingers). Only the top halves of the
self-cascodes, which sit in weak inversion and moved the common mode by under 2 mV, keep wider fingers.
