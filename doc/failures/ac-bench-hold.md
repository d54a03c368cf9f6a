# Hold paths of the AC benches

A first version of ota1_ac closed the 1e12 H hold paths for the operating point of the clocked run. The inductors
then carried that DC current into the transient as a constant source. The clocked run now starts from zero with uic
and a supply ramp, so the inductors carry no current until the held operating point. ngspice `meas` inside the
control block printed `name = value` lines that signoff took as figures, so the held levels are read by vector
indexing.
