import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import clock
from measure.waveform import MeasureError

PERIOD = synthetic.PERIOD
VDD = 1.2
FIRST_RISE = 5e-9
CYCLES = 6
NS = 1e-9

# edge middles in ns after the clk edge that starts them: rise for phase 1 and the end of phase 2, fall for the rest
TIMING = {
    "phi2e_end": 2.0, "phi2_end": 3.0, "phi2b_end": 3.0, "drive_end": 3.2,
    "phi1e_begin": 5.2, "phi1_begin": 6.2, "phi1b_begin": 6.2,
    "phi1e_end": 2.0, "phi1_end": 3.0, "phi1b_end": 3.1,
    "phi2e_begin": 5.6, "phi2_begin": 6.6, "phi2b_begin": 6.6, "drive_begin": 6.8,
    "chp_off": 14.0, "chn_on": 15.0, "chn_off": 14.0, "chp_on": 15.0,
}
ACTIVE_LOW = {"phi1b", "phi2b", "rpp", "rpn"}


def ramp(time, middle, edge):
    """0 to 1 linear ramp centred on middle, with a 10-90 % time of edge."""
    full = edge / 0.8
    return np.clip((time - middle + full / 2) / full, 0.0, 1.0)


def chop_middles(rises, timing, toggles, shifts):
    """Edge middles of chp and chn, which start with chp high and change over in the phase 1 of each of the first
    toggles cycles; shifts moves the change of a cycle by the given ns."""
    middles = {"chp": [], "chn": []}
    high, low = "chp", "chn"
    for k in range(toggles):
        shift = shifts.get(k, 0.0)
        middles[high].append((rises[k] + (timing[f"{high}_off"] + shift) * NS, -1))
        middles[low].append((rises[k] + (timing[f"{low}_on"] + shift) * NS, +1))
        high, low = low, high
    return middles


def build(timing=None, edges=None, supply_current=20e-6, changes=None, toggles=CYCLES + 1, shifts=None):
    """Clock phases, dac gates and chop phases for CYCLES cycles; changes(name, cycle, begin, end) may move one
    pulse."""
    timing = {**TIMING, **(timing or {})}
    edges = edges or {}
    rises = FIRST_RISE + PERIOD * np.arange(CYCLES + 1)
    falls = rises + PERIOD / 2

    # each gate as a list of active pulses (begin, end) in seconds
    pulses = {name: [] for name in clock.GATES}
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        for name in ("phi1", "phi1b", "phi1e"):
            pulses[name].append([rise + timing[f"{name}_begin"] * NS, fall + timing[f"{name}_end"] * NS])
        for name in ("phi2", "phi2b", "phi2e"):
            pulses[name].append([fall + timing[f"{name}_begin"] * NS, rises[k + 1] + timing[f"{name}_end"] * NS
                                 if k + 1 < len(rises) else rises[-1] + PERIOD])
        # q alternates, so each side takes refp and refn in turn
        high, low = ("rpp", "rnn") if k % 2 == 0 else ("rpn", "rnp")
        for name in (high, low):
            end = rises[k + 1] + timing["drive_end"] * NS if k + 1 < len(rises) else rises[-1] + PERIOD
            pulses[name].append([fall + timing["drive_begin"] * NS, end])
    if changes:
        for name, cycle, begin, end in changes:
            if begin is not None:
                pulses[name][cycle][0] = begin
            if end is not None:
                pulses[name][cycle][1] = end

    chop = chop_middles(rises, timing, toggles, shifts or {})

    # breakpoints of every ramp, so linear interpolation is exact
    points = [np.arange(0, rises[-1] + PERIOD / 4, 5e-9)]
    for name, spans in pulses.items():
        edge = edges.get(name, 0.3e-9)
        for begin, end in spans:
            for middle in (begin, end):
                points.append(middle + np.array([-0.625, 0.625]) * edge)
    for name, middles in chop.items():
        for middle, _ in middles:
            points.append(middle + np.array([-0.625, 0.625]) * edges.get(name, 0.3e-9))
    time = np.unique(np.concatenate(points))
    time = time[(time >= 0) & (time <= rises[-1] + PERIOD / 4)]

    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    clock_level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        clock_level += ramp(time, rise, 0.4e-9) - ramp(time, fall, 0.4e-9)
    columns["v(clk)"] = VDD * clock_level
    for name, spans in pulses.items():
        edge = edges.get(name, 0.3e-9)
        level = np.zeros_like(time)
        # phase 2 starts active before the first clk edge
        if name in ("phi2", "phi2b", "phi2e"):
            level += 1.0
            level -= ramp(time, FIRST_RISE + timing[f"{name}_end"] * NS, edge)
        for begin, end in spans:
            level += ramp(time, begin, edge) - ramp(time, end, edge)
        level = np.clip(level, 0.0, 1.0)
        columns[f"v({name})"] = VDD * (1 - level if name in ACTIVE_LOW else level)
    for name, middles in chop.items():
        level = np.full_like(time, 1.0 if name == "chp" else 0.0)
        for middle, sense in middles:
            level += sense * ramp(time, middle, edges.get(name, 0.3e-9))
        columns[f"v({name})"] = VDD * level
    columns["supply"] = np.full_like(time, supply_current)
    return columns


