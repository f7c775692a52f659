# Agreement comparison tests

import os
import subprocess
import sys
import tempfile
import unittest

from script_case import ROOT

SCRIPT = os.path.join(ROOT, "benches", "agreement.py")
IDEALS = [6, 19, 32, 44]


class Compare(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)

    def write(self, name, text):
        path = os.path.join(self.directory.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_compare(self, transistor, model):
        transistor_file = self.write("transistor.txt", "".join(
            f"{level} {ideal} {code}\n" for level, (ideal, code) in enumerate(zip(IDEALS, transistor))))
        model_file = self.write("model.txt", "".join(
            f"{level} {0.3 + (ideal + 0.5) * 1.2 / 256:.9f} 1 {code}\n"
            for level, (ideal, code) in enumerate(zip(IDEALS, model))))
        return subprocess.run([sys.executable, SCRIPT, "--transistor", transistor_file,
                               "--model", model_file], cwd=ROOT, capture_output=True, text=True)

    def figure(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("max_difference_lsb = ")]
        self.assertEqual(len(lines), 1, result.stdout)
        return int(lines[0].split(" = ")[1])

    def test_known_answer(self):
        print("agreement: one level a code apart")
        self.assertEqual(self.figure(self.run_compare([6, 19, 31, 44], [6, 19, 32, 44])), 1)

    def test_difference_of_two_either_way(self):
        print("agreement: a difference of 2 with the model high, then low")
        self.assertEqual(self.figure(self.run_compare([6, 19, 32, 44], [6, 21, 32, 44])), 2)
        self.assertEqual(self.figure(self.run_compare([6, 21, 32, 44], [6, 19, 32, 44])), 2)
        self.assertEqual(self.figure(self.run_compare([6, 17, 32, 45], [6, 19, 32, 44])), 2)

    def assert_refused(self, transistor, model):
        result = subprocess.run([sys.executable, SCRIPT, "--transistor", transistor, "--model", model],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("max_difference_lsb", result.stdout)

    def test_missing_model_file(self):
        self.assert_refused(self.write("transistor.txt", "0 6 6\n"),
                            os.path.join(self.directory.name, "none.txt"))

    def test_garbled_transistor_file(self):
        self.assert_refused(self.write("transistor.txt", "0 6 six\n"),
                            self.write("model.txt", "0 0.33 1 6\n"))

    def test_level_count_differs(self):
        self.assert_refused(self.write("transistor.txt", "0 6 6\n1 19 19\n"),
                            self.write("model.txt", "0 0.33 1 6\n"))

    def test_outside_signoff_without_files(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()
