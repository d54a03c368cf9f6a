# OTA1 phase margin at fast transistors and 85 C

With Cc = 1.2 pF and Rz = 22 um of rppd (5.8 kOhm), ota1_pm read 58.72 deg at ff, 1.08 V, 85 C with best-case
passives and 58.79 deg at 1.32 V (ota1_ac on the folded extraction, phase 1 with the chopper crossed). CI's corners
took fast transistors only at -20 C, and the crossing ff_hot_low has typical passives, so neither showed it.
Best-case passives make Rz, Cc and the loads smaller, and 85 C lowers the second pole further than the loop's
unity-gain frequency (ff_cold read 62.65 deg at the same supply). Rz had been chosen at ff_cold, and a longer one
costs margin at ss_cold (63.9 deg at 1.32 V with 26 um).

The trials changed the devices in the folded extraction and in the schematic of int1 without redrawing it. Margin
is the lower of ff_hot_1v08 and ff_hot_1v32, settling the longer of ss_cold and ss_hot (int1_step of
signoff/int1.toml):

| change | ota1_pm | int1_settle |
|---|---|---|
| none | 58.72 deg | 119.3 ns |
| Rz 26 um | 59.81 deg | not run |
| second stage 1.2 times wider (120 uA) | 61.42 deg | 126.4 ns |
| second stage 1.4 times wider (140 uA) | 63.57 deg | 136.4 ns |
| Cc 1.3 pF, Rz 20.3 um | 61.27 deg | 127.1 ns |
| Cc 1.3 pF, Rz 22 um | 61.99 deg | 132.7 ns |
| Cc 1.35 pF, Rz 20 um | 62.64 deg | 132.6 ns |
| Cc 1.3 pF, Rz 20.3 um, second stage 1.2 times | 64.03 deg | 137.5 ns |
| Cc 1.4 pF, Rz 22 um | 65.08 deg | 149.2 ns |
| Cc 1.4 pF, Rz 18 um | 63.01 deg | 131.9 ns |
| Cc 1.4 pF, Rz 16 um | 61.77 deg | 124.0 ns |

Every change that adds margin slows the 0.1 % settling in phase 2 by about 5 ns a degree, since the old loop
reached the band sooner than its single pole would through its light underdamping (Cc 1.4 pF with Rz 22 um
settles as one pole of 19.4 ns at ss_hot). For the same settling, a larger Cc with a shorter Rz gave the most
margin and costs no current. Cc is now 1.4 pF (30.5 um) and Rz 18 um (4.75 kOhm). Redrawn and extracted, the
integrator reads 63.01 deg at ff_hot_1v08 and settles in 131.97 ns at ss_cold (`signoff run signoff/int1.toml`,
SIGNOFF PASS). With the input common mode at vcm, the margin is 63.0 deg or more at every corner of fast, typical
and slow transistors with their passives at 1.08 and 1.32 V and -20 and 85 C, and at the crossings of
doc/crossings.rst, where the input common mode 50 mV low gives 62.8 deg at ff_hot_1v08. signoff/int1.toml holds
both cases as the rows ota1_gain_hot and ota1_pm_hot.

The two cases first went into signoff/int1.toml as corners of their own, which ran int1_step at both as well. In
the CI run of commit 2bf33cb those runs shared the machine with the first four sdm_dc runs, and all four passed
their 20-minute time-out (two later ones did too, on a machine of eight busy runs). The rows now take ff_cold to
85 C instead and add two ota1_ac runs alone.
