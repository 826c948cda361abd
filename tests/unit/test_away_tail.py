import math
import os
import random
import shutil
import statistics
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases")
sys.path.insert(0, os.path.join(HERE, "..", "hand"))
import away_tail as hand

MEAN, SIGMA, DIES = 100.0, 5.0, 4000


def case(*parts):
    return os.path.join(CASES, *parts)


def text(*parts):
    with open(case(*parts)) as handle:
        return handle.read()


# Normal quantiles at (i - 0.5) / n, a sample without scatter.
def even_sample(n=DIES, mean=MEAN, sigma=SIGMA):
    normal = statistics.NormalDist(mean, sigma)
    return [normal.inv_cdf((i + 0.5) / n) for i in range(n)]


def random_sample(n=DIES, seed=23):
    generator = random.Random(seed)
    return [generator.gauss(MEAN, SIGMA) for _ in range(n)]


# sqrt(p (1 - p) / n) / f(q), with f(q) = phi(3) / sigma
def theory_error(n=DIES, sigma=SIGMA):
    share = hand.SHARES["lower"]
    return math.sqrt(share * (1 - share) / n) * sigma / statistics.NormalDist().pdf(3.0)


def edge_readings(die):
    return {f"m_d{die}_fall_delay": 317e-12, f"m_d{die}_fall_slew": 335e-12, f"m_d{die}_fall_before": 0.70,
            f"m_d{die}_fall_after": 0.0, f"m_d{die}_rise_delay": 286e-12, f"m_d{die}_rise_slew": 373e-12,
            f"m_d{die}_rise_before": 0.0, f"m_d{die}_rise_after": 0.70}


class TailPoints(unittest.TestCase):
    def test_even_sample_lands_at_three_sigma_on_each_side(self):
        sample = even_sample()
        lower, _, _ = hand.tail_point(sample, hand.SHARES["lower"])
        upper, _, _ = hand.tail_point(sample, hand.SHARES["upper"])
        self.assertLess(abs(lower - (MEAN - 3 * SIGMA)), 0.05 * SIGMA)
        self.assertLess(abs(upper - (MEAN + 3 * SIGMA)), 0.05 * SIGMA)

    def test_even_sample_error_is_the_order_statistic_error(self):
        for side in ("lower", "upper"):
            _, error, _ = hand.tail_point(even_sample(), hand.SHARES[side])
            self.assertLess(abs(error / theory_error() - 1), 0.15, side)

    def test_error_follows_sigma_and_the_sample_size(self):
        _, narrow, _ = hand.tail_point(even_sample(sigma=SIGMA), hand.SHARES["upper"])
        _, wide, _ = hand.tail_point(even_sample(sigma=2 * SIGMA), hand.SHARES["upper"])
        self.assertAlmostEqual(wide, 2 * narrow)
        _, large, _ = hand.tail_point(even_sample(n=4 * DIES), hand.SHARES["upper"])
        self.assertLess(abs(narrow / large - 2), 0.3)

    def test_random_sample_within_three_errors(self):
        sample = random_sample()
        for side, sign in (("lower", -1), ("upper", 1)):
            point, error, _ = hand.tail_point(sample, hand.SHARES[side])
            self.assertLess(abs(point - (MEAN + sign * 3 * SIGMA)), 3 * theory_error(), side)
            self.assertGreater(error, 0, side)
        mean, sigma = hand.mean_sigma(sample)
        self.assertLess(abs(mean - MEAN), 0.05 * SIGMA)
        self.assertLess(abs(sigma / SIGMA - 1), 0.05)

    def test_order_is_not_assumed(self):
        sample = even_sample()
        shuffled = list(sample)
        random.Random(5).shuffle(shuffled)
        self.assertEqual(hand.tail_point(shuffled, 0.00135), hand.tail_point(sample, 0.00135))

    # Bin(20, 0.5): P(<= 7) = 0.1316, P(<= 8) = 0.2517, P(<= 12) = 0.8684
    def test_ranks_by_hand(self):
        low, high, reached = hand.order_ranks(20, 0.5)
        self.assertEqual((low, high), (8, 13))
        self.assertAlmostEqual(reached, 0.8684 - 0.1316, places=4)

    def test_ranks_mirror_between_the_sides(self):
        low, high, _ = hand.order_ranks(DIES, hand.SHARES["lower"])
        self.assertEqual((low, high), (3, 9))
        self.assertEqual(hand.order_ranks(DIES, hand.SHARES["upper"])[:2], (DIES + 1 - high, DIES + 1 - low))

    def test_quantile_interpolates_between_ranks(self):
        self.assertAlmostEqual(hand.quantile([0.0, 10.0, 20.0], 0.25), 5.0)
        self.assertAlmostEqual(hand.quantile([0.0, 10.0, 20.0], 1.0), 20.0)

    def test_too_few_dies_fail(self):
        with self.assertRaises(hand.CheckError):
            hand.tail_point(random_sample(n=1000), hand.SHARES["lower"])


