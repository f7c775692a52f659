# Staircase post script tests

import bisect
import os
import sys
import unittest

from script_case import ROOT, ScriptCase

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "staircase_codes.py")
BITS = [f"dout{bit}" for bit in range(7, -1, -1)]
PERIOD = 200e-9
EDGE = 1e-9
HIGH = 1.8
IDEAL = [6, 19, 32, 44, 57, 70, 83, 96, 108, 121,
         134, 147, 160, 172, 185, 198, 211, 224, 236, 249]
# the codes of the edge staircase, whose levels sit just above their codes' lower edges
EDGES = [6, 19, 32, 44, 57, 64, 83, 96, 108, 121,
         128, 147, 160, 172, 185, 192, 211, 224, 229, 249]
EDGE_LIST = ",".join(str(code) for code in EDGES)


class Waveforms:
    """Piecewise-linear signals with 1 ns edges, written as ngspice wrdata."""

    def __init__(self, names, stop):
        self.names = names
        self.stop = stop
        self.points = {name: [(0.0, 0.0)] for name in names}

    def set(self, name, moment, level):
        points = self.points[name]
        previous = points[-1][1]
        if level != previous:
            points.append((moment, previous))
            points.append((moment + EDGE, level))

    def ramp(self, name, moment, level):
        self.points[name].append((moment, level))

    def level(self, name, moment):
        points = self.points[name]
        index = bisect.bisect_right([time for time, _ in points], moment)
        if index >= len(points):
            return points[-1][1]
        (start, before), (stop, after) = points[index - 1], points[index]
        return before + (moment - start) / (stop - start) * (after - before)

    def write(self, path):
        times = sorted({time for points in self.points.values() for time, _ in points
                        if time <= self.stop} | {self.stop})
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + [f"v({name})" for name in self.names]) + "\n")
            for moment in times:
                values = [moment] + [self.level(name, moment) for name in self.names]
                handle.write(" ".join(f"{value: .8e}" for value in values) + "\n")


def clock(wave, cycles):
    """Clock low at 0, rising at (k + 1/2) T and falling at (k + 1) T."""
    for cycle in range(cycles):
        wave.set("clk", (cycle + 0.5) * PERIOD - EDGE / 2, HIGH)
        wave.set("clk", (cycle + 1) * PERIOD - EDGE / 2, 0.0)


def show(wave, rise, valid, code):
    """Outputs change 0.5 ns after rising edge number rise."""
    moment = (rise + 0.5) * PERIOD + 0.5e-9
    wave.set("valid", moment, HIGH if valid else 0.0)
    for position, name in enumerate(BITS):
        wave.set(name, moment, HIGH if (code >> (7 - position)) & 1 else 0.0)


def staircase_record(path, codes, invalid=(), first=2, latency=5, cycles=None, stop=None):
    """Sample f is taken at falling edge f and shown from rising edge f + latency."""
    levels = len(codes)
    cycles = cycles or first + levels + latency + 2
    wave = Waveforms(["clk", "valid"] + BITS, stop or cycles * PERIOD)
    clock(wave, cycles)
    for rise in range(cycles):
        level = rise - latency - first
        if rise < latency:
            show(wave, rise, False, 0)
        elif level < 0:
            show(wave, rise, True, 0)
        elif level < levels:
            show(wave, rise, level not in invalid, codes[level])
        else:
            show(wave, rise, True, 255)
    wave.write(path)


