# Settling post script tests

import bisect
import os
import unittest

from script_case import ROOT, ScriptCase

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "settling_figures.py")
PERIOD = 200e-9
EDGE = 1e-9
NS = 1e-9
COLUMNS = ["r1", "phi1e", "phi2", "phi2e", "vin", "vdd", "hi1", "lo1", "vrefp", "vcm", "vrefn"]
VREFP, VCM, VREFN = 1.4996, 0.9003, 0.3004

# Input held by each conversion, and its 40 ns error and residue error in mV; conversions 2 to 12
# are read, the first and the last are not
INPUTS = {1: 0.9, 2: 0.31, 3: 1.49, 4: 0.95, 5: 0.74, 6: 0.3, 7: 1.5, 8: 0.9, 9: 0.6, 10: 0.6158,
          11: 0.64, 12: 0.66, 13: 1.2}
ERRORS = {1: 5.0, 2: 0.7, 3: -0.35, 4: 0.62, 5: -0.28, 6: 0.41, 7: -0.52, 8: 0.05, 9: -0.6,
          10: 0.33, 11: -0.18, 12: 0.25, 13: -5.0}
RESIDUES = {1: 20.0, 2: -3.7, 3: -5.5, 4: -4.2, 5: -4.9, 6: -3.9, 7: -4.6, 8: -4.0, 9: -5.1,
            10: -4.4, 11: -3.8, 12: -4.5, 13: 20.0}
READ = range(2, 13)


class Record:
    """Piecewise-linear columns, written as ngspice wrdata on their joint breakpoints."""

    def __init__(self, stop):
        self.stop = stop
        self.points = {}

    def hold(self, column, level):
        self.points[column] = [(0.0, level)]

    def step(self, column, crossing, level):
        """A 1 ns edge to level, halfway at crossing."""
        points = self.points[column]
        points.append((crossing - EDGE / 2, points[-1][1]))
        points.append((crossing + EDGE / 2, level))

    def ramp(self, column, moment, level):
        self.points[column].append((moment, level))

    def level(self, column, moment):
        points = self.points[column]
        index = bisect.bisect_right([time for time, _ in points], moment)
        if index >= len(points):
            return points[-1][1]
        (start, before), (stop, after) = points[index - 1], points[index]
        return before + (moment - start) / (stop - start) * (after - before)

    def write(self, path, columns):
        """Columns are node names, or currents written as i(source)."""
        times = sorted({time for points in self.points.values() for time, _ in points
                        if time <= self.stop} | {self.stop})
        headers = [column if "(" in column else f"v({column})" for column in columns]
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + headers) + "\n")
            for moment in times:
                values = [moment] + [self.level(column, moment) for column in columns]
                handle.write(" ".join(f"{value: .10e}" for value in values) + "\n")


def settling_record(path, errors=ERRORS, residues=RESIDUES, supply=1.8, decision=None,
                    both_high=None, stop=13 * PERIOD + 150 * NS, drop=None, kick=0.0):
    """Conversion k: stage 1 samples at k T + 1 ns (phi1e falling), amplifies from
    k T + 4.5 ns (phi2 rising) and is sampled by stage 2 at k T + 101 ns (phi2e falling).
    phi2 and phi2e start high, so the k-th phi2e falling edge lies before conversion k."""
    record = Record(stop)
    for column in COLUMNS:
        record.hold(column, 0.0)
    for column in ("phi2", "phi2e", "vdd"):
        record.hold(column, supply)
    record.hold("r1", 0.9)
    record.hold("vin", 0.5)
    record.hold("vrefp", VREFP)
    record.hold("vcm", VCM)
    record.hold("vrefn", VREFN)
    high = decision or supply

    # Clock phases
    for cycle in range(14):
        start = cycle * PERIOD
        record.step("phi2e", start + 101 * NS, 0.0)
        record.step("phi2", start + 102 * NS, 0.0)
        record.step("phi1e", start + 104.5 * NS, supply)
        record.step("phi1e", start + 201 * NS, 0.0)
        record.step("phi2e", start + 203 * NS, supply)
        record.step("phi2", start + 204.5 * NS, supply)

    for conversion, level in INPUTS.items():
        start = conversion * PERIOD

        # Input tracks while phi1e is high
        record.step("vin", start - 50 * NS, level)

        # Decisions from amplification to the next sampling phase
        above, below = level > 1.05, level < 0.75
        if conversion == both_high:
            above = below = True
        if above:
            record.step("hi1", start + 8 * NS, high)
            record.step("hi1", start + 104.5 * NS, 0.0)
        if below:
            record.step("lo1", start + 8 * NS, high)
            record.step("lo1", start + 104.5 * NS, 0.0)

        # Residue settles through a peak at 40 ns and leaves as stage 2 samples it
        reference = VREFP if level > 1.05 else VREFN if level < 0.75 else VCM
        final = 2 * level - reference + residues[conversion] / 1000
        amplify, sample = start + 4.5 * NS, start + 101 * NS
        record.ramp("r1", amplify, 0.9)
        record.ramp("r1", amplify + 10 * NS, final + 0.030)
        record.ramp("r1", amplify + 40 * NS, final + errors[conversion] / 1000)
        record.ramp("r1", amplify + 60 * NS, final)
        # A kick in mV while the phi2e edge passes, after it has left 90 % of the supply
        record.ramp("r1", sample - 0.3 * NS, final)
        record.ramp("r1", sample - 0.2 * NS, final + kick / 1000)
        record.ramp("r1", sample, final + kick / 1000)
        record.ramp("r1", sample + 2 * NS, 0.9)

    record.write(path, [column for column in COLUMNS if column != drop])


