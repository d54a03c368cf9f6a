# Modulator run stopped on the extraction

On Magic's netlist of int1, with one transistor a finger (81 in all), sdm_dc at ff_cold, vin +0.28 V, sample 3
stopped at 36.9 us with "timestep too small" (node vcm_feed), 2.7 ns after a rising clk edge, where phase 2 ends.
The same run also took 180 s for those 37 us, against about 80 s for a run that completes. More Newton iterations a
time point (itl4 of 40 and 100) stopped at the same instant. The run to 40 us completed with the fingers folded
back into one device each (79 s), and also with a 5 ns step limit (102 s), a tighter truncation tolerance or the
default charge tolerance. The signed-off netlist is now the folded extraction (make extracted, layout/fold.py),
which keeps every capacitor that Magic found and leaves 34 transistors in int1.
