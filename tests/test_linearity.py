# Sine histogram tests

import math
import os
import sys
import unittest

from script_case import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity  # noqa: E402
from staircase_codes import InputError  # noqa: E402

AMPLITUDE = 0.612
POINTS = 1 << 18
LSB = 1.2 / 256


def codes(wide=None, extra=0.0):
    """A sine histogram of a quantiser whose code wide is extra LSB wider than the rest."""
    result = []
    for n in range(POINTS):
        voltage = 0.9 + AMPLITUDE * math.sin(2 * math.pi * (n + 0.5) / POINTS)
        position = (voltage - 0.3) / LSB
        if wide is not None and position >= wide + 1:
            position = max(position - extra, wide + 1 - 1e-9)
        result.append(min(255, max(0, math.floor(position))))
    return result


class Histogram(unittest.TestCase):

    def test_ideal_quantiser(self):
        print("linearity: an ideal quantiser has no DNL or INL")
        dnl, inl = linearity.dnl_inl(codes())
        self.assertLess(max(abs(value) for value in dnl), 0.02)
        self.assertLess(max(abs(value) for value in inl), 0.05)

    def test_wide_code(self):
        print("linearity: a code half an LSB wide reads DNL +0.5 there, and INL steps by +0.5")
        dnl, inl = linearity.dnl_inl(codes(100, 0.5))
        self.assertAlmostEqual(dnl[100 - 1], 0.5, delta=0.03)
        self.assertAlmostEqual(dnl[110 - 1], 0.0, delta=0.03)
        self.assertAlmostEqual(inl[102 - 1] - inl[97 - 1], 0.5, delta=0.03)

    def test_range_not_overdriven(self):
        with self.assertRaises(InputError):
            linearity.dnl_inl([code for code in codes() if code < 255])

    def test_code_out_of_range(self):
        with self.assertRaises(InputError):
            linearity.dnl_inl([0, 12, 255, 256])



class EndPoint(unittest.TestCase):

    def test_straight_line_removed(self):
        print("linearity: an INL that is a straight line has no end-point INL")
        corrected = linearity.end_point([0.1 + 0.02 * index for index in range(11)])
        self.assertLess(max(abs(value) for value in corrected), 1e-12)

    def test_bow_kept(self):
        print("linearity: a bow of +0.5 LSB in the middle stays +0.5")
        bow = [0.5 * (1 - ((index - 5) / 5) ** 2) + 0.3 * index for index in range(11)]
        self.assertAlmostEqual(max(linearity.end_point(bow)), 0.5, places=9)
        self.assertAlmostEqual(min(linearity.end_point([-value for value in bow])), -0.5, places=9)

    def test_one_code(self):
        with self.assertRaises(InputError):
            linearity.end_point([0.2])


if __name__ == "__main__":
    unittest.main()
