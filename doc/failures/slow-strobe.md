# Slow strobe of the chop timer

With a single inverter on the timer ramp, the slave's strobes took about 2 ns to cross, and for that time the
slave's writer and its keeper both half conducted. The model's comparator block run at ff_cold (the wide staircase
of measure/model_blocks.py, schematic clkgen) stopped there with 'timestep too small' at 22.376 us, and ran through
when the timer capacitor was changed by under 1 %. Three stages of gain now square the ramp before the strobes.
