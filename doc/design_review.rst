Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below keeps its failing case, its severity, the fix that was made, and the bench, row or run that
covers it now. Findings R9 to R11 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The Miller zero was left out of the phase-margin budget. With the second pole at 2.2 times the loop unity
       gain, a bare Cc puts the right-half-plane zero at 31 to 38 MHz and the margin at 48 to 52 degrees in phase 2,
       and at about 44 degrees in phase 1, where the loop is faster.
     - serious
     - Each Cc has a series rppd nulling resistor, and the second pole lies above 2.2 times the phase-1 unity gain.
       The amplifier benches hold each phase in turn and report the lower margin.
     - rows ota1_pm and ota2_pm (ota1_ac, ota2_ac, both phases)
   * - R2
     - The AC benches read gain and margin at an operating point the circuit never has. With phase 2 held, the
       virtual grounds and cmc touch only capacitors and gates, so gate leakage and a 0.2 mV offset times the DC
       gain set the operating point.
     - serious
     - Each AC deck first runs the clocked integrator to the end of the phase, then holds the floating nodes at
       those levels through 1e12 H bench inductors. The deck prints no figure when its output common mode is more
       than 10 mV from vcm.
     - rows ota1_gain, ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm
   * - R3
     - With the switched-capacitor CMFB inside the amplifier cell, a common-mode injection at the outputs returns
       only through sc1, so the common-mode loop shows no 0 dB crossing and is never measured.
     - serious
     - cmfb1 and cmfb2 are their own cells, the amplifier brings out cmc, and the common-mode loop is broken at cmc.
     - rows ota1_cm_pm and ota2_cm_pm
   * - R4
     - One CMFB for two common-mode nodes. Both stages invert, so a CMFB on the first stage latches at a rail at
       power-up. On the second stage alone, a 3 % mirror difference moves the first-stage output by 0.13 V and the
       second-stage current by up to 3.5 times.
     - serious
     - The CMFB drives the second-stage PMOS sources, and the first stage holds its own output level with a local
       common-mode loop. The first-stage level is printed by the amplifier benches.
     - rows startup and ota1_cm_pm, the stage1_v figure of ota1_ac and ota2_ac
   * - R5
     - The CI budget did not close. Both DC inputs ran in one 600-cycle run, and twenty such runs took 200 CPU
       minutes before any planted fault reran them.
     - serious
     - Each DC input is its own 300-cycle run, the density row shares the swing rows' mismatch runs, a 300-cycle run
       must take at most 5 CPU minutes, and faults are judged by short block benches.
     - the sdm_rate bench and the CPU figures in the README
   * - R6
     - The input common-mode range was never simulated. Inputs at vcm - 50 mV raise the virtual grounds by 50 mV and
       take the input pair near triode at ss_hot, and inputs at vcm + 50 mV at ss_cold leave the tail 0.21 V.
     - moderate
     - vcmi sits in the middle of the window that the input pair and its tail leave at ss_cold and ss_hot. The
       settling and amplifier benches take the input common mode as a parameter.
     - project rows int1_settle_icm, ota1_gain_icm and ota1_pm_icm (input common mode at vcm +- 50 mV)
   * - R7
     - The comparator hysteresis budget (under 10 mV) contradicted the comparator bench, which applies 1 mV after an
       opposite decision. 3 mV of hysteresis met the budget and still repeated the old decision at every corner.
     - moderate
     - Hysteresis must stay under 0.3 mV after the phase 2 reset. The comparator bench prints hysteresis_mv for the
       model.
     - row comp_resolve, figure comp.hysteresis_mv
   * - R8
     - The ideal-model rows passed or failed by stimulus. At -20 dBFS the in-band noise against the formula spreads
       from -0.1 to +1.8 dB over start phases, and a single clipping point at 1.7 full scales spreads from -1.0 to
       +3.6 dB.
     - moderate
     - The stimuli are fixed (a -20 dBFS tone and power averaged over 32 start phases), and the clipping rows became
       one knee row between 1.3 and 1.8 full scales.
     - rows qnoise and clip_knee, with the estimator tests (not built yet)
   * - R9
     - The decimator output wraps. A sinc3 by 128 has a gain of 2^21, so an input held at +0.4 V (all ones after a
       few hundred cycles) sums to +2097152, which a 22-bit two's complement word reads as negative full scale.
     - serious
     - The decimator keeps 23-bit sums and saturates the result to 22 bits, bs maps to +1 and 0 to -1, and its bench
       adds all-ones and all-zeros streams.
     - pending: the decimator is not built yet
   * - R10
     - The drawn first integrator is never checked as a whole. Its leaves pass DRC and LVS, but a layout that swaps
       vgp and vgn between sc1 and ota1, or couples the long virtual-ground wires to the outputs, is joined by ideal
       schematic wiring in every bench.
     - serious
     - int1 is drawn as its own cell with DRC, LVS and extraction, int1_step runs on its extracted netlist, and
       ota1_ac includes the extracted wiring between its cells.
     - pending: the layout is not built yet
   * - R11
     - The promised input common-mode range of vcm +- 50 mV is never simulated. At ss_cold, inputs at vcm - 50 mV
       raise the virtual grounds to 0.32 V and can push the PMOS tail into triode, slowing settling inside the
       documented input range.
     - moderate
     - ota1_ac and int1_step take the input common mode as a parameter, and project rows hold both ends of the
       range to the existing limits at every corner.
     - project rows int1_settle_icm, ota1_gain_icm and ota1_pm_icm
