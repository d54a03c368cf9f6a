# Clock generator with both phases high

The delay taps of the clock generator are low while their phase is active. The first late-phase buffers were
counted as if the taps were high, so phi1 and phi2 both came out inverted and the generator sat with both phases
high. The phi1b and phi2b buffers are now two stages from the late tap and phi1 and phi2 three stages.
