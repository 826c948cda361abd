import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "yosys_map.sh")
DESIGN = os.path.join(ROOT, "tests", "cases", "yosys", "small_adder.v")
GARBLED = os.path.join(ROOT, "tests", "cases", "liberty", "garbled.lib")
SAMPLE = os.path.join(ROOT, "doc", "samples", "R", "typical", "tt_0p70v_25c.lib")


def yosys_map(*libraries):
    return subprocess.run(["bash", SCRIPT, DESIGN, *libraries], capture_output=True, text=True, timeout=300)


# The sample text with every cell group cut out but those named in keep.
def without_cells(text, keep):
    kept, position = [], 0
    for match in re.finditer(r"\n  cell \((\w+)\) \{", text):
        if match.start() < position:
            continue
        depth, end = 0, match.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
            if depth == 0:
                break
        kept.append(text[position:match.start()])
        if match.group(1) in keep:
            kept.append(text[match.start():end])
        position = end
    kept.append(text[position:])
    return "".join(kept)


class YosysMap(unittest.TestCase):
    def test_sample_maps_and_counts_cells(self):
        result = yosys_map(SAMPLE)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"tt_0p70v_25c.lib: \d+ cells, area [0-9.]+ \(.*_ASAP7_75t_R \d+")

    def test_missing_library_fails(self):
        result = yosys_map(SAMPLE, os.path.join(ROOT, "missing.lib"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing.lib does not exist", result.stderr)

    def test_garbled_library_fails(self):
        result = yosys_map(GARBLED)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled.lib", result.stderr)

    def test_library_of_two_cell_classes_fails(self):
        with open(SAMPLE) as handle:
            text = without_cells(handle.read(), {"INVx1_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"})
        with tempfile.TemporaryDirectory() as folder:
            library = os.path.join(folder, "two.lib")
            with open(library, "w") as handle:
                handle.write(text)
            result = yosys_map(library)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("two.lib", result.stderr)

    def test_no_library_fails(self):
        result = subprocess.run(["bash", SCRIPT, DESIGN], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no library", result.stderr)


if __name__ == "__main__":
    unittest.main()
