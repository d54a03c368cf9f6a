Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below keeps its failing case, its severity, the fix that was made, and the bench, row or run that
covers it now. Findings R9 to R11 came from a second reading of the plan, and R12 to R17 from a reading of the
first circuit, its sdm_dc waveforms and the plan for drawing int1. R18 to R29 came from a reading of the first
release (netlists, a per-device noise analysis, the drawn int1 and the model) and of the plan for the chopped
first integrator.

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
     - rows qnoise and clip_knee (model_ideal), with the sine-fit tests in tests/test_sinefit.py
   * - R9
     - The decimator output wraps. A sinc3 by 128 has a gain of 2^21, so an input held at +0.4 V (all ones after a
       few hundred cycles) sums to +2097152, which a 22-bit two's complement word reads as negative full scale.
     - serious
     - The decimator keeps 23-bit sums and saturates the result to 22 bits, bs maps to +1 and 0 to -1, and its bench
       adds all-ones and all-zeros streams.
     - row decimator_bench (held ones read +2097151, held zeros -2097152), and the planted fault
       decimator_sum_narrow, whose 22-bit sums wrap and fail that row
   * - R10
     - The drawn first integrator is never checked as a whole. Its leaves pass DRC and LVS, but a layout that swaps
       vgp and vgn between sc1 and ota1, or couples the long virtual-ground wires to the outputs, is joined by ideal
       schematic wiring in every bench.
     - serious
     - int1 is drawn as its own cell with DRC, LVS and extraction, int1_step runs on its extracted netlist, and
       ota1_ac opens both amplifier loops inside that extraction, so the wiring between the cells is in every
       figure.
     - signoff/int1.toml: drc, lvs and pex of int1, rows int1_settle, ota1_gain, ota1_pm and ota1_cm_pm on the
       extraction, and the planted fault int1_virtual_grounds_swapped (fails lvs)
   * - R11
     - The promised input common-mode range of vcm +- 50 mV is never simulated. At ss_cold, inputs at vcm - 50 mV
       raise the virtual grounds to 0.32 V and can push the PMOS tail into triode, slowing settling inside the
       documented input range.
     - moderate
     - ota1_ac and int1_step take the input common mode as a parameter, and project rows hold both ends of the
       range to the existing limits at every corner.
     - project rows int1_settle_icm, ota1_gain_icm and ota1_pm_icm (on the extraction), and the same sweep at the
       three crossings of doc/crossings.rst
   * - R12
     - The swing rows are set by transients at the start of each phase, not by the integrator states. At the start
       of phase 2 the virtual grounds jump with the charge of Cs1 and out1 follows through Ci1 before OTA1 answers
       (tt, vin 0: states of 0.200 V, a peak of 0.423 V). At the start of phase 1, Cs2 and the cmfb1 pair bring
       their charge onto out1, and OTA1 slews back past the state. The ideal states reach 0.62 V a few mV from
       +-0.28 V, so swing1 stood at 0.678 V against 0.68 V (ss_cold, sample 2).
     - serious
     - OTA1 drives a 1 pF differential load that holds the outputs through the first ns of each phase, and its
       second stage runs at twice the current so that the second pole stays clear of the loop. Cs2 and Ci2 are
       built from 125 fF units. sdm_dc prints the settled-state peaks swing1_state_v and swing2_state_v beside the
       continuous ones.
     - rows swing1 and swing2 (met, 0.664 V worst on the extraction); rows swing1_margin and swing2_margin at
       0.65 V stay open, with three attempts in the design-failure note Integrator swing set by phase-start
       transients
   * - R13
     - The planted circuit fault (Miller capacitors on the first-stage outputs of ota1) stops biting once ota1 is
       simulated from the drawn int1, because no bench reads ota1's schematic any longer.
     - serious
     - The same slip is planted in ota2, which stays a schematic, and is caught by ota2_pm. The slip of the drawn
       cell is a layout fault.
     - faults of signoff/raksigmadelta.toml (ota2_nulling_resistor_bypassed) and signoff/int1.toml
   * - R14
     - Probes inside int1 from a parent lose their nets in the flat extraction (xota/x1p becomes xota_x1p, and only
       probes that start at the extracted instance are rewritten), so sdm_startup voids its runs.
     - serious
     - sdm_startup watches only int2's first stage. int1_step, where int1 is the top instance, and ota1_ac print the
       first-stage level of OTA1. vgp, vgn, cmc, xota_x1p and xota_x1n are labelled in int1's top cell.
     - row startup and the stage1_v figures of int1_step and ota1_ac
   * - R15
     - The ota1 rows can run on ota1's schematic while int1 is drawn, and in kind models the report says "on the
       schematic" either way, so nothing shows the difference. The common-mode loop also needs a break inside the
       extraction.
     - serious
     - ota1_ac is a command bench on int1 that opens the differential loop at the output devices' drains and the
       Miller capacitors' output plates, and the common-mode loop at the second-stage PMOS gates, all found by
       connectivity, and prints how many terminals it moved. A project row holds that count to the signed-off
       netlist's, and signoff/int1.toml repeats the three amplifier rows.
     - rows ota1_break (both configurations), ota1_gain, ota1_pm and ota1_cm_pm in signoff/int1.toml
   * - R16
     - Magic extracts a device per finger, and int1's schematic had 141 fingers, so the modulator run could
       double in CPU time and CI pass 30 minutes.
     - serious
     - int1 is drawn with wide fingers. Copies keep the finger width of their reference, which sets the count at
       81 fingers. The netlist that is signed off folds each transistor's fingers back into one device (34 in
       all) and keeps every capacitor that Magic found.
     - sdm_rate on the extraction and the CI wall time in the README
   * - R17
     - A layout fault aimed at a simulated row errors instead of failing: with LVS broken only labelled nets keep
       their names, and a swapped virtual ground rails the loop so the step measurement raises. The models
       configuration has no LVS at all.
     - moderate
     - The layout fault (vgp and vgn swapped between sc1 and ota1 in layout/int1.py) sits in signoff/int1.toml with
       a build step that redraws the GDS, and fails lvs.
     - faults of signoff/int1.toml
   * - R18
     - OTA1's input noise in band was 20.5 uV rms at tt against 5 uV budgeted, nearly all flicker. The input pair
       gave two thirds of the power and the 4u/2u bottoms of the loads one third, the flicker corner sat near
       210 kHz, and 20 to 500 Hz alone held 16.7 uV, which left the SNDR 0.5 dB of margin and the dynamic range
       4 dB short.
     - serious
     - OTA1 is chopped at fs/2, with an input chopper ahead of the pair and an output chopper between the loads and
       the second stage, and clkgen makes the chop phases from a divide-by-2.
     - rows sndr_margin, heart_noise, dynamic_range, ota1_offset_chopped (model_sndr, mismatch)
   * - R19
     - The model injected OTA1's noise from 100 Hz to 10 kHz as white noise and left out everything below 100 Hz,
       so its heart-band noise read 11 dB low.
     - serious
     - The model injects OTA1's noise as a seeded sequence with the spectrum of the held integrator's
       virtual-ground noise, extended below 100 Hz by a K/f fit, and prints the 20 to 500 Hz noise on its own.
     - row heart_noise (model_sndr)
   * - R20
     - The model's sampled OTA1 term integrated the virtual-ground noise to 1 GHz with the switches' noise in it,
       which counted their kT/C twice.
     - serious
     - Only OTA1's devices are summed from the per-device noise of the held integrator, over all frequencies and
       with a weight of one.
     - the single-pole loop test of the recipe (tests/test_device_noise.py), row sndr
   * - R21
     - The datasheet stated neither the decimator's droop nor its aliasing at a 20 kHz word rate.
     - moderate
     - Both are stated, with the band they leave for heart and breath sounds.
     - the datasheet, section The decimator
   * - R22
     - The input pair and the mirror groups ended on taps with no dummy fingers, so well proximity and STI stress
       fell on one half of each.
     - serious
     - Every matched group ends on a dummy finger at both ends, all of whose terminals sit on its rail, and the
       folded netlist drops the dummies and keeps their wiring capacitance.
     - layout reading (doc/int1_layout.png), row lvs of signoff/int1.toml, row ota1_offset_chopped
   * - R23
     - No substrate tie lay within 33 um of the input pair or the second-stage PMOS, while the p side's input
       switches sat 9 um from the pair's well.
     - serious
     - A ring of substrate ties surrounds the pair's well, and rows of ties separate the rows of ota1 and the pin
       row from the PMOS row.
     - layout reading, row drc of signoff/int1.toml
   * - R24
     - ota1 was drawn on one side of the spine, so the wiring capacitance of its p and n nets differed by 5 to 48 %,
       and vgn alone coupled to ibn, vgp alone to cmc.
     - moderate
     - ota1's halves are mirrored about the spine as sc1's are. The bench symmetry sums the wiring capacitance of
       each twin pair from the extraction.
     - row wiring_asymmetry of signoff/int1.toml (1.5 % or less on every pair)
   * - R25
     - Nothing kept the kit's metal fill off the capacitor array and the virtual-ground tracks.
     - moderate
     - NoMetFiller and the Activ and GatPoly nofill layers cover the array and the virtual-ground routing. The
       metal nofill layers are left out, because Magic reads them as obstructions and drops the wiring
       capacitance under them.
     - layout reading, row pex of signoff/int1.toml
   * - R26
     - The chopper switches cost phase margin where OTA1 had least (3.7 deg to spare at ff_cold), a PMOS half of
       the output chopper would see no overdrive at ss_cold, and the held AC bench saw only the chop state it
       ended in.
     - serious
     - NMOS choppers, 3u/0.13u at the input (590 Ohm at ff_hot_low) and 4u/0.5u at the output (1.3 kOhm at
       ss_cold). ota1_ac holds both chop states in both phases and prints the lowest margin. The Miller resistors
       were lengthened to win back the margin that the redraw took.
     - rows ota1_pm (signoff/int1.toml), ota1_pm_icm
   * - R27
     - A chop-state difference taken from final values is the offset, and the leak is (d/2)^2 of the power near
       fs/2, so the bound is 1.8e-4.
     - serious
     - int1_step takes d from the difference of slopes, with a step of each sign in each chop state at reltol 1e-6,
       and its measurement is tested with a known d and 1 mV of chopped offset.
     - row chop_leak of signoff/int1.toml, tests/test_settle.py
   * - R28
     - Drawing the remaining leaves repeats R13 and R14 for each: their planted circuit faults stop reaching the
       simulation, and sdm_startup's probe of int2's first stage vanishes in a flat extraction.
     - serious
     - Open. int2, the comparator and clkgen are not drawn yet, so their faults still reach the simulation and
       sdm_startup still reads int2's schematic.
     - signoff/pending
   * - R29
     - CI had no budget for the chopper: the last run took 2067 s with about 190 CPU minutes, and the change adds
       about 40 transistors.
     - serious
     - sdm_rate is measured on the chopped, drawn modulator, the unchopped offset runs at tt only and the dummies
       are folded out. A relative tolerance of 1e-3 was studied and refused (doc/reltol.rst). The CPU time rose, and
       the README records it with the wall time of CI.
     - sdm_rate, the CI times in the README
   * - R30
     - OTA1's phase margin was 58.7 deg with fast transistors at 85 C and best-case passives, outside CI's corners.
     - moderate
     - Cc 1.4 pF and Rz 4.75 kOhm give 63.0 deg there.
     - row ota1_pm_hot (signoff/int1.toml)
