import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "aging"))
import nor3_aged_change as check


def table(name, value):
    row = ", ".join(["1.0", str(value), "3.0"])
    return (f"        {name} (delay_template) {{\n          index_1 (\"10, 20, 40\");\n"
            f"          index_2 (\"1.44, 2.88, 5.76\");\n          values (\"1.0, 1.0, 1.0\", \"{row}\", "
            f"\"5.0, 5.0, 5.0\");\n        }}\n")


def library(rise, fall):
    groups = ""
    for related in ("A", "B", "C"):
        groups += (f"      timing () {{\n        related_pin : \"{related}\";\n" + table("cell_rise", rise[related]) +
                   table("cell_fall", fall[related]) + "      }\n")
    return (f"library (test) {{\n  cell (NOR3xp33_ASAP7_75t_L) {{\n    pin (Y) {{\n      direction : output;\n"
            f"{groups}    }}\n  }}\n}}\n")


def build(fresh, aged):
    folder = tempfile.mkdtemp(prefix="nor3_aged_change_")
    for view, text in (("typical", fresh), ("aged_typical", aged)):
        os.makedirs(os.path.join(folder, "lib", "L", view))
        with open(os.path.join(folder, "lib", "L", view, "tt_0p70v_25c.lib"), "w") as handle:
            handle.write(text)
    return folder


SAME = {"A": 10.0, "B": 10.0, "C": 10.0}


class Judge(unittest.TestCase):
    def test_just_past_four_times_the_fall_change_passes(self):
        self.assertTrue(check.judge("A", 4.0 + 1e-9, 1.0)[0])
        self.assertTrue(check.judge("A", 4.0 + 1e-9, -1.0)[0])

    def test_just_short_of_four_times_misses_with_either_fall_sign(self):
        self.assertFalse(check.judge("A", 4.0 - 1e-9, 1.0)[0])
        self.assertFalse(check.judge("A", 4.0 - 1e-9, -1.0)[0])

    def test_a_rise_change_that_is_not_positive_misses(self):
        self.assertFalse(check.judge("A", 0.0, 0.0)[0])
        self.assertFalse(check.judge("A", -2.0, 0.1)[0])

    def test_the_nmos_shift_pattern_misses(self):
        # Rise -6.9 % and fall +31 %, the patched run at a fit point of NOR3xp33 (R).
        self.assertFalse(check.judge("A", -0.69, 3.1)[0])


class Changes(unittest.TestCase):
    def test_changes_at_the_point_by_related_pin(self):
        aged_rise = {"A": 11.0, "B": 12.0, "C": 13.5}
        aged_fall = {"A": 10.1, "B": 9.8, "C": 10.0}
        found = check.changes(build(library(SAME, SAME), library(aged_rise, aged_fall)))
        self.assertEqual([item[0] for item in found], ["A", "B", "C"])
        for (related, rise, fall) in found:
            self.assertAlmostEqual(rise, aged_rise[related] - 10.0)
            self.assertAlmostEqual(fall, aged_fall[related] - 10.0)

    def test_one_pin_that_misses_fails_the_run(self):
        aged_rise = {"A": 11.0, "B": 10.2, "C": 11.0}
        folder = build(library(SAME, SAME), library(aged_rise, {"A": 10.0, "B": 10.1, "C": 10.0}))
        self.assertEqual(check.main(["--build", folder]), 1)
        folder = build(library(SAME, SAME), library({"A": 11.0, "B": 11.0, "C": 11.0}, SAME))
        self.assertEqual(check.main(["--build", folder]), 0)

    def test_missing_aged_library_fails(self):
        folder = build(library(SAME, SAME), library(SAME, SAME))
        os.remove(os.path.join(folder, "lib", "L", "aged_typical", "tt_0p70v_25c.lib"))
        self.assertEqual(check.main(["--build", folder]), 1)

    def test_garbled_table_fails(self):
        folder = build(library(SAME, SAME), library(SAME, SAME).replace("3.0\"", "x\"", 1))
        self.assertEqual(check.main(["--build", folder]), 1)

    def test_point_off_the_grid_fails(self):
        folder = build(library(SAME, SAME).replace("10, 20, 40", "10, 30, 40"), library(SAME, SAME))
        self.assertEqual(check.main(["--build", folder]), 1)


if __name__ == "__main__":
    unittest.main()
