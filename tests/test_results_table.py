# Results table tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "results_table.py")

CONFIG = """include = "limits.toml"
[[corner]]
name = "hot"
[[corner]]
name = "cold"
"""
LIMITS = """[[spec]]
name = "settling"
figure = "settling.error_mv"
max = 1.2
unit = "mV"
[[spec]]
name = "gap"
figure = "clock_check.gap_ns"
min = 1.5
max = 4
unit = "ns"
[[spec]]
name = "offset"
figure = "comparator.offset_mv"
max = 20
unit = "mV"
samples = 3
statistic = "sigma"
[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 46
unit = "dB"
"""
HEADER = "row,where,value,unit,netlist\n"


class ResultsTableTest(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.folder = self.directory.name
        for name, text in (("config.toml", CONFIG), ("limits.toml", LIMITS)):
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write(text)
        self.deck("settling", ".subckt stage1 vin out\n.ends stage1\n")
        self.deck("clock_check", ".subckt clock_gen clk\n.ends clock_gen\n")
        self.deck("comparator", ".subckt strongarm inp inn\n.ends strongarm\n")
        os.makedirs(os.path.join(self.folder, "run", "netlists"))
        with open(os.path.join(self.folder, "run", "netlists", "stage1.spice"), "w") as handle:
            handle.write("* stage1, extracted by Magic\n.subckt stage1 vin out\n.ends stage1\n")

    def deck(self, bench, cells):
        folder = os.path.join(self.folder, "run", "spec", bench, "hot")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)

    def run_table(self, values):
        if values is not None:
            with open(os.path.join(self.folder, "run", "spec", "values.csv"), "w") as handle:
                handle.write(values)
        return subprocess.run(
            [sys.executable, SCRIPT, "--config", "config.toml", "--run", "run"],
            cwd=self.folder, capture_output=True, text=True)

    def rows(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "| Row | Limit | hot | cold | Samples |")
        return {line.split(" | ")[0].strip("| *"): line for line in lines[2:]}

    def test_known_table(self):
        rows = self.rows(self.run_table(HEADER + "settling,hot,1.2167,mV,layout\n"
                                        "settling,cold,0.043,mV,layout\n"
                                        "gap,hot,2.25,ns,schematic\n"
                                        "gap,cold,1.73,ns,schematic\n"))
        self.assertEqual(rows["settling"], "| **settling** | at most 1.2 mV | 1.22 x | 0.043 x |  |")
        self.assertEqual(rows["gap"], "| gap | 1.5 to 4 ns | 2.25 s | 1.73 s |  |")
        self.assertIn("not run", rows["model_sndr"])
        self.assertTrue(rows["model_sndr"].startswith("| **model_sndr**"))

    def test_schematic_stage1_is_marked_schematic(self):
        os.remove(os.path.join(self.folder, "run", "netlists", "stage1.spice"))
        rows = self.rows(self.run_table(HEADER + "settling,hot,0.82,mV,schematic\n"))
        self.assertIn("| 0.82 s |", rows["settling"])

    def test_bench_without_runs_fails(self):
        import shutil
        shutil.rmtree(os.path.join(self.folder, "run", "spec", "clock_check"))
        result = self.run_table(HEADER + "gap,hot,2.25,ns,schematic\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no run of bench clock_check", result.stderr)

    def test_command_bench_marked_by_its_kind(self):
        rows = self.rows(self.run_table(HEADER + "model_sndr,hot,47.5,dB,schematic\n"))
        self.assertEqual(rows["model_sndr"], "| model_sndr | at least 46 dB | 47.5 m |  |  |")

    def run_summary(self, values):
        with open(os.path.join(self.folder, "run", "spec", "values.csv"), "w") as handle:
            handle.write(values)
        result = subprocess.run(
            [sys.executable, SCRIPT, "--config", "config.toml", "--run", "run", "--summary"],
            cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "| Row | Limit | Min | Typ | Max | From |")
        return {line.split(" | ")[0].strip("| *"): line for line in lines[2:]}

    def test_summary_known_answer(self):
        print("results_table: least, first-corner and largest figure of a row")
        rows = self.run_summary(HEADER + "settling,hot,1.2167,mV,layout\n"
                                "settling,cold,0.043,mV,layout\n"
                                "model_sndr,hot,47.5,dB,schematic\nmodel_sndr,cold,45.2,dB,schematic\n")
        self.assertEqual(rows["settling"], "| **settling** | at most 1.2 mV | 0.043 | 1.22 | 1.22 | x |")
        self.assertEqual(rows["model_sndr"], "| **model_sndr** | at least 46 dB | 45.2 | 47.5 | 47.5 | m |")

    def test_summary_of_a_row_that_one_corner_left_without_a_figure(self):
        self.settling_logs("0.5")
        rows = self.run_summary(HEADER + "gap,hot,2.25,ns,schematic\n")
        self.assertEqual(rows["settling"],
                         "| **settling** | at most 1.2 mV | 0.5 | 0.5 | 0.5; no value at cold | x |")

    def test_summary_in_both_orders(self):
        for first, second in (("0.63", "2.54"), ("2.54", "0.63")):
            rows = self.run_summary(HEADER + f"settling,hot sample 1,{first},mV,layout\n"
                                    f"settling,hot sample 2,{second},mV,layout\n")
            self.assertEqual(rows["settling"], "| **settling** | at most 1.2 mV | 0.63 |  | 2.54 | x |")

    def test_low_value_misses_a_minimum(self):
        rows = self.rows(self.run_table(HEADER + "gap,hot,0.75,ns,schematic\n"))
        self.assertTrue(rows["gap"].startswith("| **gap**"), rows["gap"])

    def test_sample_range_in_both_orders(self):
        for first, second in (("0.63", "2.54"), ("2.54", "0.63")):
            rows = self.rows(self.run_table(HEADER + f"settling,hot sample 1,{first},mV,layout\n"
                                            f"settling,hot sample 2,{second},mV,layout\n"))
            self.assertIn("0.63 x to 2.54 x, 2 at hot", rows["settling"])

    def test_statistic_stays_at_its_corner(self):
        rows = self.rows(self.run_table(HEADER + 'offset,"hot, sigma of 3 samples",8.41,mV,schematic\n'))
        self.assertEqual(rows["offset"], "| offset | at most 20 mV | 8.41 s (sigma of 3 samples) |  |  |")
        rows = self.rows(self.run_table(HEADER + 'offset,"hot, sigma of 3 samples",24,mV,schematic\n'))
        self.assertTrue(rows["offset"].startswith("| **offset**"), rows["offset"])

    def test_condition_stays_at_its_corner(self):
        rows = self.rows(self.run_table(HEADER + "settling,hot temp=85,0.5,mV,layout\n"))
        self.assertIn("| 0.5 x (temp=85) |", rows["settling"])

    def settling_logs(self, error):
        """Settling logs that print the error at hot and only another figure at cold."""
        folder = os.path.join(self.folder, "run", "spec", "settling")
        with open(os.path.join(folder, "hot", "post.log"), "w") as handle:
            handle.write(f"error_mv = {error}\n")
        os.makedirs(os.path.join(folder, "cold"))
        with open(os.path.join(folder, "cold", "post.log"), "w") as handle:
            handle.write("spread_mv = 0.2\n")

    def test_row_without_values_shows_what_its_bench_printed(self):
        self.deck("settling", ".subckt stage1 vin out\n.ends stage1\n")
        self.settling_logs("1.5")
        rows = self.rows(self.run_table(HEADER + "gap,hot,2.25,ns,schematic\n"))
        self.assertEqual(rows["settling"], "| **settling** | at most 1.2 mV | 1.5 x | no value |  |")
        self.assertEqual(rows["model_sndr"], "| **model_sndr** | at least 46 dB | not run | not run |  |")

    def test_rst_table(self):
        with open(os.path.join(self.folder, "run", "spec", "values.csv"), "w") as handle:
            handle.write(HEADER + "settling,hot,1.2167,mV,layout\n")
        result = subprocess.run(
            [sys.executable, SCRIPT, "--config", "config.toml", "--run", "run", "--rst"],
            cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = result.stdout
        self.assertTrue(text.startswith(".. list-table::\n   :header-rows: 1\n\n   * - Row\n"), text)
        self.assertIn("   * - **settling**\n     - at most 1.2 mV\n     - 1.22 x\n     -\n     -\n", text)

    def test_sample_row_without_values_is_not_run(self):
        with open(os.path.join(self.folder, "run", "spec", "settling", "hot", "post.log"), "w") as handle:
            handle.write("error_mv = 0.5\n")
        rows = self.rows(self.run_table(HEADER + "gap,hot,2.25,ns,schematic\n"))
        self.assertEqual(rows["offset"], "| **offset** | at most 20 mV |  |  | not run |")

    def test_missing_values_fail(self):
        result = self.run_table(None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no values file", result.stderr)

    def test_garbled_value_fails(self):
        result = self.run_table(HEADER + "settling,hot,fast,mV,layout\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not a number", result.stderr)

    def test_unknown_place_fails(self):
        result = self.run_table(HEADER + "settling,warm,0.5,mV,layout\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("neither a corner nor a sample", result.stderr)


if __name__ == "__main__":
    unittest.main()
