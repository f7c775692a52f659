# Start-up post script tests

import os
import unittest

import test_staircase_codes as staircase
from script_case import ScriptCase

ROOT = staircase.ROOT
CASES = staircase.CASES
SCRIPT = os.path.join(ROOT, "benches", "startup_codes.py")
PERIOD = staircase.PERIOD
HIGH = staircase.HIGH
CODE = 150
CYCLES = 20


def startup_record(path, shown, overshoot=False):
    """Supply ramps from 0 to 1.8 V over 1 us and reaches 1 % of its final
    value at 0.99 us, so edge 0 is the rising edge at 1.1 us (number 5).
    With overshoot it swings to 1.9 V at 1.15 us and settles at 1.25 us,
    leaving the band for the last time at 1.232 us, so edge 0 moves to 1.3 us.
    shown maps an edge counted from edge 0 to (valid, code)."""
    wave = staircase.Waveforms(["clk", "valid", "vdd"] + staircase.BITS, CYCLES * PERIOD)
    staircase.clock(wave, CYCLES)
    wave.ramp("vdd", 1.0e-6, HIGH)
    if overshoot:
        wave.ramp("vdd", 1.15e-6, 1.9)
        wave.ramp("vdd", 1.25e-6, HIGH)
    wave.ramp("vdd", CYCLES * PERIOD, HIGH)
    zero = 6 if overshoot else 5
    for rise in range(CYCLES):
        valid, code = shown.get(rise - zero, (False, 0))
        staircase.show(wave, rise, valid, code)
    wave.write(path)


# Valid low with the right code, then wrong codes, then a code within 1
SEQUENCE = {1: (False, CODE), 2: (False, CODE), 3: (False, CODE),
            4: (True, CODE - 5), 5: (True, CODE + 2), 6: (True, CODE - 1),
            7: (True, CODE), 8: (True, CODE)}


class StartupCodesTest(ScriptCase):
    script = SCRIPT
    data_file = "startup.txt"
    figure_names = ("cycles",)

    def cycles_of(self, shown, code=CODE, overshoot=False):
        startup_record(self.path, shown, overshoot)
        return int(self.figures(self.run_script("--code", str(code)))["cycles"])

    def test_known_answer(self):
        self.assertEqual(self.cycles_of(SEQUENCE), 6)
        self.assertIn("edge 0 at 1100.0 ns", self.output)
        self.assertIn("edge 5: valid 1, code 152, expected 150", self.output)

    def test_edge_zero_is_not_counted(self):
        self.assertEqual(self.cycles_of({0: (True, CODE), 3: (True, CODE)}), 3)

    def test_off_by_two_is_rejected(self):
        self.assertEqual(self.cycles_of({3: (True, CODE - 2), 4: (True, CODE)}), 4)

    def test_supply_overshoot_moves_edge_zero(self):
        self.assertEqual(self.cycles_of(SEQUENCE, overshoot=True), 6)
        self.assertIn("edge 0 at 1300.0 ns", self.output)

    def test_bit_order(self):
        # 150 read with its bits reversed is 105
        self.assertEqual(self.cycles_of({2: (True, 105), 5: (True, CODE)}), 5)

    def test_no_correct_code(self):
        startup_record(self.path, {4: (True, CODE + 3), 5: (False, CODE)})
        self.assert_fails(self.run_script("--code", str(CODE)), "no valid code within 1")

    def test_code_out_of_range(self):
        startup_record(self.path, SEQUENCE)
        self.assertNotEqual(self.run_script("--code", "256").returncode, 0)

    def test_missing_file(self):
        self.assert_fails(self.run_script("--code", str(CODE)), "no data file")

    def test_empty_file(self):
        self.assert_fails(self.run_script("--file", "empty.txt", "--code", str(CODE),
                                          directory=CASES), "empty")

    def test_garbled_file(self):
        self.assert_fails(self.run_script("--file", "garbled.txt", "--code", str(CODE),
                                          directory=CASES), "not numeric")

    def test_header_only(self):
        self.assert_fails(self.run_script("--file", "header_only.txt", "--code", str(CODE),
                                          directory=CASES), "fewer than two rows")

    def test_missing_supply_column(self):
        staircase.staircase_record(self.path, staircase.IDEAL)
        self.assert_fails(self.run_script("--code", str(CODE)), "no column v(vdd)")


if __name__ == "__main__":
    unittest.main()
