# Amplifier curves with the common mode frozen

The model first took each amplifier's static curve from a DC sweep with its cmfb control held at the level of the
clocked run. A planted slip in cmfb2, its references swapped, raised the second integrator's output common mode to
0.93 V, yet the sweep still reached +-1.15 V differential: with the control frozen, the common mode fell as the
swing grew, which the switched-capacitor CMFB never lets happen. A bench servo now holds the output common mode
of the swept amplifier at its clocked level (a gain of 10 onto cmc), and the same slip shows a swing of 0.59 V at tt.
With a servo gain of 100 the OTA2 sweep found a second operating point with both outputs at the supply, so the
gain stays at 10.
