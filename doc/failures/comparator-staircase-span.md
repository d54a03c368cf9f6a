# Comparator staircase too narrow for the model

The model first read the comparator's trip points from a staircase of 10 mV steps across +-205 mV. With the
planted slip that leaves out the latch-node precharge, the hysteresis is about 280 mV at tt, ss_hot and ff_cold
but 600 mV at ss_cold, so at ss_cold no trip point lay within the staircase and model_sndr exited with an error.
The sign-off counts a run without a value as no change, so the fault was not caught although the SNDR fell to 61
to 65 dB at the other corners. The staircase now spans +-410 mV in 20 mV steps, which reads 600 mV at ss_cold and
takes the SNDR there to 47 dB.
