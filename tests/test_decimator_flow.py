import os
import unittest
from unittest import mock

from measure import decimator_flow
from measure.waveform import MeasureError

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def table(group, rows, clock="clk"):
    return f"{group} group {clock}\n{HEADER}" + "".join(row + "\n" for row in rows) + "\n"


def setup_row(name, required, actual, verdict=None):
    slack = required - actual
    verdict = verdict or ("MET" if slack >= 0 else "VIOLATED")
    return f"{name} (sg13g2_dfrbpq_1)  {required:.4f}  {actual:.4f}  {slack:.4f} ({verdict})"


def hold_row(name, required, actual, verdict=None):
    slack = actual - required
    verdict = verdict or ("MET" if slack >= 0 else "VIOLATED")
    return f"{name} (sg13g2_dfrbpq_1)  {required:.4f}  {actual:.4f}  {slack:.4f} ({verdict})"


SETUP = table("max_delay/setup", [
    setup_row("integral1[22]$_SDFF_NP0_/D", 195.4508, 23.8702),
    setup_row("integral1[20]$_SDFF_NP0_/D", 195.4650, 23.7164),
    "data[3] (output)  350.5000  196.2500  154.2500 (MET)",
])
HOLD = table("min_delay/hold", [
    hold_row("count[0]$_SDFF_NP0_/D", 195.5818, 195.7088),
    hold_row("data[21]$_SDFFE_NP0P_/D", 195.5821, 195.7106),
])
REPORT = "OpenROAD 26Q2\nparasitics 6_final.spef\ncorner fast\n" + SETUP + HOLD + "cells 2109\ncore_area_um2 47366.7\n"


class Slacks(unittest.TestCase):
    def test_good_report(self):
        found = decimator_flow.slacks(REPORT)
        self.assertAlmostEqual(found["setup"], 154.25, places=4)
        self.assertAlmostEqual(found["hold"], 0.127, places=4)

    def test_worst_in_either_order(self):
        small, large = hold_row("a/D", 195.0, 195.1), hold_row("b/D", 195.0, 195.3)
        for rows in ([small, large], [large, small]):
            found = decimator_flow.slacks(SETUP + table("min_delay/hold", rows))
            self.assertAlmostEqual(found["hold"], 0.1, places=4)
        early, late = setup_row("a/D", 195.0, 20.0), setup_row("b/D", 195.0, 40.0)
        for rows in ([early, late], [late, early]):
            found = decimator_flow.slacks(table("max_delay/setup", rows) + HOLD)
            self.assertAlmostEqual(found["setup"], 155.0, places=4)

    def test_worst_over_groups_in_either_order(self):
        other = table("min_delay/hold", [hold_row("c/D", 195.0, 195.05)], clock="clk_other")
        for text in (SETUP + HOLD + other, SETUP + other + HOLD):
            self.assertAlmostEqual(decimator_flow.slacks(text)["hold"], 0.05, places=4)

    def test_negative_slack_stays_negative(self):
        hold = table("min_delay/hold", [hold_row("a/D", 195.6, 195.5488), hold_row("b/D", 195.0, 195.2)])
        setup = table("max_delay/setup", [setup_row("c/D", 195.0, 197.5)])
        found = decimator_flow.slacks(setup + hold)
        self.assertAlmostEqual(found["hold"], -0.0512, places=4)
        self.assertAlmostEqual(found["setup"], -2.5, places=4)

    def test_missing_hold_table_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(SETUP)

    def test_missing_setup_table_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(HOLD)

    def test_no_paths_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks("No paths found.\nNo paths found.\n")

    def test_empty_table_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(SETUP + table("min_delay/hold", []))

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(REPORT.replace("154.2500 (MET)", "154.25O0 (MET)"))

    def test_row_without_verdict_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(REPORT.replace("154.2500 (MET)", "154.2500"))

    def test_verdict_against_sign_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(SETUP + table("min_delay/hold", [hold_row("a/D", 195.6, 195.5, "MET")]))

    def test_hold_read_as_setup_fails(self):
        # a hold row whose slack is required less actual
        row = "a/D (sg13g2_dfrbpq_1)  195.6000  195.5000  0.1000 (MET)"
        with self.assertRaises(MeasureError):
            decimator_flow.slacks(SETUP + table("min_delay/hold", [row]))


class Fields(unittest.TestCase):
    def test_fields(self):
        self.assertEqual(decimator_flow.field(REPORT, "corner"), "fast")
        self.assertEqual(decimator_flow.field(REPORT, "parasitics"), "6_final.spef")
        self.assertEqual(decimator_flow.field(REPORT, "cells"), "2109")

    def test_missing_field_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.field(REPORT, "die_area_um2")

    def test_repeated_field_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.field(REPORT + "corner slow\n", "corner")


class RouteViolations(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(decimator_flow.route_violations('{"detailedroute__route__drc_errors": 0}'), 0)
        self.assertEqual(decimator_flow.route_violations(
            '{"detailedroute__route__drc_errors__iter:0": 356, "detailedroute__route__drc_errors": 7}'), 7)

    def test_missing_count_fails(self):
        with self.assertRaises(MeasureError):
            decimator_flow.route_violations('{"detailedroute__route__drc_errors__iter:0": 356}')

    def test_garbled_metrics_fail(self):
        for text in ('{"detailedroute__route__drc_errors": 0', '{"detailedroute__route__drc_errors": "0"}',
                     '{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 1.5}', ""):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                decimator_flow.route_violations(text)


class Tools(unittest.TestCase):
    def test_missing_tools_fail_before_the_flow(self):
        with mock.patch.dict(os.environ, {"PATH": ""}), mock.patch("subprocess.run") as run:
            with self.assertRaises(MeasureError):
                decimator_flow.measure(None, None, 2)
            run.assert_not_called()


if __name__ == "__main__":
    unittest.main()
