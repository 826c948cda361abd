import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
GARBLED = os.path.join(ROOT, "tests", "cases", "liberty", "garbled.lib")


class SamplePaths(unittest.TestCase):
    # The cases run tcl/regression.sh on a copy of tcl/ and doc/samples whose
    # golden is written afresh, so a stale tcl/sample_paths.ok is left to the
    # STA REGRESSION block of tests/check.sh.
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.pristine = os.path.join(cls.scratch.name, "pristine")
        shutil.copytree(os.path.join(ROOT, "tcl"), os.path.join(cls.pristine, "tcl"))
        shutil.copytree(os.path.join(ROOT, "doc", "samples"), os.path.join(cls.pristine, "doc", "samples"))
        with open(os.path.join(cls.pristine, "tcl", "sample_paths.ok"), "w") as golden:
            subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "tcl/sample_paths.tcl"],
                           cwd=cls.pristine, stdout=golden, check=True, timeout=120)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def setUp(self):
        self.root = os.path.join(self.scratch.name, self.id().rsplit(".", 1)[-1])
        shutil.copytree(self.pristine, self.root)
        self.samples = os.path.join(self.root, "doc", "samples")

    def regression(self):
        return subprocess.run(["bash", os.path.join(self.root, "tcl", "regression.sh")],
                              capture_output=True, text=True, timeout=120)

    def assertFails(self, message):
        result = self.regression()
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        return result.stderr

    def test_clean_run_passes(self):
        result = self.regression()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sta regression: sample_paths: pass", result.stdout)

    def test_missing_sample_folder_fails(self):
        shutil.rmtree(self.samples)
        self.assertFails("no Liberty sample matches doc/samples/*/*/*.lib")

    def test_missing_flavour_folder_fails(self):
        shutil.rmtree(os.path.join(self.samples, "R"))
        stderr = self.assertFails("differs from tcl/sample_paths.ok")
        self.assertIn("-R/typical/tt_0p70v_25c.lib INVx1_ASAP7_75t_R A Y", stderr)

    def test_garbled_library_fails(self):
        shutil.copy(GARBLED, os.path.join(self.samples, "R", "typical", "garbled.lib"))
        self.assertFails("garbled.lib line 4, syntax error")

    def test_changed_table_fails(self):
        # cell_rise of INVx1 at 20 ps and 2.88 fF, the point the path is timed at
        path = os.path.join(self.samples, "R", "typical", "tt_0p70v_25c.lib")
        with open(path) as stream:
            text = stream.read()
        self.assertEqual(text.count("20.3703"), 1)
        with open(path, "w") as stream:
            stream.write(text.replace("20.3703", "20.4703"))
        stderr = self.assertFails("differs from tcl/sample_paths.ok")
        self.assertIn("20.470", stderr)

    def test_new_sample_is_a_difference(self):
        # A corner that no committed sample has
        shutil.copy(os.path.join(self.samples, "R", "typical", "tt_0p70v_25c.lib"),
                    os.path.join(self.samples, "R", "typical", "tt_0p65v_25c.lib"))
        stderr = self.assertFails("differs from tcl/sample_paths.ok")
        self.assertIn("+R/typical/tt_0p65v_25c.lib NOR2xp33_ASAP7_75t_R A Y", stderr)


if __name__ == "__main__":
    unittest.main()
