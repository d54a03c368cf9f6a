# Start-up judged on switching spikes

The first sdm_startup measure judged every sample, and every clock edge puts 20 to 46 mV common-mode spikes of 1 to
3 ns on both integrator outputs (S4 charge injection, and comparator kickback on OTA2). The row then failed although
the settled common modes were within 2 mV. measure/startup.py now judges the common modes 2 ns before each clock
edge, where each phase has settled.
