# Logic bench log tests

import os
import subprocess
import sys
import tempfile
import unittest

from script_case import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from staircase_codes import InputError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "logic.py")

MODEL_LOG = """\
logic_tb: power-up at 5 MHz with reset released
logic_tb: 5 MHz, first reset
FAIL at 2150.0 ns: edge 10 sample 5 at 0.121313 V gives code 16, expected 0
FAIL at 2350.0 ns: edge 11 sample 6 at 1.168299 V gives code 201, expected 185
FAIL at 2550.0 ns: unknown output on a change, valid 0 dout xxxxxxxx
logic_tb: 10 MHz, reset pulse within the low phase
logic_tb: 4260 codes and 49 reset states checked
unknown_outputs = 1
failures = 3
logic_tb: end of run
benches/logic_tb.sv:262: $finish called at 655300000 (1ps)
"""

PATTERN_LOG = """\
correction_tb: power-up with unknown inputs under reset
FAIL at 1750.0 ns: edge 8 sample 3 code 60, expected 76
FAIL at 1950.0 ns: edge 9 sample 4 code 72, expected 88
correction_tb: 1696 codes checked
failures = 2
correction_tb: end of run
tests/correction_tb.sv:163: $finish called at 270850000 (1ps)
"""


class ReadLog(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)

    def read(self, text, bench="logic_tb", names=("failures", "unknown_outputs")):
        path = os.path.join(self.directory.name, f"{bench}.log")
        with open(path, "w") as handle:
            handle.write(text)
        return logic.read_log(path, bench, list(names))

    def test_known_answer(self):
        print("logic: a model bench log with three failures, one of them unknown")
        self.assertEqual(self.read(MODEL_LOG), {"failures": 3, "unknown_outputs": 1})

    def test_count_of_two(self):
        print("logic: two failures read as 2, alone and summed over both benches")
        pattern = self.read(PATTERN_LOG, "correction_tb", ["failures"])
        self.assertEqual(pattern, {"failures": 2})
        clean = {"failures": 0, "unknown_outputs": 0}
        self.assertEqual(logic.total([pattern, clean]), {"failures": 2, "unknown_outputs": 0})
        self.assertEqual(logic.total([{"failures": 1}, {"failures": 1, "unknown_outputs": 0}]),
                         {"failures": 2, "unknown_outputs": 0})

    def test_missing_log(self):
        print("logic: a missing log fails")
        with self.assertRaises(InputError):
            logic.read_log(os.path.join(self.directory.name, "none.log"), "logic_tb", ["failures"])

    def test_empty_log(self):
        with self.assertRaises(InputError):
            self.read("")

    def test_log_without_end(self):
        print("logic: a log cut off before its end of run fails")
        with self.assertRaises(InputError):
            self.read(MODEL_LOG.replace("logic_tb: end of run\n", ""))

    def test_garbled_figure(self):
        print("logic: a garbled or missing figure fails")
        with self.assertRaises(InputError):
            self.read(MODEL_LOG.replace("failures = 3", "failures = three"))
        with self.assertRaises(InputError):
            self.read(MODEL_LOG.replace("failures = 3", "failures = -3"))
        with self.assertRaises(InputError):
            self.read(MODEL_LOG.replace("unknown_outputs = 1\n", ""))

    def test_figure_twice(self):
        with self.assertRaises(InputError):
            self.read(MODEL_LOG.replace("failures = 3\n", "failures = 3\nfailures = 0\n"))

    def test_end_of_another_bench(self):
        with self.assertRaises(InputError):
            self.read(PATTERN_LOG, "logic_tb", ["failures"])


class Script(unittest.TestCase):

    def test_without_icarus(self):
        print("logic: no figures and a non-zero exit without the simulator")
        with tempfile.TemporaryDirectory() as directory:
            environment = dict(os.environ, PATH=directory, SIGNOFF_DIR=directory)
            result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn("iverilog", result.stderr)
        self.assertNotIn("failures =", result.stdout)
        self.assertNotIn("unknown_outputs =", result.stdout)


if __name__ == "__main__":
    unittest.main()
