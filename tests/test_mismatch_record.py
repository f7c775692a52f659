# Mismatch record tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "mismatch_record.py")

# Rest currents whose logarithms lie at -0.3, 0 and +0.3 about ln(0.1): sigma 0.3
REST = [0.1 * math.exp(-0.3), 0.1, 0.1 * math.exp(0.3)]


class MismatchRecordTest(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.run_folder = os.path.join(self.directory.name, "run")
        self.output = os.path.join(self.directory.name, "mismatch.rst")

    def log(self, bench, corner, seed, lines):
        folder = os.path.join(self.run_folder, "spec", bench, f"{corner}_sample_{seed}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def stage_runs(self, rest=REST, scale=None, corners=("ss_cold", "ss_hot")):
        """Every stage reads the same rest currents, stage scale[0] multiplies its logarithms'
        spread by scale[1]."""
        for corner in corners:
            for seed, value in enumerate(rest, start=1):
                lines = []
                for stage in range(1, 7):
                    current = value
                    if scale and scale[0] == stage:
                        current = 0.1 * (value / 0.1) ** scale[1]
                    lines.append(f"stage{stage}_rest_ua = {current:.10g}")
                lines.append("deadzone_max_mv = 0.4")
                self.log("stage", corner, seed, lines)

    def short_runs(self, settling=(0.3, 0.5, 1.5), ringing=(0.2, 2.3, 0.4)):
        for seed, value in enumerate(settling, start=1):
            self.log("settling", "ss_hot", seed, [f"error_mv = {value}"])
        for seed, value in enumerate(ringing, start=1):
            self.log("stability", "ss_cold", seed,
                     [f"ringing_mv = {value}", f"ringing_reversals = {seed * 3}"])

    def run_script(self):
        result = subprocess.run([sys.executable, SCRIPT, "--run", self.run_folder,
                                 "--made-by", "a test run", "--output", self.output],
                                cwd=ROOT, capture_output=True, text=True)
        text = ""
        if os.path.isfile(self.output):
            with open(self.output) as handle:
                text = handle.read()
        return result, text

    def row(self, text, corner, stage):
        """The cells of one stage's row in the rest-current table of one corner."""
        block = text.split(f"At {corner}:")[1]
        lines = block.splitlines()
        start = lines.index(f"   * - {stage}")
        return [line.strip()[2:] for line in lines[start + 1:start + 6]]

    def test_known_sigma(self):
        self.stage_runs()
        self.short_runs()
        result, text = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        cells = self.row(text, "ss_cold", "stage1")
        self.assertEqual(cells[0], "3")
        self.assertEqual(cells[1], "0.1")
        self.assertEqual(cells[2], "0.300")
        self.assertEqual(cells[3], f"{math.exp(0.9):.3g}")
        self.assertEqual(cells[4], "met")

    def test_wide_stage_misses_in_both_orders(self):
        for stage in (1, 6):
            with self.subTest(stage=stage):
                self.stage_runs(scale=(stage, 2.0))
                self.short_runs()
                result, text = self.run_script()
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(self.row(text, "ss_hot", f"stage{stage}")[2], "0.600")
                self.assertIn(f"- stage{stage} rest current at ss_hot: exp(3 sigma) "
                              f"{math.exp(1.8):.3g}", text)
                other = 6 if stage == 1 else 1
                self.assertNotIn(f"- stage{other} rest current", text)

    def test_every_seed_listed_with_its_miss(self):
        self.stage_runs()
        self.short_runs()
        _, text = self.run_script()
        self.assertIn("- settling at ss_hot, seed 3: missed 1.5", text)
        self.assertIn("- stability at ss_cold, seed 2: missed 2.3", text)
        self.assertNotIn("seed 1: missed", text)
        self.assertIn("     - 6\n     - missed", text)

    def test_seed_without_figure_is_a_listed_failure(self):
        self.stage_runs()
        self.short_runs()
        self.log("settling", "ss_hot", 4, ["settling_figures: no data file settling.txt"])
        self.log("stage", "ss_hot", 4, ["stage_figures: stage5: the dead-zone test moved"])
        result, text = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("seed 4: failed: settling_figures: no data file settling.txt", text)
        self.assertIn("stage2 at ss_hot, seed 4: no rest current", text)
        self.assertIn("dead zone at ss_hot, seed 4: not read", text)

    def test_missing_run(self):
        self.short_runs()
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)

    def test_missing_corner(self):
        self.stage_runs(corners=("ss_cold",))
        self.short_runs()
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds no sample at ss_hot", result.stderr)

    def test_garbled_figure(self):
        self.stage_runs()
        self.short_runs()
        self.log("stability", "ss_cold", 2, ["ringing_mv = 2.3.1"])
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("stability/ss_cold_sample_2: a garbled figure", result.stderr)

    def test_too_few_seeds(self):
        self.stage_runs(rest=[0.1])
        self.short_runs()
        result, _ = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("1 values, at least 2 needed", result.stderr)


if __name__ == "__main__":
    unittest.main()