class Comparison(unittest.TestCase):
    # 3 errors of 1 ps plus 0.15 sigma of 10 ps is 4.5 ps
    def test_just_past_the_limit_in_both_directions(self):
        self.assertTrue(hand.judge(104.49, 100.0, 1.0, 10.0)[2])
        self.assertFalse(hand.judge(104.51, 100.0, 1.0, 10.0)[2])
        self.assertTrue(hand.judge(95.51, 100.0, 1.0, 10.0)[2])
        self.assertFalse(hand.judge(95.49, 100.0, 1.0, 10.0)[2])

    def test_difference_and_limit_in_sigma(self):
        off, limit, _ = hand.judge(103.0, 100.0, 1.0, 10.0)
        self.assertAlmostEqual(off, 0.3)
        self.assertAlmostEqual(limit, 0.45)
        self.assertAlmostEqual(hand.judge(97.0, 100.0, 1.0, 10.0)[0], -0.3)


class TailAwayFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="test_away_tail_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def variant(self, old, new):
        source = text("away_tail", "tail_away.csv")
        self.assertIn(old, source)
        path = os.path.join(self.folder, "tail_away.csv")
        with open(path, "w") as handle:
            handle.write(source.replace(old, new))
        return path

    def test_rows_of_the_arc_at_the_point(self):
        rows = hand.read_tail_away(case("away_tail", "tail_away.csv"), 640, 11.52)
        self.assertEqual(len(rows), 8)
        self.assertEqual(rows[("rise_transition", "upper")]["quantile"], 393)
        self.assertEqual(rows[("rise_transition", "lower")]["quantile"], 358)
        self.assertEqual(rows[("cell_fall", "lower")]["failed"], 1)
        self.assertEqual(rows[("fall_transition", "upper")]["sigma"], 3.5)

    def test_missing_file_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_tail_away(os.path.join(self.folder, "tail_away.csv"), 640, 11.52)

    def test_garbled_lines_fail(self):
        for old, new in (("mid_last,640,11.52,13,upper,100,0,2.3,393,", "mid_last,640,11.52,13,upper,100,0,2.3,3g3,"),
                         ("mid_last,640,11.52,13,upper,100,0,2.3,393,", "mid_last,640,11.52,13,upper,100,0,2.3,393"),
                         ("Y,B,,rise_transition,mid_last,640,11.52,13,lower,100,0,2.5,384,",
                          "Y,B,,rise_transition,mid_last,640,11.52,13,lower,100,0,2.5,38 4,"),
                         ("Y,B,,rise_transition,mid_last,640,11.52,13,upper",
                          "Y,B,,rise_transition,mid_last,640,11.52,13,top"),
                         ("cell_fall,mid_last,640,11.52,13,lower,100,1,", "cell_fall,mid_last,640,11.52,13,lower,,1,"),
                         ("seed,side", "seed,sides")):
            with self.subTest(new=new), self.assertRaises(hand.CheckError):
                hand.read_tail_away(self.variant(old, new), 640, 11.52)

    def test_missing_repeated_or_undecided_row_fails(self):
        line = "Y,A,,rise_transition,mid_last,640,11.52,13,upper,100,0,2.3,393,373.5,5.25\n"
        for new in ("", line + line, line.replace(",2.3,393,", ",,,")):
            with self.subTest(new=new), self.assertRaises(hand.CheckError):
                hand.read_tail_away(self.variant(line, new), 640, 11.52)

    def test_row_at_another_point_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_tail_away(case("away_tail", "tail_away.csv"), 320, 11.52)


