import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import mismatch
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD
CYCLES = 23
# chopping starts in the phase 1 of this cycle, 15 ns after the clock rises
STRAIGHT_CYCLES = 11
CHOP_DELAY_S = 15e-9
SUPPLY = 1.2
VCM = 0.6
VCMI = 0.3
PHI1E_DELAY_S = 3.6e-9
DECISION_DELAY_S = 0.7e-9
# the bench's search: 0, then steps of first that halve every cycle
FIRST_V = 21e-3


def chopper(time, toggles):
    """chp and chn from the straight state, exchanged in the phase 1 of each cycle in toggles."""
    chp, chn = [(0, SUPPLY)], [(0, 0.0)]
    for cycle in toggles:
        edge = (cycle + 0.5) * PERIOD + CHOP_DELAY_S
        falling, rising = (chp, chn) if chp[-1][1] > 0 else (chn, chp)
        falling += [(edge, SUPPLY), (edge + 0.5e-9, 0.0)]
        rising += [(edge + 1e-9, 0.0), (edge + 1.5e-9, SUPPLY)]
    return piecewise(chp, time), piecewise(chn, time)


def integrator_run(time, ratio, offset, gain, charge, cycles, residual, square_sign=1.0, toggles=(), start=0.1,
                   disturb=None, dac_swapped=False):
    """Output and virtual ground (p less n) of an integrator at zero input whose dac alternates every cycle, with
    the transfer of each phase 2 settled 20 ns after the clock falls. The offset is offset until the first cycle in
    toggles, and then residual plus or minus square_sign (offset - residual), starting crossed, as the chopper is
    exchanged in phase 1 of each cycle in toggles. disturb adds charge to the held state of the given cycles, as
    a start-up transient would."""
    disturb = disturb or {}
    held_v, held_g = start, offset - start / gain
    output, ground = [(0, held_v)], [(0, held_g)]
    dac = np.zeros(len(time))
    present, straight = offset, True
    for cycle in range(cycles + 1):
        begin = cycle * PERIOD
        sign = 1.0 if cycle % 2 else -1.0
        if dac_swapped:
            sign = -sign
        # a large virtual-ground spike at the start of every phase 2
        output += [(begin + 2e-9, held_v), (begin + 10e-9, held_v - 0.03 * sign)]
        ground += [(begin + 2e-9, held_g), (begin + 10e-9, held_g + 0.02)]
        settled = (held_v - held_g + present + ratio * (present - 0.4 * sign) + charge) / (1 + (1 + ratio) / gain)
        held_v, held_g = settled, present - settled / gain
        output.append((begin + 20e-9, held_v))
        ground.append((begin + 20e-9, held_g))
        if cycle in toggles:
            # the held charge on ci stays, so the output follows the virtual ground
            edge = begin + PERIOD / 2 + CHOP_DELAY_S
            straight = not straight
            present = residual + square_sign * (offset - residual) * (1 if straight else -1)
            charged = held_v - held_g
            held_v = (charged + present) / (1 + 1 / gain)
            held_g = present - held_v / gain
            output += [(edge, output[-1][1]), (edge + 2e-9, held_v)]
            ground += [(edge, ground[-1][1]), (edge + 2e-9, held_g)]
        if cycle in disturb:
            held_v += disturb[cycle]
            output.append((begin + PERIOD / 2 + 20e-9, held_v))
            ground.append((begin + PERIOD / 2 + 20e-9, held_g))
    inside = (time >= PERIOD / 2 + 5e-9) & (np.floor((time - PERIOD / 2 - 5e-9) / PERIOD) % 2 == 0)
    dac[inside] = SUPPLY
    return piecewise(output, time), piecewise(ground, time), dac


def search(trip, hysteresis=0.0, decisions=CYCLES, first=FIRST_V):
    """Inputs and decisions of the bench's successive approximation."""
    inputs, decided, value, last = [], [], 0.0, 0
    for index in range(decisions):
        threshold = trip + (hysteresis / 2 if last == 0 else -hysteresis / 2)
        last = int(value > threshold)
        inputs.append(value)
        decided.append(last)
        value -= first * 2.0 ** -index * (2 * last - 1)
    return inputs, decided


