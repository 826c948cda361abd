import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import views_report

HEADER = ("flavour\tcell\tcorner\tarc\tspread\tt0\ta\tmu\tsigma\theadroom\tfit_early\tfit_late\tplayback_early\t"
          "playback_late\tearly\tlate\tngspice_seconds\tpeak_mb\tdevices\ttransients\tfit_grid\n")


def row(arc, playback_late, late="written"):
    return (f"R\tINVx1_ASAP7_75t_R\ttt_0p70v_25c\t{arc}\tyes\t17.46\t19.5\t0.2768\t0.0105\t0.39\t0.01\t0.02\t0.5\t"
            f"{playback_late}\twritten\t{late}\t40\t70\t2\t92\t3x3\n")


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".tsv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ViewsReport(unittest.TestCase):
    def test_plan_count_for_nor3(self):
        # 18 * 6 + 108 + 5 * (2 * 6 + 4) = 296
        self.assertEqual(views_report.plan_transients(6), 296)

    def test_worst_play_back_in_both_orders(self):
        small, large = row("Y A cell_rise", 0.4), row("Y A cell_fall", 0.9)
        for text in (HEADER + small + large, HEADER + large + small):
            rows = views_report.read_views(write(text))
            self.assertEqual(views_report.worst(rows, "playback_late")["arc"], "Y A cell_fall")

    def test_left_out_table_is_listed_with_its_reason(self):
        rows = views_report.read_views(write(HEADER + row("Y A cell_rise", 1.2, "left out: play-back at unseen1")))
        text = views_report.render(rows, "bash tests/check.sh", "abc1234")
        self.assertIn("- INVx1_ASAP7_75t_R tt_0p70v_25c Y A cell_rise, late: play-back at unseen1", text)

    def test_missing_column_fails(self):
        with self.assertRaises(ValueError):
            views_report.read_views(write(HEADER.replace("\tfit_grid", "") + row("Y A cell_rise", 0.5)))


if __name__ == "__main__":
    unittest.main()


sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import views_pending


class ViewsPending(unittest.TestCase):
    def test_one_row_a_cell_and_corner_with_each_table(self):
        text = (HEADER + row("Y A cell_rise", 1.2, "left out: play-back at unseen1 (20, 1.44): 193.1 against 204.0 "
                                                  "(1.06838355 of the bound, 3 by 3 fit points)")
                + row("Y A cell_fall", 0.5))
        lines = views_pending.rows_of(views_report.read_views(write(text)), "abc1234")
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("project:views:INVx1_ASAP7_75t_R/tt_0p70v_25c "))
        self.assertIn("late Y A cell_rise (play-back at unseen1 1.07 bounds)", lines[0])
        self.assertNotIn("cell_fall", lines[0])

    def test_nothing_left_out_gives_no_row(self):
        rows = views_report.read_views(write(HEADER + row("Y A cell_rise", 0.5)))
        self.assertEqual(views_pending.rows_of(rows, "abc1234"), [])


class MeanPending(unittest.TestCase):
    def test_mean_tables_left_out_are_listed_with_their_figure(self):
        mean_header = HEADER.rstrip("\n") + "\tmean\n"
        text = (mean_header
                + row("Y A cell_rise", 0.5).rstrip("\n") + "\tleft out: mean check at unseen2 (160, 11.52): 101.2 "
                  "against 96.1 (1.0614 of the bound, 50 samples)\n"
                + row("Y A cell_fall", 0.5).rstrip("\n") + "\tleft out: the mean check at offgrid1 (15, 2.16) is "
                  "undecided: its standard error is 0.31 of the bound at 200 samples\n"
                + row("Y A rise_transition", 0.5).rstrip("\n") + "\twritten\n")
        lines = views_pending.rows_of(views_report.read_views(write(text)), "abc1234")
        self.assertEqual(len(lines), 1)
        self.assertIn("mean Y A cell_rise (mean check at unseen2 1.06 bounds)", lines[0])
        self.assertIn("mean Y A cell_fall (mean check at offgrid1 undecided)", lines[0])
        self.assertNotIn("rise_transition", lines[0])

    def test_run_without_mean_view_gives_no_mean_row(self):
        mean_header = HEADER.rstrip("\n") + "\tmean\n"
        text = mean_header + row("Y A cell_rise", 0.5).rstrip("\n") + "\tnot asked\n"
        self.assertEqual(views_pending.rows_of(views_report.read_views(write(text)), "abc1234"), [])
