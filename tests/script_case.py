# Shared parts of the post script tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ScriptCase(unittest.TestCase):
    """One post script, run as signoff runs it: from the project root, with its data in the
    folder that SIGNOFF_DIR names."""

    script = None
    data_file = None
    figure_names = ()

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.addCleanup(self.directory.cleanup)
        self.path = os.path.join(self.directory.name, self.data_file)

    def run_script(self, *arguments, directory=None):
        environment = dict(os.environ, SIGNOFF_DIR=directory or self.directory.name)
        return subprocess.run([sys.executable, self.script, *arguments], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def figures(self, result):
        """The figures of a passing run, which must be exactly figure_names."""
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(sorted(printed), sorted(self.figure_names), result.stdout)
        self.output = result.stdout
        return {name: float(value) for name, value in printed.items()}

    def assert_fails(self, result, reason):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(reason, result.stderr)
        for name in self.figure_names:
            self.assertNotIn(f"{name} =", result.stdout)
