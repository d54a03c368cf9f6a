# Held operating point with the divider's latches

Once clkgen held the chop divider's latches, the operating point of the held phases in ota1_ac at ss_cold failed
gmin and source stepping and fell back on a transient one, which now and then returned all zeros (the bench
refuses a supply of 0 V). The deck now holds the divider's stored nodes through 1e12 H inductors at their levels
at the end of the clocked run, as it holds the virtual grounds, and source stepping completes.
