# Phase margin lost to the chopper and the redraw

With the choppers drawn and ota1's halves mirrored, ota1_pm fell from 63.7 deg to 61.3 deg at ff_cold (held phase
1, crossed chop state, int1 extracted), 2.4 deg against the 1.5 deg that the choppers were allowed. The crossed
state is 1 deg worse than the straight one, because its first-stage wiring is longer. Lengthening the Miller
resistors from 17.4 to 22 um (4.6 to 5.8 kOhm) moved the zero to the peak of the margin and gave 62.6 deg at
ff_cold, 64.6 deg at tt.