class GridPoint(unittest.TestCase):
    def test_last_midway_index(self):
        self.assertEqual(hand.mid_last_index(9), 7)
        self.assertEqual(hand.mid_last_index(7), 5)
        self.assertEqual(hand.mid_last_index(8), 5)
        with self.assertRaises(hand.CheckError):
            hand.mid_last_index(2)

    def test_point_of_the_written_library(self):
        self.assertEqual(hand.grid_point(text("away_tail", "grid.lib")), (640, 11.52))

    def test_tables_that_disagree_fail(self):
        library = text("away_tail", "grid.lib").replace('index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");',
                                                        'index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.5, 23.04");', 1)
        with self.assertRaises(hand.CheckError):
            hand.grid_point(library)

    def test_missing_table_fails(self):
        library = text("away_tail", "grid.lib").replace("cell_fall (", "cell_fall_power (")
        with self.assertRaises(hand.CheckError):
            hand.grid_point(library)


class Deck(unittest.TestCase):
    def inputs(self):
        return {"netlist": hand.read_netlist(text("netlist", "continued.sp"), "TINY"), "model_card": "model.pm",
                "header": hand.library_header(text("away_tail", "grid.lib")), "slew": 640e-12, "load": 11.52e-15}

    def test_fins_and_the_sigma_rule(self):
        netlist = self.inputs()["netlist"]
        self.assertEqual(hand.fins(netlist), [1, 2])
        sigmas = hand.rule_sigmas(netlist)
        self.assertAlmostEqual(sigmas[0], 11.23e-3 * math.sqrt(3))
        self.assertAlmostEqual(sigmas[1], 10.56e-3 * math.sqrt(1.5))
        with self.assertRaises(hand.CheckError):
            hand.fins(hand.read_netlist(text("netlist", "no_fins.sp"), "TINY"))

    def test_sources_shifts_ramp_and_readings(self):
        lines = hand.deck(self.inputs(), "test", [3, 4], [[0.01, -0.02], [0.03, 0.04]], 4e-9, 1e-12).splitlines()
        self.assertIn("VTN0 A A_N0 0", lines)
        self.assertIn("VTN1 A_N1 A 0", lines)
        self.assertIn("alter @v.x0.vtn0[pwl] = [ 0 0 2.000000e-11 0.01 ]", lines)
        self.assertIn("alter @v.x0.vtn1[pwl] = [ 0 0 2.000000e-11 0.04 ]", lines)
        # 640 ps between 10 % and 90 % is an 800 ps ramp, each edge half a window in
        self.assertIn("VA A 0 PWL(0 0 2.000000e-09 0 2.800000e-09 0.7 6.000000e-09 0.7 6.800000e-09 0)", lines)
        self.assertEqual(sum(line.startswith("tran 1.0000e-12 8.000000e-09") for line in lines), 2)
        self.assertIn("meas tran m_d4_rise_slew trig v(Y) val=0.07 rise=1 td=6.000000e-09 "
                      "targ v(Y) val=0.63 rise=1 td=6.000000e-09", lines)
        self.assertIn("meas tran m_d3_fall_after find v(Y) at=3.996000e-09", lines)

    def test_readings_of_one_die(self):
        found = {**edge_readings(1), **edge_readings(12)}
        found["m_d12_rise_slew"] = 380e-12
        self.assertEqual(hand.die_readings(found, 1)["m_rise_slew"], 373e-12)
        values = hand.edge_values(hand.die_readings(found, 12), 0.70, 1.0, "test")
        self.assertAlmostEqual(values["rise_transition"], 380e-12)
        del found["m_d1_fall_after"]
        with self.assertRaises(hand.CheckError):
            hand.edge_values(hand.die_readings(found, 1), 0.70, 1.0, "test")


if __name__ == "__main__":
    unittest.main()
