import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import views_pending
import views_report

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "views")


def rows():
    return views_report.read_views(os.path.join(CASES, "good.tsv"))


class ViewsPending(unittest.TestCase):
    def test_one_row_a_cell_and_corner_with_each_table(self):
        lines = views_pending.rows_of(rows(), "abc1234")
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("project:views:NOR3xp33_ASAP7_75t_L/tt_0p285v_25c "))
        self.assertIn("early Y A cell_rise (play-back at offgrid_inner 1.06 bounds)", lines[0])
        self.assertIn("mean Y A cell_fall (mean check at mid_last 1.06 bounds)", lines[0])
        self.assertNotIn("late Y A cell_rise", lines[0])

    def test_aged_rows_key_the_aged_corner(self):
        lines = views_pending.rows_of(rows(), "abc1234", aged=True)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("project:views:NOR3xp33_ASAP7_75t_L/aged_tt_0p285v_25c "))
        self.assertIn("(build/report/aged_views.tsv)", lines[0])
        self.assertIn("racorr age", lines[0])

    def test_fresh_rows_name_the_verb_that_ran(self):
        self.assertIn("left out by racorr char on the CI sample at abc1234", views_pending.rows_of(rows(), "abc1234")[0])
        lines = views_pending.rows_of(rows(), "abc1234", verb="age")
        self.assertIn("left out by racorr age on the CI sample at abc1234", lines[0])

    def test_undecided_mean_check(self):
        reason = ("left out: the mean check at offgrid_inner (15, 2.16) is undecided: its standard error is 0.31 of the "
                  "bound at 200 samples")
        self.assertEqual(views_pending.short_reason(reason), "mean check at offgrid_inner undecided")

    def test_pair_tail_reasons(self):
        late = ("left out: pair tail: late minus mean 368.71925 against 766.473032 of the pair seed (34.5451305 of "
                "15 % of sigma 76.7602219)")
        early = ("left out: pair tail: mean minus early 0.156385 against 0.169283153 of the pair seed (2.30728048 of "
                 "15 % of sigma 0.0372679806)")
        self.assertEqual(views_pending.short_reason(late), "pair tail late minus mean 34.55 of 15 % of sigma")
        self.assertEqual(views_pending.short_reason(early), "pair tail mean minus early 2.31 of 15 % of sigma")
        undecided = "left out: pair tail undecided: 3 of 100 upper tail dies failed with no die to stand in"
        self.assertEqual(views_pending.short_reason(undecided), "pair tail undecided")

    def test_tail_at_mid_last_reasons(self):
        late = ("left out: tail at mid_last (640, 11.52): late minus mean 18.0096418 against 19.3760283 of the check "
                "seed (1.71445426 of 15 % of sigma 5.31170428)")
        early = ("left out: tail at mid_last (640, 11.52): mean minus early 0.9 against 0.5 of the check seed "
                 "(3.2 of 15 % of sigma 0.8)")
        self.assertEqual(views_pending.short_reason(late), "tail at mid_last late minus mean 1.71 of 15 % of sigma")
        self.assertEqual(views_pending.short_reason(early), "tail at mid_last mean minus early 3.20 of 15 % of sigma")
        undecided = "left out: tail at mid_last undecided: 2 of 100 upper tail dies failed"
        self.assertEqual(views_pending.short_reason(undecided), "tail at mid_last undecided")

    def test_ordering_and_reference_reasons(self):
        lower = ("left out: the lower 3-sigma point at (640, 5.76) is not below typical as printed (parabola, addition "
                 "1.2e-06)")
        self.assertEqual(views_pending.short_reason(lower),
                         "lower 3-sigma point at (640, 5.76) on the wrong side of typical as printed")
        crossed = "left out: the mean entry at (160, 0.72) is not below late: 32.0129 against 31.906"
        self.assertEqual(views_pending.short_reason(crossed), "mean entry at (160, 0.72) crosses late")
        reference = ("left out: the reference point is outside the alpha = 1 model, so it has no t0, A and mu to "
                     "write")
        self.assertEqual(views_pending.short_reason(reference), "the reference point is outside the alpha = 1 model")

    def test_nothing_left_out_gives_no_row(self):
        self.assertEqual(views_pending.rows_of(rows()[:2], "abc1234"), [])

    def test_run_without_mean_view_gives_no_mean_row(self):
        self.assertEqual(views_pending.rows_of(views_report.read_views(os.path.join(CASES, "no_mean.tsv")), "abc1234"),
                         [])


if __name__ == "__main__":
    unittest.main()
