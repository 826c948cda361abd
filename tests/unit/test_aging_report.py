import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import aging_report

CASE = os.path.join(os.path.dirname(__file__), "..", "cases", "aging", "report")


def copy_case():
    folder = os.path.join(tempfile.mkdtemp(prefix="aging_report_"), "report")
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, name, old, new):
    path = os.path.join(folder, name)
    with open(path) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {name}")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


class AgingReport(unittest.TestCase):
    def test_sections_of_the_case(self):
        text = aging_report.render(CASE, "racorr age", "abc1234")
        self.assertIn("Made by `racorr age` at abc1234.", text)
        self.assertIn("| INVx1 (L) | tt_0p70v_25c | N1 | 3 | A | 0.5 | 60.01 | 40.01 |", text)
        self.assertIn("NMOS devices with a shift: 0 (none may have one).", text)
        self.assertIn("| L | tt_0p70v_25c | 60.01 | 1.056e+08 | 3.345 |", text)
        self.assertIn("| INVx1 (L) | tt_0p70v_25c | Y A cell_rise | 29.904 | 34.957 | +5.052 |", text)
        self.assertIn("| INVx1 (L) | tt_0p70v_25c | 1084 | 1084 | 56 | 50 |", text)
        self.assertIn("| all | | 2213 | 2211 | 176 | 186 |", text)

    def test_nmos_shift_is_counted(self):
        folder = copy_case()
        edit(folder, "aging_devices.tsv", "N0\tnmos\t3\tA\t0.5\t0\t0", "N0\tnmos\t3\tA\t0.5\t60\t40")
        self.assertIn("NMOS devices with a shift: 1", aging_report.render(folder, "c", "x"))

    def test_missing_file_fails(self):
        folder = copy_case()
        os.remove(os.path.join(folder, "aging_lifetimes.tsv"))
        with self.assertRaises(OSError):
            aging_report.render(folder, "c", "x")
        self.assertEqual(aging_report.main(["--report", folder, "--command", "c", "--commit", "x"]), 1)

    def test_garbled_shift_fails(self):
        folder = copy_case()
        edit(folder, "aging_devices.tsv", "60.010883\t40.0072553", "60.010883\tforty")
        with self.assertRaisesRegex(ValueError, "shift_mv"):
            aging_report.render(folder, "c", "x")

    def test_aged_cell_without_fresh_row_fails(self):
        folder = copy_case()
        with open(os.path.join(folder, "views.tsv")) as handle:
            lines = [line for line in handle if "INVx1" not in line]
        with open(os.path.join(folder, "views.tsv"), "w") as handle:
            handle.writelines(lines)
        with self.assertRaisesRegex(ValueError, "no fresh row"):
            aging_report.render(folder, "c", "x")

    def test_empty_closed_form_fails(self):
        folder = copy_case()
        with open(os.path.join(folder, "aging_closed_form.tsv")) as handle:
            header = [line for line in handle if line.startswith("flavour")]
        with open(os.path.join(folder, "aging_closed_form.tsv"), "w") as handle:
            handle.writelines(header)
        with self.assertRaisesRegex(ValueError, "empty"):
            aging_report.render(folder, "c", "x")


if __name__ == "__main__":
    unittest.main()
