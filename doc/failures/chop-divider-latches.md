# Chop divider missing cycles

The first divider was a master-slave flip-flop of transmission gates. Two faults made the chopper hold its state
for a cycle now and then, which the amplifier bench found as both held cycles in one chop state.

- The slave was written from the master's stored node, so when it opened, the slave's own charge flipped the
  master back (ff_cold). Writing it from an inverter cured that case.
- With gates and wiring alone on the stored nodes, the simulator flipped a held latch in a single step of a few
  hundred ps as the timer crossed its inverter's threshold, with no node driving it (ff_cold, three of sixteen
  cycles in one run).

The latches are now clocked inverters, so no pass gate joins two stored nodes, and each stored node carries a
10 fF cap_cmim. The row chop_every_cycle counts the judged cycles of every sdm_dc run in which the chop phases did
not change state once.
