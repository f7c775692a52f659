# Model characterisation tests

import os
import sys
import tempfile
import unittest

from script_case import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
from staircase_codes import InputError  # noqa: E402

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


if __name__ == "__main__":
    unittest.main()
