import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import monte_carlo_report

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "views")


def case(name):
    return os.path.join(CASES, name)


def rows():
    return monte_carlo_report.read_rows(case("good.tsv"))


def pair_row(sigma, pair_sigma, mean=100.0, pair_mean=100.0):
    return dict(rows()[2], cv_sigma=sigma, pair_cv_sigma=pair_sigma, cv_mean=mean, pair_cv_mean=pair_mean)


class MonteCarloReport(unittest.TestCase):
    def test_pair_share_by_hand(self):
        # 15 % of the 60 ps sigma is 9 ps: 2.4 ps of sigma and 0.6 ps of mean
        sigma_share, mean_share = monte_carlo_report.pair_shares(rows()[2])
        self.assertAlmostEqual(sigma_share, 2.4 / 9)
        self.assertAlmostEqual(mean_share, 0.6 / 9)

    def test_pair_just_past_fifteen_percent(self):
        self.assertGreater(monte_carlo_report.pair_shares(pair_row(10.0, 11.51))[0], 1)
        self.assertLess(monte_carlo_report.pair_shares(pair_row(10.0, 11.49))[0], 1)

    def test_worst_pair_in_both_orders(self):
        small, large = dict(pair_row(10.0, 10.5), arc="Y A cell_rise"), dict(pair_row(10.0, 11.0), arc="Y A cell_fall")
        for order in ([small, large], [large, small]):
            found = monte_carlo_report.worst(order, lambda item: monte_carlo_report.pair_shares(item)[0])
            self.assertEqual(found["arc"], "Y A cell_fall")

    def test_tail_spans_by_hand(self):
        # pair mean 350, lower 210.25 and upper 512.5: 139.75 ps below and 162.5 ps above
        text = monte_carlo_report.render(rows(), "bash tests/check.sh", "abc")
        self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_rise | 350.00 | 210.25 | 139.75 | 512.50 | 162.50 | "
                      "0.85 | 0.40 | 37.5 |", text)

    def test_tail_picks_in_both_orders(self):
        for order in (rows(), rows()[::-1]):
            text = monte_carlo_report.render(order, "bash tests/check.sh", "abc")
            self.assertIn("The largest late tail error is 0.95 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p285v_25c "
                          "Y A cell_fall).", text)
            self.assertIn("The largest early tail error is 0.85 of 0.15 sigma (NOR3xp33_ASAP7_75t_L tt_0p285v_25c "
                          "Y A cell_rise).", text)
            self.assertIn("The least effective count is 22.0 (NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall).", text)

    def test_away_figures_in_the_tail_section(self):
        for order in (rows(), rows()[::-1]):
            text = monte_carlo_report.render(order, "bash tests/check.sh", "abc")
            tails = text.split("## Tails at the pair corners")[1].split("## Left out of the mean view")[0]
            self.assertIn("| NOR3xp33_ASAP7_75t_L | tt_0p285v_25c | Y A cell_fall | 160.40 | 415.20 | 0.25 | 0.60 |", tails)
            self.assertIn("The largest away late error is 0.60 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L "
                          "tt_0p285v_25c Y A cell_fall.", tails)
            self.assertIn("The largest away early error is 0.70 of 0.15 sigma, at mid_last of NOR3xp33_ASAP7_75t_L "
                          "tt_0p285v_25c Y A cell_rise.", tails)

    def test_missing_away_figures_at_a_pair_corner_are_reported(self):
        bare = dict(rows()[2], away_lower=None, away_early_error=None)
        self.assertIn("1 tables at the pair corners have no away figures.\n1 of them are still written in the early or "
                      "late view, which misses.", monte_carlo_report.render([bare], "bash tests/check.sh", "abc"))

    def test_missing_tail_at_a_pair_corner_is_reported(self):
        bare = dict(rows()[2], tail_upper=None, tail_lower=None)
        self.assertIsNone(monte_carlo_report.tail_spans(bare))
        self.assertIn("1 tables at the pair corners lack tail figures, which misses.",
                      monte_carlo_report.render([bare], "bash tests/check.sh", "abc"))

    def test_worst_mean_check_in_both_orders(self):
        for order in (rows(), rows()[::-1]):
            text = monte_carlo_report.render(order, "bash tests/check.sh", "abc")
            self.assertIn("The worst mean check of a table that passed its checks is 0.62 of the bound (NOR3xp33_ASAP7_75t_L "
                          "tt_0p70v_25c Y A cell_fall)", text)

    def test_missing_sigma_is_reported_as_a_failure(self):
        bare = dict(rows()[2], cv_sigma=None)
        self.assertIsNone(monte_carlo_report.pair_shares(bare))
        self.assertIn("1 tables of the pair have no control-variate sigma",
                      monte_carlo_report.render([bare], "bash tests/check.sh", "abc"))

    def test_left_out_table_is_listed(self):
        text = monte_carlo_report.render(rows(), "bash tests/check.sh", "abc")
        self.assertIn("- NOR3xp33_ASAP7_75t_L tt_0p285v_25c Y A cell_fall: mean check at mid_last (160, 11.52)", text)
        # The cell_fall left out at tt_0p285v_25c takes cell_rise of its group Y A out of the library.
        self.assertIn("3 of 4 mean tables passed their checks, and the mean libraries hold 2 of them.", text)

    def test_missing_column_garbled_number_and_run_without_mean_fail(self):
        with self.assertRaisesRegex(ValueError, r"missing_tail\.tsv:1: no column tail_effective"):
            monte_carlo_report.read_rows(case("missing_tail.tsv"))
        with self.assertRaisesRegex(ValueError, r"garbled_sigma\.tsv:2: cv_sigma '6O' is not a number"):
            monte_carlo_report.read_rows(case("garbled_sigma.tsv"))
        with self.assertRaisesRegex(ValueError, r"no_mean\.tsv:2: the run wrote no mean view"):
            monte_carlo_report.read_rows(case("no_mean.tsv"))


if __name__ == "__main__":
    unittest.main()