class SettlingFiguresTest(ScriptCase):
    script = SCRIPT
    data_file = "settling.txt"
    figure_names = ("error_mv", "spread_mv")

    def figures_of(self, **record):
        settling_record(self.path, **record)
        figures = self.figures(self.run_script())
        return figures["error_mv"], figures["spread_mv"]

    def test_known_answer(self):
        error, spread = self.figures_of()
        self.assertAlmostEqual(error, 0.7, places=4)
        self.assertAlmostEqual(spread, 1.8, places=4)

    def test_kick_during_sampling_edge_is_not_read(self):
        # The kick starts 0.2 ns before the 50 % point of the 1 ns edge, after the 90 % point
        error, spread = self.figures_of(kick=20.0)
        self.assertAlmostEqual(error, 0.7, places=4)
        self.assertAlmostEqual(spread, 1.8, places=4)

    def test_conversion_lines(self):
        self.figures_of()
        self.assertIn("conversion 2: input 0.31 V, residue 0.3159 V, 40 ns error 0.7 mV, "
                      "residue error -3.7 mV", self.output)
        self.assertIn("conversion 3: input 1.49 V, residue 1.4749 V, 40 ns error 0.35 mV, "
                      "residue error -5.5 mV", self.output)
        self.assertIn("conversion 4: input 0.95 V, residue 0.9955 V, 40 ns error 0.62 mV, "
                      "residue error -4.2 mV", self.output)
        self.assertIn("conversion 5: input 0.74 V, residue 1.1747 V, 40 ns error 0.28 mV, "
                      "residue error -4.9 mV", self.output)
        self.assertIn("conversion 6: input 0.3 V, residue 0.2957 V, 40 ns error 0.41 mV, "
                      "residue error -3.9 mV", self.output)
        self.assertIn("conversion 7: input 1.5 V, residue 1.4958 V, 40 ns error 0.52 mV, "
                      "residue error -4.6 mV", self.output)
        self.assertIn("conversion 9: input 0.6 V, residue 0.8945 V, 40 ns error 0.6 mV, "
                      "residue error -5.1 mV", self.output)
        self.assertIn("conversion 12: input 0.66 V, residue 1.0151 V, 40 ns error 0.25 mV, "
                      "residue error -4.5 mV", self.output)
        self.assertNotIn("conversion 1:", self.output)
        self.assertNotIn("conversion 13:", self.output)

    def test_worst_error_in_both_orders(self):
        first = [0.3, -0.9, 0.5, 0.2, 0.1, 0.4, 0.05, 0.6, -0.3, 0.2, 0.1]
        last = [0.3, 0.5, 0.2, 0.1, 0.4, 0.05, 0.6, -0.3, 0.2, 0.1, 0.9]
        for order in (first, first[::-1], last, last[::-1]):
            with self.subTest(order=order):
                errors = {**ERRORS, **dict(zip(READ, order))}
                self.assertAlmostEqual(self.figures_of(errors=errors)[0], 0.9, places=4)

    def test_spread_in_both_orders(self):
        below = [-3.0, -5.0, -4.0, -4.5, -3.5, -4.2, -3.9, -4.1, -4.6, -3.3, -4.8]
        above = [1.5, -0.5, 0.0, 0.5, 0.2, 1.0, 0.3, 0.1, 0.8, -0.2, 0.6]
        for order in (below, below[::-1], above, above[::-1]):
            with self.subTest(order=order):
                residues = {**RESIDUES, **dict(zip(READ, order))}
                self.assertAlmostEqual(self.figures_of(residues=residues)[1], 2.0, places=4)

    def test_threshold_follows_supply(self):
        # Decisions at 0.85 V count as high against half of a 1.6 V supply
        error, spread = self.figures_of(supply=1.6, decision=0.85)
        self.assertAlmostEqual(error, 0.7, places=4)
        self.assertAlmostEqual(spread, 1.8, places=4)

    def test_both_decisions_high(self):
        settling_record(self.path, both_high=4)
        self.assert_fails(self.run_script(), "both high")

    def test_record_ends_before_last_sample(self):
        settling_record(self.path, stop=12 * PERIOD + 50 * NS)
        self.assert_fails(self.run_script(), "no falling edge of v(phi2e)")

    def test_too_few_conversions(self):
        settling_record(self.path, stop=11 * PERIOD + 150 * NS)
        self.assert_fails(self.run_script(), "rising edges of v(phi2)")

    def test_supply_at_zero(self):
        settling_record(self.path, supply=0.0)
        self.assert_fails(self.run_script(), "v(vdd) starts at 0 V")

    def test_missing_file(self):
        self.assert_fails(self.run_script(), "no data file")

    def test_empty_file(self):
        self.assert_fails(self.run_script("--file", "empty.txt", directory=CASES), "empty")

    def test_garbled_file(self):
        self.assert_fails(self.run_script("--file", "settling_garbled.txt", directory=CASES),
                          "not numeric")

    def test_missing_column(self):
        settling_record(self.path, drop="lo1")
        self.assert_fails(self.run_script(), "no column v(lo1)")


if __name__ == "__main__":
    unittest.main()
