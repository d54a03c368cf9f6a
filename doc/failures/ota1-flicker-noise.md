# OTA1 flicker noise above its budget

The model's block runs put the input noise of OTA1 at 20.5 uV rms from 100 Hz to 10 kHz at tt (23.1 uV at ss_hot),
against the 5 uV of the architecture's noise budget. The .noise spectrum at the virtual grounds of the held
phase-2 integrator falls as 1/f from 950 nV/rtHz at 100 Hz to 97 nV/rtHz at 10 kHz and flattens near 200 kHz, so
flicker noise sets the in-band figure. Which device contributes most was not broken down. The in-band noise
of the model, 7.3e-10 V^2 at -3 dBFS and tt, is more than twice the budget's 3.0e-10 V^2. The SNDR row is still
met, with its least margin at ss_hot, and the dynamic range misses its stretch goal of 84 dB by about 3 dB.

No fix is in this release. Larger input and load devices in OTA1 would lower the flicker noise, but int1 is drawn
and would have to be redrawn and extracted again. A chopped first integrator, which the specification names for a
later release, removes the flicker noise from the band.
