import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import views_before

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "views")
TREE = os.path.join(CASES, "before_tree")


def counts(tree):
    rows, runs = views_before.count_rows(views_before.Source("abc1234", tree))
    return {(row[1], row[2]): row[3:] for row in rows}, runs


class ViewsBefore(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.tree = os.path.join(self.folder, "tree")
        shutil.copytree(TREE, self.tree)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def plant(self, fault, path):
        shutil.copy(os.path.join(CASES, "before_faults", fault), os.path.join(self.tree, path))

    def test_counts_by_hand(self):
        # NOR2xp33 (L) has groups A and B, 8 tables; INVx1 (R) has one group, 4 tables. A table left
        # out takes the other tables of its group out of that view's library.
        found, runs = counts(TREE)
        self.assertEqual(runs, ["abc1234"])
        self.assertEqual(len(found), 8)
        self.assertEqual(found[("NOR2xp33_ASAP7_75t_L", "tt_0p70v_25c")], [8, 8, 0, 8, 0, 8, 0])
        self.assertEqual(found[("NOR2xp33_ASAP7_75t_L", "ss_0p63v_100c")], [8, 4, 4, 0, 8, 8, 0])
        self.assertEqual(found[("NOR2xp33_ASAP7_75t_L", "tt_0p285v_25c")], [8, 8, 0, 8, 0, 4, 4])
        self.assertEqual(found[("INVx1_ASAP7_75t_R", "tt_0p335v_25c")], [4, 0, 4, 0, 4, 0, 4])
        self.assertNotIn(("INVx1_ASAP7_75t_R", "tt_0p285v_25c"), found)

    def test_when_condition_names_the_table(self):
        with open(os.path.join(TREE, "doc/samples/R/typical/tt_0p70v_25c.lib")) as handle:
            tables = views_before.library_tables(handle.read(), "tt_0p70v_25c.lib")
        self.assertEqual(tables["XOR2xp5_ASAP7_75t_R"],
                         ["Y A (!B) cell_rise", "Y A (!B) rise_transition", "Y A (!B) cell_fall",
                          "Y A (!B) fall_transition", "Y A (B) cell_rise", "Y A (B) cell_fall"])

    def test_output_names_generator_and_commit(self):
        done = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "..", "tools", "views_before.py"),
                               "--commit", "abc1234", "--tree", TREE], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertTrue(lines[0].startswith("# tools/views_before.py --commit abc1234"))
        self.assertEqual(lines[1].split("\t")[:4], ["flavour", "cell", "corner", "tables"])
        self.assertEqual(len(lines), 10)

    def test_unknown_table_fails(self):
        self.plant("unknown_table.pending", "signoff/pending")
        with self.assertRaisesRegex(ValueError, r"pending:2: NOR2xp33_ASAP7_75t_L has no table Y C cell_fall"):
            counts(self.tree)

    def test_corner_of_the_other_flavour_fails(self):
        self.plant("other_corner.pending", "signoff/pending")
        with self.assertRaisesRegex(ValueError, r"pending:3: tt_0p335v_25c is not a CI corner of NOR2xp33_ASAP7_75t_L"):
            counts(self.tree)

    def test_garbled_row_fails(self):
        self.plant("garbled.pending", "signoff/pending")
        with self.assertRaisesRegex(ValueError, r"pending:3: cannot read 'sideways Y A cell_fall"):
            counts(self.tree)

    def test_unclosed_library_fails(self):
        self.plant("unclosed.lib", "doc/samples/L/typical/tt_0p70v_25c.lib")
        with self.assertRaisesRegex(ValueError, r"tt_0p70v_25c\.lib: group pin \(B\) is not closed"):
            counts(self.tree)

    def test_libraries_that_differ_fail(self):
        self.plant("differs.lib", "doc/samples/L/typical/tt_0p70v_25c.lib")
        with self.assertRaisesRegex(ValueError, r"the tables of NOR2xp33_ASAP7_75t_L differ"):
            counts(self.tree)


if __name__ == "__main__":
    unittest.main()
