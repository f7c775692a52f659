# Model characterisation tests

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from script_case import ROOT
from test_stage_figures import PERIOD, VREFP, stage_record

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
from staircase_codes import InputError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

VCM, STEP = 0.9, 0.6
COMPARATORS = ([f"hi{n}" for n in range(1, 7)] + [f"lo{n}" for n in range(1, 7)] + ["f1", "f2", "f3"])


def conversions(gain_error, mismatch, offset, deadzone, inputs):
    """Conversions of a stage that follows the model's equation exactly."""
    results = {}
    for number, held in enumerate(inputs, start=2):
        x = held - VCM
        decision = 1 if x > 0.15 else -1 if x < -0.15 else 0
        dac = decision * STEP
        target = VCM + (1 + gain_error) * ((2 + mismatch) * x - (1 + mismatch) * dac) + offset
        final = target - (1 if target > VCM else -1) * deadzone
        ideal = VCM + 2 * x - dac
        results[number] = {"held": held, "vcm": VCM, "ideal": ideal, "final": final,
                           "error": final - ideal}
    return results


INPUTS = [0.300, 1.500, 0.745, 0.755, 1.045, 1.055, 0.45, 1.35, 0.9, 0.62, 1.2]


class Fit(unittest.TestCase):

    def test_known_stage(self):
        print("characterise: a stage with 0.3 % gain error, 0.5 % mismatch, 2 mV offset")
        results = conversions(-0.003, 0.005, 0.002, 0.0002, INPUTS)
        gain_error, mismatch, offset = characterise.fit_stage("stage1", results, 0.0002)
        self.assertAlmostEqual(gain_error, -0.003, places=9)
        self.assertAlmostEqual(mismatch, 0.005, places=9)
        self.assertAlmostEqual(offset, 0.002, places=9)

    def test_signs_kept(self):
        print("characterise: the opposite signs come back opposite")
        results = conversions(0.003, -0.005, -0.002, 0.0, INPUTS)
        gain_error, mismatch, offset = characterise.fit_stage("stage1", results, 0.0)
        self.assertAlmostEqual(gain_error, 0.003, places=9)
        self.assertAlmostEqual(mismatch, -0.005, places=9)
        self.assertAlmostEqual(offset, -0.002, places=9)

    def test_too_few_conversions(self):
        with self.assertRaises(InputError):
            characterise.fit_stage("stage1", conversions(0, 0, 0, 0, INPUTS[:3]), 0.0)

    def test_one_input_only(self):
        with self.assertRaises(InputError):
            characterise.fit_stage("stage1", conversions(0, 0, 0, 0, [0.9] * 6), 0.0)


class Comparators(unittest.TestCase):

    def log(self, values, undecided=0):
        return "\n".join([f"offset_{name} = {value}" for name, value in zip(COMPARATORS, values)]
                         + [f"undecided = {undecided}"])

    def test_known_offsets(self):
        print("characterise: comparator trip levels in millivolts become volts")
        values = [float(n) for n in range(1, 16)]
        parameters = characterise.comparator_offsets(self.log(values))
        self.assertAlmostEqual(parameters["stage1_hi_offset"], 0.001)
        self.assertAlmostEqual(parameters["stage6_lo_offset"], 0.012)
        self.assertAlmostEqual(parameters["flash3_offset"], 0.015)
        self.assertEqual(len(parameters), 15)

    def test_missing_comparator(self):
        with self.assertRaises(InputError):
            characterise.comparator_offsets(self.log([1.0] * 14))

    def test_undecided(self):
        with self.assertRaises(InputError):
            characterise.comparator_offsets(self.log([1.0] * 15, undecided=2))

    def test_garbled_value(self):
        with self.assertRaises(InputError):
            characterise.comparator_offsets(self.log([1.0] * 14 + ["nan-ish"]))


