# Spectrum figure tests

import math
import os
import sys
import tempfile
import unittest

from script_case import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import spectrum  # noqa: E402
from staircase_codes import InputError  # noqa: E402

POINTS = 1024
BIN = 511


def tone(amplitude, signal_bin, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * signal_bin * n / POINTS + phase) for n in range(POINTS)]


def add(*records):
    return [sum(values) for values in zip(*records)]


class Figures(unittest.TestCase):

    def test_spur_at_minus_40_dbc(self):
        print("spectrum: a spur 40 dB under the signal")
        result = spectrum.figures(add(tone(1.0, BIN), tone(0.01, 101, 1.0)), BIN)
        self.assertAlmostEqual(result["sndr_db"], 40.0, places=6)
        self.assertAlmostEqual(result["sfdr_db"], 40.0, places=6)
        self.assertAlmostEqual(result["enob"], (40.0 - 1.76) / 6.02, places=6)

    def test_largest_spur_in_either_order(self):
        print("spectrum: the larger of two spurs sets the SFDR, whichever bin it is in")
        for low, high in ((0.01, 0.001), (0.001, 0.01)):
            record = add(tone(1.0, BIN), tone(low, 37), tone(high, 201))
            result = spectrum.figures(record, BIN)
            self.assertAlmostEqual(result["sfdr_db"], 40.0, places=6)
            self.assertAlmostEqual(result["sndr_db"], -10 * math.log10(0.01 ** 2 + 0.001 ** 2), places=6)

    def test_quantised_full_scale_sine(self):
        print("spectrum: an ideal 8-bit converter on a full-scale sine")
        codes = [min(255, math.floor(128 + 127.999 * math.sin(2 * math.pi * BIN * n / POINTS + 0.3)))
                 for n in range(POINTS)]
        self.assertAlmostEqual(spectrum.figures(codes, BIN)["sndr_db"], 49.9, delta=0.6)

    def test_signal_outside_the_band(self):
        with self.assertRaises(InputError):
            spectrum.figures(tone(1.0, BIN), 512)

    def test_length_not_a_power_of_two(self):
        with self.assertRaises(InputError):
            spectrum.figures(tone(1.0, BIN)[:1000], BIN)


class Records(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        self.addCleanup(os.unlink, handle.name)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_levels_and_codes(self):
        levels, codes = spectrum.read_codes(self.write("0 0.302 1 0\n1 1.498 1 255\n"))
        self.assertEqual(codes, [0, 255])
        self.assertEqual(levels, [0.302, 1.498])

    def test_missing_file(self):
        with self.assertRaises(InputError):
            spectrum.read_codes("/nonexistent/codes.txt")

    def test_garbled_line(self):
        with self.assertRaises(InputError):
            spectrum.read_codes(self.write("0 0.302 1 0\n1 1.498 x 255\n"))

    def test_invalid_code(self):
        with self.assertRaises(InputError):
            spectrum.read_codes(self.write("0 0.302 0 0\n"))

    def test_conversion_out_of_order(self):
        with self.assertRaises(InputError):
            spectrum.read_codes(self.write("1 0.302 1 0\n"))


if __name__ == "__main__":
    unittest.main()
