# Crossed-corner record tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "crossed_record.py")

CONFIG = """kind = "models"
[[corner]]
name = "hot"
[[corner]]
name = "cold"
"""
LIMITS = """[[spec]]
name = "settling"
figure = "settling.error_mv"
max = 1.2
[[spec]]
name = "gap"
figure = "clock_check.gap_ns"
min = 1.5
max = 4
[[spec]]
name = "settling_mismatch"
figure = "settling.error_mv"
max = 1.2
samples = 5
"""


class CrossedRecordTest(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.folder = self.directory.name
        for name, text in (("crossed.toml", CONFIG), ("limits.toml", LIMITS)):
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write(text)

    def log(self, bench, corner, text, name="post.log"):
        folder = os.path.join(self.folder, "run", "spec", bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def run_script(self):
        output = os.path.join(self.folder, "crossed.rst")
        result = subprocess.run(
            [sys.executable, SCRIPT, "--run", os.path.join(self.folder, "run"),
             "--config", os.path.join(self.folder, "crossed.toml"),
             "--limits", os.path.join(self.folder, "limits.toml"), "--output", output],
            cwd=ROOT, capture_output=True, text=True)
        text = ""
        if os.path.isfile(output):
            with open(output) as handle:
                text = handle.read()
        return result, text

    def misses(self, text):
        return [line[2:] for line in text.split("Misses")[-1].splitlines()
                if line.startswith("- ")]

    def test_known_answer(self):
        self.log("settling", "hot", "conversion 2: ...\nerror_mv = 1.5\n")
        self.log("settling", "cold", "error_mv = 0.7\n")
        self.log("clock_check", "hot", "gap_ns = 1.2\n", name="run.log")
        self.log("clock_check", "cold", "gap_ns = 2.0\n", name="run.log")
        result, text = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.misses(text), ["settling at hot: missed 1.5", "gap at hot: missed 1.2"])
        self.assertNotIn("settling_mismatch", text)

    def test_worst_side_in_both_orders(self):
        self.log("settling", "hot", "error_mv = 0.7\n")
        self.log("settling", "cold", "error_mv = 1.5\n")
        self.log("clock_check", "hot", "gap_ns = 4.5\n", name="run.log")
        self.log("clock_check", "cold", "gap_ns = 2.0\n", name="run.log")
        result, text = self.run_script()
        self.assertEqual(self.misses(text), ["settling at cold: missed 1.5", "gap at hot: missed 4.5"])

    def test_bench_without_figures_is_a_failure(self):
        self.log("settling", "hot", "settling_figures: no data file settling.txt\n")
        self.log("settling", "cold", "error_mv = 0.7\n")
        result, text = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.misses(text),
                         ["settling at hot: failed: settling_figures: no data file settling.txt"])

    def test_corner_not_run_is_a_failure(self):
        self.log("settling", "hot", "error_mv = 0.7\n")
        result, text = self.run_script()
        self.assertEqual(self.misses(text), ["settling at cold: failed: not run"])

    def test_missing_run_folder(self):
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)

    def test_garbled_configuration(self):
        with open(os.path.join(self.folder, "crossed.toml"), "w") as handle:
            handle.write("[[corner]\nname = \n")
        self.log("settling", "hot", "error_mv = 0.7\n")
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("crossed_record:", result.stderr)


if __name__ == "__main__":
    unittest.main()