class StaircaseCodesTest(ScriptCase):
    script = SCRIPT
    data_file = "codes.txt"
    figure_names = ("max_error_lsb",)

    def error_of(self, codes, *arguments, **record):
        staircase_record(self.path, codes, **record)
        return int(self.figures(self.run_script(*arguments))["max_error_lsb"])

    def test_ideal_code_arithmetic(self):
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        self.addCleanup(sys.path.remove, os.path.join(ROOT, "benches"))
        import staircase_codes
        self.assertEqual([staircase_codes.ideal_code(level, 20) for level in range(20)], IDEAL)

    def test_ideal_codes_give_zero(self):
        self.assertEqual(self.error_of(IDEAL), 0)
        self.assertIn("level 19: code 249, ideal 249, error 0", self.output)

    def test_one_level_off_by_plus_two(self):
        codes = list(IDEAL)
        codes[7] += 2
        self.assertEqual(self.error_of(codes), 2)

    def test_one_level_off_by_minus_three(self):
        codes = list(IDEAL)
        codes[7] -= 3
        self.assertEqual(self.error_of(codes), 3)

    def test_worst_picked_in_both_orders(self):
        for early, late in ((2, -3), (-3, 2), (3, -2), (-2, 3)):
            with self.subTest(early=early, late=late):
                codes = list(IDEAL)
                codes[4] += early
                codes[15] += late
                self.assertEqual(self.error_of(codes), 3)

    def test_halved_codes(self):
        self.assertEqual(self.error_of([code // 2 for code in IDEAL]), 249 - 124)

    def test_neighbouring_edge_gives_neighbouring_level(self):
        self.assertEqual(self.error_of(IDEAL, latency=4), 13)
        self.assertEqual(self.error_of(IDEAL, "--latency", "4", latency=4), 0)

    def test_first_level_option(self):
        self.assertEqual(self.error_of(IDEAL, "--first", "3", first=3), 0)

    def test_ten_levels(self):
        codes = [(256 * (2 * level + 1)) // 20 for level in range(10)]
        self.assertEqual(codes[:3], [12, 38, 64])
        self.assertEqual(self.error_of(codes, "--levels", "10"), 0)

    def test_given_codes_give_zero(self):
        self.assertEqual(self.error_of(EDGES, "--codes", EDGE_LIST), 0)
        self.assertIn("level 18: code 229, ideal 229, error 0", self.output)

    def test_given_codes_two_low(self):
        # a transfer just over 1 LSB low reads two codes low at a level just above an edge
        codes = list(EDGES)
        codes[5] -= 2
        codes[10] -= 1
        self.assertEqual(self.error_of(codes, "--codes", EDGE_LIST), 2)
        self.assertIn("level 5: code 62, ideal 64, error 2", self.output)

    def test_given_codes_worst_in_both_orders(self):
        for early, late in ((1, -2), (-2, 1), (2, -1), (-1, 2)):
            with self.subTest(early=early, late=late):
                codes = list(EDGES)
                codes[3] += early
                codes[18] += late
                self.assertEqual(self.error_of(codes, "--codes", EDGE_LIST), 2)

    def test_centre_codes_against_edge_list(self):
        # the centre staircase read against the edge codes is off where the lists differ
        self.assertEqual(self.error_of(IDEAL, "--codes", EDGE_LIST), 7)

    def test_codes_garbled(self):
        staircase_record(self.path, EDGES)
        for text, message in (("6,19,x", "not a list of whole numbers"),
                              ("6,19,32", "lists 3 codes for 20 levels"),
                              (EDGE_LIST.replace("249", "256"), "outside 0 to 255"),
                              ("", "not a list of whole numbers")):
            with self.subTest(text=text):
                self.assert_fails(self.run_script("--codes", text), message)

    def test_valid_low_counts_as_missed(self):
        self.assertEqual(self.error_of(IDEAL, invalid={11}), 256)
        self.assertIn("level 11: valid low", self.output)

    def test_read_time_beyond_data_counts_as_missed(self):
        self.assertEqual(self.error_of(IDEAL, cycles=2 + 20 + 5 - 1), 256)
        self.assertIn("level 19: read time beyond the data", self.output)
        self.assertIn("level 18: code 236, ideal 236, error 0", self.output)

    def test_record_ending_before_read_time(self):
        # Rising edge 26 is at 5.3 us and its reading time at 5.35 us
        self.assertEqual(self.error_of(IDEAL, stop=5.32e-6), 256)
        self.assertIn("level 19: read time beyond the data", self.output)

    def test_too_few_clock_edges(self):
        staircase_record(self.path, IDEAL, cycles=12)
        self.assert_fails(self.run_script(), "falling clock edges")

    def test_missing_file(self):
        self.assert_fails(self.run_script(), "no data file")

    def test_empty_file(self):
        self.assert_fails(self.run_script("--file", "empty.txt", directory=CASES), "empty")

    def test_header_only(self):
        self.assert_fails(self.run_script("--file", "header_only.txt", directory=CASES),
                          "fewer than two rows")

    def test_garbled_file(self):
        self.assert_fails(self.run_script("--file", "garbled.txt", directory=CASES),
                          "not numeric")

    def test_short_row(self):
        self.assert_fails(self.run_script("--file", "short_row.txt", directory=CASES),
                          "fields")

    def test_missing_column(self):
        self.assert_fails(self.run_script("--file", "no_valid.txt", directory=CASES),
                          "no column v(valid)")


if __name__ == "__main__":
    unittest.main()
