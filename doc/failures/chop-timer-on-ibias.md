# Chop timer kicking the bias line

The chop timer's current source first mirrored the ibias diode directly. Its gate charge changes each time the
source turns on and off, and on the shared ibias line that moved the references of the first integrator. In the
held phase 2 of ota1_ac the output common mode then sat 8.5 mV below vcm at tt and 9.6 mV at ff_cold (int1
extracted), against 0.4 mV with the timer fed from an ideal reference, close to the 10 mV at which the bench
refuses its operating point.

bias now has a branch of its own for the timer (ibn3, 2.5 uA), which clkgen takes on a PMOS diode of its own
(port ibc). The common-mode error is back to -0.4 mV at tt and -1.0 mV at ff_cold.