class Header(unittest.TestCase):

    def setUp(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        self.addCleanup(os.unlink, handle.name)
        handle.write("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
        handle.close()
        self.old = os.environ.get("SIGNOFF_HEADER")
        os.environ["SIGNOFF_HEADER"] = handle.name
        self.addCleanup(self.restore)

    def restore(self):
        if self.old is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = self.old

    def test_nominal_unchanged(self):
        self.assertIn("MC_MM_SWITCH=0", characterise.header(None))

    def test_mismatch_seed(self):
        print("characterise: a seed turns mismatch on and sets the seed")
        text = characterise.header(7)
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertIn(".option seed=7 ", text)

    def test_header_without_switch(self):
        with open(os.environ["SIGNOFF_HEADER"], "w") as handle:
            handle.write("* tt\n.option seed=1 \n")
        with self.assertRaises(InputError):
            characterise.header(3)


class Environment(unittest.TestCase):
    """Set signoff's variables for a test and put them back after it."""

    def set_environment(self, **values):
        for name, value in values.items():
            old = os.environ.get(name)
            self.addCleanup(self.put_back, name, old)
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    @staticmethod
    def put_back(name, old):
        if old is None:
            os.environ.pop(name, None)
        else:
            os.environ[name] = old


class DeckSupply(Environment):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        header = os.path.join(self.folder, "corner.spice")
        with open(header, "w") as handle:
            handle.write("* tt_hot_low\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 85\n"
                         ".param vdd=1.7\n")
        netlist = os.path.join(self.folder, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(".subckt load a b\nrload a b 10k\n.ends load\n")
        self.set_environment(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_VDD="1.7")
        self.bench = os.path.join(CASES, "supply_deck.sp")

    def last_supply(self, text):
        """The value of the last .param vdd outside the control block, read here on its own."""
        found, control = None, False
        for line in text.splitlines():
            if line.strip().lower().startswith(".control"):
                control = True
            elif line.strip().lower().startswith(".endc"):
                control = False
            elif not control:
                match = re.match(r"\s*\.param\b.*\bvdd=(\S+)", line, re.I)
                if match:
                    found = match.group(1)
        return found

    def test_deck_sets_corner_supply_last(self):
        print("characterise: a bench's own .param vdd=1.8 gives way to the corner's 1.7 V")
        text = characterise.deck(self.bench, None, self.folder)
        self.assertEqual(self.last_supply(text), "1.7")
        self.assertAlmostEqual(characterise.deck_supply(text), 1.7)

    def test_ngspice_runs_deck_at_corner_supply(self):
        print("characterise: ngspice puts the corner's 1.7 V on the composed deck's supply")
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(characterise.deck(self.bench, None, self.folder))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=60)
        found = re.findall(r"v\(vdd\)\s*=\s*(\S+)", result.stdout, re.I)
        self.assertEqual(len(found), 1, result.stdout + result.stderr)
        self.assertAlmostEqual(float(found[0]), 1.7, places=6)

    def test_corner_supply_missing_or_garbled(self):
        for value, message in ((None, "SIGNOFF_VDD is not set"), ("1.7V", "not a number"),
                               ("0", "not a positive supply")):
            with self.subTest(value=value):
                self.set_environment(SIGNOFF_VDD=value)
                with self.assertRaisesRegex(InputError, message):
                    characterise.deck(self.bench, None, self.folder)


class SupplyOfText(unittest.TestCase):

    def test_later_definition_wins_in_both_orders(self):
        self.assertAlmostEqual(characterise.deck_supply(".param vdd=1.8 fclk=5e6\n.param vdd=1.7\n"), 1.7)
        self.assertAlmostEqual(characterise.deck_supply(".param vdd=1.7\n.param fclk=5e6 vdd=1.8\n"), 1.8)

    def test_control_block_left_out(self):
        text = ".param vdd=1.9\n.control\n.param vdd=1.7\n.endc\n"
        self.assertAlmostEqual(characterise.deck_supply(text), 1.9)

    def test_no_or_garbled_supply(self):
        for text, message in (("vvdd vdd 0 1.8\n", "sets no .param vdd"),
                              (".param vdd=high\n", "not a number")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(InputError, message):
                    characterise.deck_supply(text)


class StageSupply(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, "stage.txt")

    def test_record_at_other_supply_refused_both_ways(self):
        for record, corner in ((1.8, 1.7), (1.7, 1.8), (1.8, 1.811), (1.8, 1.789)):
            with self.subTest(record=record, corner=corner):
                stage_record(self.path, supply=record)
                with self.assertRaisesRegex(InputError, "supply"):
                    characterise.stage_parameters(self.path, corner)

    def test_record_within_half_a_percent(self):
        print("characterise: a stage record at 1.8 V passes for a 1.808 V corner")
        stage_record(self.path, supply=1.8)
        parameters, _ = characterise.stage_parameters(self.path, 1.808)
        self.assertAlmostEqual(parameters["vdd"], 1.8, places=6)

    def test_references_read_where_residues_are_sampled(self):
        print("characterise: VREFP low through start-up leaves the sampled value unchanged")
        stage_record(self.path, supply=1.8)
        with open(self.path) as handle:
            rows = handle.read().splitlines()
        column = rows[0].split().index("v(vrefp)")
        for number in range(1, len(rows)):
            fields = rows[number].split()
            if float(fields[0]) < 1.5 * PERIOD:
                fields[column] = "0.0"
                rows[number] = " ".join(fields)
        with open(self.path, "w") as handle:
            handle.write("\n".join(rows) + "\n")
        parameters, _ = characterise.stage_parameters(self.path, 1.8)
        self.assertAlmostEqual(parameters["vrefp"], VREFP, places=6)


if __name__ == "__main__":
    unittest.main()
