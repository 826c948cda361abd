import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import views_report

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "views")


def case(name):
    return os.path.join(CASES, name)


def rows():
    return views_report.read_views(case("good.tsv"))


class ViewsReport(unittest.TestCase):
    def test_plan_count_by_hand(self):
        # NOR3: 2 * 6 * 16 + 4 * 56 + 14 + 5 * (2 * 6 + 5) = 192 + 224 + 14 + 85 = 515
        self.assertEqual(views_report.plan_transients(6, 16, 56), 515)
        text = views_report.render(rows(), "bash tests/check.sh", "abc1234")
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 6 | 4x4 | 56 | 750 | 515 | 812 | 145 |", text)

    def test_worst_written_play_back_in_both_orders(self):
        # The left-out early table at 1.2 does not count; 0.7 is the worst written early play-back.
        for order in (rows(), rows()[::-1]):
            written = [row for row in order if row["early"] == "written"]
            self.assertEqual(views_report.where(views_report.worst(written, "playback_early")),
                             "NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A cell_fall")
            self.assertEqual(views_report.where(views_report.worst(order, "playback_late")),
                             "NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall")
            text = views_report.render(order, "bash tests/check.sh", "abc1234")
            self.assertIn("The worst early play-back of a table that passed its checks is 0.70 of the bound, at mid_reference "
                          "(NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A cell_fall).", text)
            self.assertIn("The largest angle is 12.0 degrees (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise).", text)
            self.assertIn("The worst model quality is 0.55 of the bound (NOR3xp33_ASAP7_75t_L tt_0p70v_25c Y A cell_fall).",
                          text)

    def test_tail_picks_in_both_orders(self):
        for order in (rows(), rows()[::-1]):
            text = views_report.render(order, "bash tests/check.sh", "abc1234")
            self.assertIn("The largest late tail error is 0.95 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p285v_25c "
                          "Y A cell_fall).", text)
            self.assertIn("The largest early tail error is 0.85 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p285v_25c "
                          "Y A cell_rise).", text)
            self.assertIn("The least effective count is 22.0 (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).", text)

    def test_away_picks_in_both_orders(self):
        for order in (rows(), rows()[::-1]):
            text = views_report.render(order, "bash tests/check.sh", "abc1234")
            self.assertIn("The largest away late error is 0.60 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L "
                          "tt_0p285v_25c Y A cell_fall.", text)
            self.assertIn("The largest away early error is 0.70 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L "
                          "tt_0p285v_25c Y A cell_rise.", text)

    def test_away_row_of_a_pair_corner_table(self):
        text = views_report.render(rows(), "bash tests/check.sh", "abc1234")
        self.assertIn("### Tails at mid_last", text)
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 220.75 | 530.50 | 0.70 | 0.35 |", text)
        self.assertNotIn("no away figures", text)

    def test_written_table_without_away_figures_misses(self):
        # Both pair corner tables are written in the late view at least.
        bare = [dict(row, away_upper=None, away_late_error=None) for row in rows()]
        text = views_report.render(bare, "bash tests/check.sh", "abc1234")
        self.assertIn("2 tables at the pair corners have no away figures.", text)
        self.assertIn("2 of them are still written in the early or late view, which misses.", text)
        left_out = [dict(row, early="left out: tail", late="left out: tail") for row in bare]
        text = views_report.render(left_out, "bash tests/check.sh", "abc1234")
        self.assertIn("2 tables at the pair corners have no away figures.", text)
        self.assertNotIn("which misses", text.split("### Tails at mid_last")[1])

    def test_views_before_the_away_check_are_read(self):
        old = views_report.read_views(case("no_away.tsv"))
        self.assertEqual(len(old), 4)
        self.assertTrue(all(row[key] is None for row in old for key in views_report.AWAY))
        text = views_report.render(old, "bash tests/check.sh", "abc1234")
        self.assertIn("This views.tsv was written before the tail check at mid_last and holds no away figures.", text)
        self.assertIn("The largest late tail error is 0.95 of 0.15 sigma", text)

    def test_some_away_columns_or_a_garbled_away_figure_fail(self):
        with self.assertRaisesRegex(ValueError, r"partial_away\.tsv:1: no column away_lower"):
            views_report.read_views(case("partial_away.tsv"))
        with self.assertRaisesRegex(ValueError, r"garbled_away\.tsv:5: away_late_error 'O\.6' is not a number"):
            views_report.read_views(case("garbled_away.tsv"))

    def test_play_back_row_and_outside_model_count(self):
        text = views_report.render(rows(), "bash tests/check.sh", "abc1234")
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 1.20 | offgrid_inner | 0.80 | "
                      "mid_slow_light | 12.0 | left out | written |", text)
        self.assertIn("| 0.35 | 10 of 56 |", text)
        self.assertIn("15 of 224 grid points lie outside the alpha = 1 model, in 3 of 4 tables.", text)
        self.assertIn("- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_rise, early: play-back at offgrid_inner", text)

    def test_counts_against_an_earlier_commit(self):
        before = views_report.read_before(case("before.tsv"))
        self.assertEqual(before[0], "abc1234")
        text = views_report.render(rows(), "bash tests/check.sh", "def5678", before)
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p70v_25c | 1 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |", text)
        # At tt_0p285v_25c the early cell_rise and one mean table are left out, and each takes the
        # other table of its group Y A out of that view's library.
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | 0 of 2 | 0 of 2 | 0 of 2 | 2 of 2 | 1 of 2 | 0 of 2 |", text)
        self.assertIn("| INVx1_ASAP7_75t_L | tt_0p70v_25c | 4 of 4 | not run | 3 of 4 | not run | 4 of 4 | not run |", text)
        self.assertIn("| all | tt_0p70v_25c | 5 of 6 | 2 of 2 | 5 of 6 | 2 of 2 | 6 of 6 | 2 of 2 |", text)
        self.assertIn("| all | all | 5 of 8 | 2 of 4 | 5 of 8 | 4 of 4 | 7 of 8 | 2 of 4 |", text)

    def test_missing_column_fails_naming_file_and_line(self):
        with self.assertRaisesRegex(ValueError, r"missing_column\.tsv:1: no column angle"):
            views_report.read_views(case("missing_column.tsv"))

    def test_garbled_number_fails_naming_file_and_line(self):
        with self.assertRaisesRegex(ValueError, r"garbled_number\.tsv:3: playback_late '0\.3\.1' is not a number"):
            views_report.read_views(case("garbled_number.tsv"))

    def test_garbled_or_short_before_file_fails(self):
        with self.assertRaisesRegex(ValueError, r"before_garbled\.tsv:5: late_written 'three' is not a count"):
            views_report.read_before(case("before_garbled.tsv"))
        with self.assertRaisesRegex(ValueError, r"before_no_commit\.tsv:1: the first line names no commit"):
            views_report.read_before(case("before_no_commit.tsv"))
        with self.assertRaisesRegex(ValueError, r"before_not_adding_up\.tsv:4: mean tables do not add up to 2"):
            views_report.read_before(case("before_not_adding_up.tsv"))


if __name__ == "__main__":
    unittest.main()