def comparator_run(time, inputs, decided):
    source, output = [(0, inputs[0])], [(0, 0.0)]
    for index, (value, level) in enumerate(zip(inputs, decided)):
        edge = (index + 0.5) * PERIOD + PHI1E_DELAY_S
        output += [(edge + DECISION_DELAY_S, output[-1][1]), (edge + DECISION_DELAY_S + 0.1e-9, SUPPLY * level)]
        if index + 1 < len(inputs):
            change = (index + 1) * PERIOD + 80e-9
            source += [(change, value), (change + 5e-9, inputs[index + 1])]
    q = piecewise(output, time)
    difference = piecewise(source, time)
    return {"v(phi1e)": synthetic.clock(time - PHI1E_DELAY_S), "v(q)": q, "v(qb)": SUPPLY - q,
            "v(srcp)": VCM + difference / 2, "v(srcn)": VCM - difference / 2}


def piecewise(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def run(ratio=0.5015, offset=2e-3, gain=3000.0, charge=0.025e-3, residual=0.05e-3, trip=7.3e-3, cycles=CYCLES,
        straight_cycles=STRAIGHT_CYCLES, toggles=None, search_options=None, **options):
    time = np.arange(0, cycles * PERIOD + 10e-9, 0.5e-9)
    toggles = range(straight_cycles, cycles) if toggles is None else toggles
    output, ground, dac = integrator_run(time, ratio, offset, gain, charge, cycles, residual, toggles=toggles,
                                         **options)
    inputs, decided = search(trip, **(search_options or {}))
    chp, chn = chopper(time, toggles)
    columns = {"time": time, "v(clk)": synthetic.clock(time), "v(vdd)": np.full(len(time), SUPPLY), "v(dac)": dac,
               "v(outp)": VCM + output / 2, "v(outn)": VCM - output / 2,
               "v(xdut.vgp)": VCMI + ground / 2, "v(xdut.vgn)": VCMI - ground / 2, "v(chp)": chp, "v(chn)": chn}
    return columns | comparator_run(time, inputs, decided)


class Mismatch(unittest.TestCase):
    def measure(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "mismatch.txt", columns)
            return mismatch.measure(Path(folder))

    def test_known_answer(self):
        found = self.measure(run())
        # the switch charge counts as offset: 0.025 mV / 0.5015 on top of each offset
        self.assertAlmostEqual(found["ota1_offset_unchopped_mv"], 2.0 + 0.025 / 0.5015, delta=1e-4)
        self.assertAlmostEqual(found["ota1_offset_mv"], 0.05 + 0.025 / 0.5015, delta=1e-4)
        self.assertAlmostEqual(found["ota1_chop_square_mv"], 1.95, delta=1e-4)
        self.assertAlmostEqual(found["cap_ratio_pct"], 0.3, delta=1e-4)
        self.assertAlmostEqual(found["ota1_gain_db"], 20 * np.log10(3000), delta=0.01)
        self.assertAlmostEqual(found["comp_offset_mv"], 7.3, delta=0.03)

    def test_unchopped_and_chopped_offsets(self):
        found = self.measure(run(offset=2e-3, residual=0.05e-3, charge=0.0))
        self.assertAlmostEqual(found["ota1_offset_unchopped_mv"], 2.0, delta=3e-3)
        self.assertAlmostEqual(found["ota1_offset_mv"], 0.05, delta=3e-3)
        self.assertAlmostEqual(found["ota1_chop_square_mv"], 1.95, delta=3e-3)

    def test_twice_the_residual_reads_twice(self):
        found = self.measure(run(offset=2e-3, residual=0.1e-3, charge=0.0))
        self.assertAlmostEqual(found["ota1_offset_mv"], 0.1, delta=3e-3)
        self.assertAlmostEqual(found["ota1_offset_unchopped_mv"], 2.0, delta=3e-3)

    def test_square_wave_of_either_sign(self):
        plain = self.measure(run(charge=0.0))
        swapped = self.measure(run(charge=0.0, square_sign=-1.0))
        self.assertAlmostEqual(swapped["ota1_offset_mv"], 0.05, delta=3e-3)
        self.assertAlmostEqual(swapped["ota1_offset_mv"], plain["ota1_offset_mv"], delta=1e-3)
        self.assertAlmostEqual(swapped["ota1_chop_square_mv"], plain["ota1_chop_square_mv"], delta=1e-3)

    def test_odd_chopped_count_ends_on_a_whole_period(self):
        # one transfer more would move the mean by a tenth of the square wave
        self.assertAlmostEqual(self.measure(run(cycles=CYCLES + 1, charge=0.0))["ota1_offset_mv"], 0.05, delta=3e-3)

    def test_negative_signs(self):
        found = self.measure(run(ratio=0.499, offset=-2.5e-3, residual=-0.2e-3, charge=0.0, trip=-21.4e-3))
        self.assertAlmostEqual(found["ota1_offset_unchopped_mv"], -2.5, delta=1e-4)
        self.assertAlmostEqual(found["ota1_offset_mv"], -0.2, delta=1e-4)
        self.assertAlmostEqual(found["ota1_chop_square_mv"], 2.3, delta=1e-4)
        self.assertAlmostEqual(found["cap_ratio_pct"], -0.2, delta=1e-4)
        self.assertAlmostEqual(found["comp_offset_mv"], -21.4, delta=0.03)

    def test_finite_gain_leak_removed(self):
        # at a gain of 300 the states sit 0.1 V away from zero, which a plain drift would read as 0.33 mV of offset
        found = self.measure(run(gain=300.0, offset=0.5e-3, residual=0.03e-3, charge=0.0, start=0.2))
        self.assertAlmostEqual(found["ota1_offset_unchopped_mv"], 0.5, delta=1e-4)
        self.assertAlmostEqual(found["ota1_offset_mv"], 0.03, delta=1e-4)
        self.assertAlmostEqual(found["cap_ratio_pct"], 0.3, delta=1e-4)
        self.assertAlmostEqual(found["ota1_gain_db"], 20 * np.log10(300), delta=0.01)

    def test_start_up_cycles_left_out(self):
        plain = self.measure(run())
        early = self.measure(run(disturb={1: 5e-3}))
        late = self.measure(run(disturb={6: 5e-3}))
        self.assertAlmostEqual(early["ota1_offset_unchopped_mv"], plain["ota1_offset_unchopped_mv"], delta=1e-6)
        self.assertGreater(abs(late["ota1_offset_unchopped_mv"] - plain["ota1_offset_unchopped_mv"]), 0.1)

    def test_first_chopped_transfer_left_out(self):
        plain = self.measure(run())
        first = self.measure(run(disturb={STRAIGHT_CYCLES + 1: 5e-3}))
        later = self.measure(run(disturb={STRAIGHT_CYCLES + 3: 5e-3}))
        self.assertAlmostEqual(first["ota1_offset_mv"], plain["ota1_offset_mv"], delta=1e-6)
        self.assertGreater(abs(later["ota1_offset_mv"] - plain["ota1_offset_mv"]), 0.1)

    def test_no_chopped_segment_fails(self):
        with self.assertRaisesRegex(MeasureError, "no chopped segment"):
            self.measure(run(toggles=[]))

    def test_chopper_that_stops_fails(self):
        with self.assertRaisesRegex(MeasureError, "changes 0 times"):
            self.measure(run(toggles=range(STRAIGHT_CYCLES, STRAIGHT_CYCLES + 4)))

    def test_chopper_that_toggles_twice_a_cycle_fails(self):
        columns = run()
        time = columns["time"]
        glitch = (time > 16 * PERIOD + 100e-9) & (time < 16 * PERIOD + 110e-9)
        columns["v(chn)"] = np.where(glitch, SUPPLY - columns["v(chn)"], columns["v(chn)"])
        with self.assertRaisesRegex(MeasureError, "chn changes 3 times"):
            self.measure(columns)

    def test_chopper_that_leaves_the_straight_state_fails(self):
        columns = run()
        time = columns["time"]
        glitch = (time > 7 * PERIOD + 100e-9) & (time < 7 * PERIOD + 110e-9)
        columns["v(chp)"] = np.where(glitch, 0.0, columns["v(chp)"])
        with self.assertRaisesRegex(MeasureError, "straight state"):
            self.measure(columns)

    def test_crossed_state_before_chopping_fails(self):
        columns = run()
        columns["v(chp)"], columns["v(chn)"] = SUPPLY - columns["v(chp)"], SUPPLY - columns["v(chn)"]
        with self.assertRaisesRegex(MeasureError, "straight state"):
            self.measure(columns)

    def test_trip_point_in_both_orders(self):
        inputs = np.array([0.0, 4e-3, 2e-3, 3e-3, 2.5e-3, 2.52e-3, 2.51e-3])
        decided = np.array([0, 1, 0, 1, 0, 1, 1])
        self.assertAlmostEqual(mismatch.trip_point(inputs, decided), 2.505e-3, delta=1e-9)
        self.assertAlmostEqual(mismatch.trip_point(inputs[::-1], decided[::-1]), 2.505e-3, delta=1e-9)

    def test_contradiction_within_hysteresis_limit(self):
        found = self.measure(run(trip=-3.1e-3, search_options={"hysteresis": 0.2e-3}))
        self.assertAlmostEqual(found["comp_offset_mv"], -3.1, delta=0.12)

    def test_contradiction_beyond_hysteresis_limit_fails(self):
        with self.assertRaises(MeasureError):
            mismatch.trip_point(np.array([0.0, 2e-3, 1e-3, 1.5e-3]), np.array([0, 1, 1, 0]))

    def test_trip_point_above_range_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(trip=60e-3))

    def test_trip_point_below_range_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(trip=-60e-3))

    def test_coarse_search_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(search_options={"decisions": 9}))

    def test_equal_comparator_outputs_fail(self):
        columns = run()
        columns["v(qb)"] = columns["v(q)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_dac_that_does_not_alternate_fails(self):
        columns = run()
        columns["v(dac)"] = np.full(len(columns["time"]), SUPPLY)
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_swapped_dac_sign_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(run(dac_swapped=True))

    def test_ground_that_does_not_follow_fails(self):
        columns = run()
        columns["v(xdut.vgp)"] = np.full(len(columns["time"]), VCMI)
        columns["v(xdut.vgn)"] = np.full(len(columns["time"]), VCMI)
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_short_chopped_segment_fails(self):
        with self.assertRaisesRegex(MeasureError, "4 chopped transfers"):
            self.measure(run(cycles=STRAIGHT_CYCLES + 7))

    def test_short_straight_segment_fails(self):
        with self.assertRaisesRegex(MeasureError, "5 settled transfers before chopping"):
            self.measure(run(straight_cycles=9))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            mismatch.measure(Path(folder))

    def test_missing_column_fails(self):
        columns = run()
        del columns["v(xdut.vgn)"]
        with self.assertRaises(MeasureError):
            self.measure(columns)

    def test_missing_chop_column_fails(self):
        columns = run()
        del columns["v(chp)"]
        with self.assertRaisesRegex(MeasureError, "lacks v\\(chp\\)"):
            self.measure(columns)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mismatch.txt"
            synthetic.write(path, run())
            path.write_text(path.read_text().replace("e-0", "e-0,", 1))
            with self.assertRaises(MeasureError):
                mismatch.measure(Path(folder))


if __name__ == "__main__":
    unittest.main()
