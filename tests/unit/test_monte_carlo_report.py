import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import monte_carlo_report

HEADER = ("flavour\tcell\tcorner\tarc\tspread\tt0\ta\tmu\tsigma\theadroom\tfit_early\tfit_late\tplayback_early\t"
          "playback_late\tearly\tlate\tngspice_seconds\tpeak_mb\tdevices\ttransients\tfit_grid\tsamples\tfailed\t"
          "plain_mean\tplain_sigma\tcv_mean\tcv_mean_error\tcv_sigma\tmodel_mean\tmodel_sigma\tlate_value\t"
          "pair_cv_mean\tpair_cv_sigma\tmean_check\tmean_check_samples\tmean_playback\tmean\n")


def row(arc, cv_sigma=10.0, pair_sigma=10.0, cv_mean=100.0, pair_mean=100.0, check=0.5, mean="written"):
    return (f"L\tNOR3xp33_ASAP7_75t_L\ttt_0p285v_25c\t{arc}\tyes\t17.46\t19.5\t0.2768\t0.0105\t0.39\t0.01\t0.02\t0.5\t"
            f"0.5\twritten\twritten\t40\t70\t6\t400\t3x3\t200\t0\t99\t11\t{cv_mean}\t0.1\t{cv_sigma}\t100.5\t9.5\t"
            f"140\t{pair_mean}\t{pair_sigma}\t{check}\t25-50\t0.3\t{mean}\n")


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".tsv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class MonteCarloReport(unittest.TestCase):
    def test_pair_share_by_hand(self):
        rows = monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", 10.0, 11.2, 100.0, 99.4)))
        sigma_share, mean_share = monte_carlo_report.pair_shares(rows[0])
        self.assertAlmostEqual(sigma_share, 1.2 / 1.5)  # 15 % of 10 ps is 1.5 ps
        self.assertAlmostEqual(mean_share, 0.6 / 1.5)

    def test_pair_just_past_fifteen_percent(self):
        rows = monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", 10.0, 11.51)))
        self.assertGreater(monte_carlo_report.pair_shares(rows[0])[0], 1)
        rows = monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", 10.0, 11.49)))
        self.assertLess(monte_carlo_report.pair_shares(rows[0])[0], 1)

    def test_worst_pair_in_both_orders(self):
        small, large = row("Y A cell_rise", 10.0, 10.5), row("Y A cell_fall", 10.0, 11.0)
        for text in (HEADER + small + large, HEADER + large + small):
            rows = monte_carlo_report.read_rows(write(text))
            found = monte_carlo_report.worst(rows, lambda item: monte_carlo_report.pair_shares(item)[0])
            self.assertEqual(found["arc"], "Y A cell_fall")

    def test_worst_mean_check_in_both_orders(self):
        small, large = row("Y A cell_rise", check=0.2), row("Y A cell_fall", check=0.8)
        for text in (HEADER + small + large, HEADER + large + small):
            rendered = monte_carlo_report.render(monte_carlo_report.read_rows(write(text)), "bash tests/check.sh", "abc")
            self.assertIn("The worst mean check of a written table is 0.80 of the bound (NOR3xp33_ASAP7_75t_L "
                          "tt_0p285v_25c Y A cell_fall)", rendered)

    def test_missing_sigma_is_reported_as_a_failure(self):
        rows = monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", "none", 10.0)))
        self.assertIsNone(monte_carlo_report.pair_shares(rows[0]))
        self.assertIn("1 tables of the pair have no control-variate sigma",
                      monte_carlo_report.render(rows, "bash tests/check.sh", "abc"))

    def test_left_out_table_is_listed(self):
        rows = monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", mean="left out: mean check at unseen1")))
        self.assertIn("- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall: mean check at unseen1",
                      monte_carlo_report.render(rows, "bash tests/check.sh", "abc"))

    def test_missing_column_and_run_without_mean_fail(self):
        with self.assertRaises(ValueError):
            monte_carlo_report.read_rows(write(HEADER.replace("\tmean_playback", "") + row("Y A cell_fall")))
        with self.assertRaises(ValueError):
            monte_carlo_report.read_rows(write(HEADER + row("Y A cell_fall", mean="not asked")))


if __name__ == "__main__":
    unittest.main()