class Clock(unittest.TestCase):
    def measure(self, columns, name="clock.txt"):
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / name, columns)
            return clock.measure(Path(folder))

    def test_nominal_figures(self):
        found = self.measure(build())
        # phi1e at 5.2 ns after the dac gates end at 3.2 ns, phi2e at 5.6 ns after phi1b ends at 3.1 ns
        self.assertAlmostEqual(found["nonoverlap_ns"], 2.0, delta=0.005)
        # phi1e ends at 2.0 ns and phi1 at 3.0 ns, phi2e at 2.0 ns and phi2 at 3.0 ns
        self.assertAlmostEqual(found["early_ns"], 1.0, delta=0.005)
        self.assertAlmostEqual(found["edge_ns"], 0.3, delta=0.002)
        # phi2 rises 6.6 ns after clk falls, phi2e falls 2.0 ns after the next clk rise
        self.assertAlmostEqual(found["phase2_ns"], PERIOD / 2 / NS - 6.6 + 2.0, delta=0.005)
        self.assertAlmostEqual(found["clock_power_uw"], VDD * 20, delta=0.01)

    def test_chop_figures(self):
        found = self.measure(build())
        # phi2e falls 2.0 ns and phi1e rises 5.2 ns after clk rises, the chop phases change at 14.0 and 15.0 ns
        self.assertAlmostEqual(found["chop_delay_min_ns"], 12.0, delta=0.05)
        self.assertAlmostEqual(found["chop_delay_max_ns"], 13.0, delta=0.05)
        self.assertAlmostEqual(found["chop_after_phase1_min_ns"], 8.8, delta=0.05)
        self.assertAlmostEqual(found["chop_gap_ns"], 1.0, delta=0.05)

    def test_chop_delays_follow_the_edges(self):
        found = self.measure(build({"chp_off": 11.0, "chn_on": 12.5, "chn_off": 18.0, "chp_on": 19.5}))
        self.assertAlmostEqual(found["chop_delay_min_ns"], 9.0, delta=0.05)
        self.assertAlmostEqual(found["chop_delay_max_ns"], 17.5, delta=0.05)
        self.assertAlmostEqual(found["chop_after_phase1_min_ns"], 5.8, delta=0.05)
        self.assertAlmostEqual(found["chop_gap_ns"], 1.5, delta=0.05)

    def test_one_late_chop_edge_sets_the_maximum(self):
        found = self.measure(build(shifts={3: 4.0}))
        self.assertAlmostEqual(found["chop_delay_max_ns"], 17.0, delta=0.05)
        self.assertAlmostEqual(found["chop_delay_min_ns"], 12.0, delta=0.05)

    def test_chop_gap_in_either_order(self):
        chp_first = self.measure(build({"chp_off": 14.0, "chn_on": 14.7, "chn_off": 14.0, "chp_on": 15.2}))
        chn_first = self.measure(build({"chp_off": 14.0, "chn_on": 15.2, "chn_off": 14.0, "chp_on": 14.7}))
        self.assertAlmostEqual(chp_first["chop_gap_ns"], 0.7, delta=0.05)
        self.assertAlmostEqual(chn_first["chop_gap_ns"], 0.7, delta=0.05)

    def test_slow_chop_edge_sets_the_edge_time(self):
        self.assertAlmostEqual(self.measure(build(edges={"chn": 0.9e-9}))["edge_ns"], 0.9, delta=0.003)

    def test_chop_edge_in_phase2_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "outside phase 1"):
            self.measure(build(shifts={3: 200.0}))

    def test_chop_edge_before_phase1_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "outside phase 1"):
            self.measure(build({"chp_off": 4.0, "chn_on": 5.0, "chn_off": 4.0, "chp_on": 5.0}))

    def test_overlapping_chop_phases_are_refused(self):
        with self.assertRaisesRegex(MeasureError, "chp and chn are both active"):
            self.measure(build({"chn_on": 13.5}))
        with self.assertRaisesRegex(MeasureError, "chp and chn are both active"):
            self.measure(build({"chp_on": 13.5}))

    def test_chopper_that_stops_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "changes 0 times"):
            self.measure(build(toggles=4))

    def test_missing_chop_column_is_refused(self):
        columns = build()
        del columns["v(chp)"]
        with self.assertRaisesRegex(MeasureError, "lacks chp"):
            self.measure(columns)

    def test_nonoverlap_takes_the_shorter_side(self):
        phase2_first = self.measure(build({"phi1e_begin": 4.5, "phi2e_begin": 6.6}))
        phase1_first = self.measure(build({"phi1e_begin": 6.2, "phi2e_begin": 4.1}))
        self.assertAlmostEqual(phase2_first["nonoverlap_ns"], 1.3, delta=0.005)
        self.assertAlmostEqual(phase1_first["nonoverlap_ns"], 1.0, delta=0.005)

    def test_nonoverlap_counts_the_dac_gates(self):
        found = self.measure(build({"drive_end": 4.0}))
        self.assertAlmostEqual(found["nonoverlap_ns"], 1.2, delta=0.005)

    def test_early_takes_the_shorter_phase(self):
        phase1_short = self.measure(build({"phi1e_end": 2.6, "phi2e_end": 1.5}))
        phase2_short = self.measure(build({"phi1e_end": 1.5, "phi2e_end": 2.3}))
        self.assertAlmostEqual(phase1_short["early_ns"], 0.4, delta=0.005)
        self.assertAlmostEqual(phase2_short["early_ns"], 0.7, delta=0.005)

    def test_slowest_edge_in_either_order(self):
        dac_slow = self.measure(build(edges={"rnn": 0.8e-9, "phi1b": 0.5e-9}))
        clock_slow = self.measure(build(edges={"rnn": 0.5e-9, "phi1b": 0.8e-9}))
        self.assertAlmostEqual(dac_slow["edge_ns"], 0.8, delta=0.003)
        self.assertAlmostEqual(clock_slow["edge_ns"], 0.8, delta=0.003)
        self.assertAlmostEqual(self.measure(build(edges={"phi2e": 0.6e-9}))["edge_ns"], 0.6, delta=0.003)

    def test_phase2_ends_with_the_earlier_of_phi2e_and_phi2(self):
        late_rise = self.measure(build({"phi2_begin": 8.0, "drive_begin": 8.2}))
        self.assertAlmostEqual(late_rise["phase2_ns"], PERIOD / 2 / NS - 8.0 + 2.0, delta=0.005)
        early_rise = self.measure(build({"phi2e_begin": 7.0, "phi2_begin": 6.0}))
        self.assertAlmostEqual(early_rise["phase2_ns"], PERIOD / 2 / NS - 7.0 + 2.0, delta=0.005)

    def test_power_follows_the_supply_current(self):
        low, high = self.measure(build(supply_current=10e-6)), self.measure(build(supply_current=40e-6))
        self.assertAlmostEqual(low["clock_power_uw"], 12.0, delta=0.01)
        self.assertAlmostEqual(high["clock_power_uw"], 48.0, delta=0.01)

    def test_one_short_pulse_sets_the_figure(self):
        # phi1e of cycle 3 rises early, 0.6 ns after phi2 and the dac gates end
        rise = FIRST_RISE + 3 * PERIOD
        found = self.measure(build(changes=[("phi1e", 3, rise + 3.8 * NS, None)]))
        self.assertAlmostEqual(found["nonoverlap_ns"], 0.6, delta=0.005)

    def test_overlap_of_early_and_late_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "both active"):
            self.measure(build({"phi1e_begin": 2.8}))

    def test_overlap_of_late_phases_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "both active"):
            self.measure(build({"phi1b_begin": 2.5}))

    def test_overlap_of_a_dac_gate_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "both active"):
            self.measure(build({"drive_end": 5.5}))

    def test_early_phase_falling_after_late_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "after its late phase"):
            self.measure(build({"phi2e_end": 3.5}))

    def test_dac_gate_closing_before_phi2_is_refused(self):
        with self.assertRaisesRegex(MeasureError, "before phi2 rises"):
            self.measure(build({"drive_begin": 6.4}))
        # closing with phi2 is still a late switch
        self.assertAlmostEqual(self.measure(build({"drive_begin": 6.6}))["nonoverlap_ns"], 2.0, delta=0.005)

    def test_missing_edge_is_refused(self):
        columns = build()
        columns["v(phi2e)"] = np.zeros_like(columns["time"])
        with self.assertRaisesRegex(MeasureError, "phi2e"):
            self.measure(columns)

    def test_extra_edge_is_refused(self):
        columns = build()
        time = columns["time"]
        glitch = (time > FIRST_RISE + 2 * PERIOD + 100 * NS) & (time < FIRST_RISE + 2 * PERIOD + 110 * NS)
        columns["v(phi1)"] = np.where(glitch, 0.0, columns["v(phi1)"])
        with self.assertRaisesRegex(MeasureError, "phi1 has"):
            self.measure(columns)

    def test_idle_dac_gate_is_refused(self):
        columns = build()
        columns["v(rnp)"] = np.zeros_like(columns["time"])
        with self.assertRaisesRegex(MeasureError, "rnp never switches"):
            self.measure(columns)

    def test_too_few_cycles_are_refused(self):
        columns = build()
        keep = columns["time"] < FIRST_RISE + 2.5 * PERIOD
        with self.assertRaisesRegex(MeasureError, "clk rises"):
            self.measure({name: values[keep] for name, values in columns.items()})

    def test_missing_column_is_refused(self):
        columns = build()
        del columns["v(rpn)"]
        with self.assertRaisesRegex(MeasureError, "rpn"):
            self.measure(columns)

    def test_missing_file_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "missing"):
                clock.measure(Path(folder))

    def test_garbled_file_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clock.txt"
            synthetic.write(path, build())
            lines = path.read_text().splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(MeasureError, "not numbers"):
                clock.measure(Path(folder))

    def test_post_script_prints_nothing_on_failure(self):
        root = Path(__file__).resolve().parent.parent
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "clock.txt").write_text("time v(clk)\n0 0\n1e-9 oops\n")
            result = subprocess.run([sys.executable, "-m", "measure.clock"], cwd=root, capture_output=True,
                                    text=True, env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main()
