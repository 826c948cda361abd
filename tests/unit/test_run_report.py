import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import run_report


def report_of(items, name="racorr-L"):
    return {"name": name, "checks": {"arcs": {"items": items}}}


def arc(name, table, reference):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [reference, reference]}


class WorstArcs(unittest.TestCase):
    def test_larger_share_wins_in_both_orders(self):
        small = arc("X/tt/delay/A-Y/rise", 101.0, 100.0)
        large = arc("X/tt/delay/A-Y/fall", 104.0, 100.0)
        for items in ([small, large], [large, small]):
            share, error, percent, item = run_report.worst_arcs(report_of(items))[("X", "tt")]
            self.assertEqual(item, "delay/A-Y/fall")
            self.assertAlmostEqual(error, 4.0)
            self.assertAlmostEqual(percent, 4.0)
            self.assertAlmostEqual(share, 0.8)

    def test_two_picosecond_floor(self):
        # 1.5 ps on 10 ps is 15 %, but against the 2 ps floor it is a share of 0.75
        share, _, percent, _ = run_report.worst_arcs(report_of([arc("X/tt/slew/A-Y/rise", 11.5, 10.0)]))[("X", "tt")]
        self.assertAlmostEqual(share, 0.75)
        self.assertAlmostEqual(percent, 15.0)

    def test_items_without_tables_are_passed_over(self):
        self.assertEqual(run_report.worst_arcs(report_of([{"name": "X/tt/leakage/mean", "status": "pass"}])), {})

    def test_garbled_report_fails(self):
        with self.assertRaises(KeyError):
            run_report.worst_arcs({"name": "racorr-L", "checks": {}})
        with self.assertRaises(KeyError):
            run_report.worst_arcs({"checks": {"arcs": {"items": []}}})

    def test_aged_configuration_keys_its_corners_as_aged(self):
        items = [arc("X/tt/delay/A-Y/rise", 101.0, 100.0)]
        self.assertEqual(list(run_report.worst_arcs(report_of(items, "aged-L"))), [("X", "tt (aged)")])
        self.assertEqual(list(run_report.worst_arcs(report_of(items, "racorr-L"))), [("X", "tt")])



class ArcKinds(unittest.TestCase):
    def rows(self, *groups):
        return [{"cell": "X", "output": "Y", "related_pin": pin, "timing_sense": sense, "when": when}
                for pin, sense, when in groups]

    def test_kinds_by_sense_and_when(self):
        kinds = run_report.arc_kinds(self.rows(("A", "negative_unate", ""), ("A", "negative_unate", "(B)"),
                                               ("B", "non_unate", "")))
        self.assertEqual(run_report.arc_kind(kinds, "X", "A-Y"), "unate")
        self.assertEqual(run_report.arc_kind(kinds, "X", "B-Y"), "non-unate")
        self.assertEqual(run_report.arc_kind(kinds, "X", "A-Y@(B)"), "conditional")
        self.assertIsNone(run_report.arc_kind(kinds, "X", "C-Y"))


class RangeOfSideStates(unittest.TestCase):
    def item(self, kind, table, values):
        return {"name": f"X/tt/{kind}/A-Y/rise", "table_ps": table, "ngspice_ps": values}

    def test_delay_is_held_to_the_slowest_in_both_orders(self):
        for values in ([100.0, 120.0], [120.0, 100.0]):
            _, error, _ = run_report.arc_error(self.item("delay", 118.0, values))
            self.assertAlmostEqual(error, -2.0)

    def test_slew_inside_the_range_has_no_error(self):
        _, error, _ = run_report.arc_error(self.item("slew", 110.0, [100.0, 120.0]))
        self.assertAlmostEqual(error, 0.0)
        _, error, _ = run_report.arc_error(self.item("slew", 95.0, [120.0, 100.0]))
        self.assertAlmostEqual(error, -5.0)


class Medians(unittest.TestCase):
    def test_each_configuration_keeps_its_own(self):
        reports = [{"name": "racorr-L", "figures": {"kit_median_error_tt_0p70v_25c_plain_pct": 1.5}},
                   {"name": "racorr-R", "figures": {"kit_median_error_tt_0p70v_25c_plain_pct": 2.5}}]
        medians = run_report.medians_of(reports)
        self.assertEqual(medians[("racorr-L", "tt_0p70v_25c")], (1.5, "plain"))
        self.assertEqual(medians[("racorr-R", "tt_0p70v_25c")], (2.5, "plain"))


class MeanCorners(unittest.TestCase):
    def test_mean_corner_has_its_own_median_and_worst_arc(self):
        reports = [{"name": "racorr-L", "figures": {"kit_median_error_tt_0p70v_25c_mean_plain_pct": 1.7}}]
        self.assertEqual(run_report.medians_of(reports)[("racorr-L", "tt_0p70v_25c_mean")], (1.7, "plain"))
        items = [arc("X_L/tt_0p70v_25c/delay/A-Y/rise", 101.0, 100.0), arc("X_L/tt_0p70v_25c_mean/delay/A-Y/rise", 103.0, 100.0)]
        worst = run_report.worst_arcs(report_of(items))
        self.assertAlmostEqual(worst[("X_L", "tt_0p70v_25c")][1], 1.0)
        self.assertAlmostEqual(worst[("X_L", "tt_0p70v_25c_mean")][1], 3.0)


class SessionCost(unittest.TestCase):
    def row(self, run, cached, untimed):
        return {"ngspice_seconds": str(run), "cached_seconds": str(cached), "untimed_sessions": str(untimed)}

    def test_cached_cost_adds_to_the_run(self):
        self.assertAlmostEqual(run_report.session_seconds(self.row(2.5, 40, 0)), 42.5)
        self.assertEqual(run_report.untimed(self.row(2.5, 40, 0)), "")
        self.assertEqual(run_report.untimed(self.row(0, 0, 3)), " (3 untimed)")

    def test_longest_in_both_orders(self):
        short, long = self.row(10, 5, 0), self.row(1, 20, 0)
        self.assertIs(max([short, long], key=run_report.session_seconds), long)
        self.assertIs(max([long, short], key=run_report.session_seconds), long)

    def test_garbled_cost_fails(self):
        with self.assertRaises(ValueError):
            run_report.session_seconds(self.row("many", 0, 0))


if __name__ == "__main__":
    unittest.main()
