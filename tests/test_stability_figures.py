# Stability post script tests

import os
import unittest

import test_settling_figures as settling
from script_case import ScriptCase

ROOT = settling.ROOT
CASES = settling.CASES
SCRIPT = os.path.join(ROOT, "benches", "stability_figures.py")
PERIOD = settling.PERIOD
NS = settling.NS
STOP = 5.75 * PERIOD
COLUMNS = ["r1", "r2", "r6", "phi1e", "phi2e", "vdd", "xs2.ckc", "xs3.ckc", "fck"]

# Peak-to-peak in the last 20 ns of each window, and the move 3 ns after each comparator
# clock, in mV; windows 1 and 6 lie outside the measured ones
RINGING = {"r1": {1: 5.0, 2: 0.89, 3: 0.36, 4: 0.37, 5: 0.82, 6: 5.0},
           "r2": {1: 5.0, 2: 0.12, 3: 0.08, 4: 0.07, 5: 0.13},
           "r6": {1: 5.0, 2: 0.05, 3: 0.02, 4: 0.03, 5: 0.04}}
MOVES = {"r1": {1: 300.0, 2: 89.0, 3: -138.0, 4: 139.0, 5: 95.0, 6: 300.0},
         "r2": {1: 300.0, 2: -95.0, 3: 79.0, 4: 78.0, 5: 82.0},
         "r6": {1: 300.0, 2: 63.0, 3: 57.0, 4: -99.0, 5: 98.0}}

def residue(record, column, end, clock, ring, move):
    """Ringing of ring mV inside [end - 20 ns, end] with its top 0.4 ns after the start,
    a 20 mV bump 1 ns before the start, and a move of move mV over the 3 ns after the
    comparator clock."""
    for moment, level in ((end - 30 * NS, 0.9), (end - 21 * NS, 0.92), (end - 20.2 * NS, 0.9),
                          (end - 19.6 * NS, 0.9 + ring / 2000), (end - 19 * NS, 0.9),
                          (end - 12 * NS, 0.9), (end - 8 * NS, 0.9 - ring / 2000),
                          (end - 4 * NS, 0.9), (clock, 0.9), (clock + 3 * NS, 0.9 + move / 1000),
                          (end + 20 * NS, 0.9)):
        record.ramp(column, moment, level)


def shaped(record, column, end, points):
    """Residue through (ns before end, mV from 0.9 V) points, and back to 0.9 V after end."""
    for before, millivolts in points:
        record.ramp(column, end - before * NS, 0.9 + millivolts / 1000)
    record.ramp(column, end + 20 * NS, 0.9)


def stability_record(path, ringing=RINGING, moves=MOVES, supply=1.8, stop=STOP, drop=None,
                     shape=None):
    """Stage 1 window k ends at the k-th phi2e falling edge, (k - 1) T + 101 ns, and
    xs2.ckc rises 0.5 ns later. Stage 2 and 6 windows end at the k-th phi1e falling
    edge, k T + 1 ns, and xs3.ckc and fck rise 0.5 ns and 1 ns later."""
    record = settling.Record(stop)
    for column in COLUMNS:
        record.hold(column, 0.0)
    for column in ("r1", "r2", "r6"):
        record.hold(column, 0.9)
    record.hold("phi2e", supply)
    record.hold("vdd", supply)

    # Clock phases and comparator clocks
    for cycle in range(6):
        start = cycle * PERIOD
        record.step("phi2e", start + 101 * NS, 0.0)
        record.step("xs2.ckc", start + 101.5 * NS, supply)
        record.step("phi1e", start + 104.5 * NS, supply)
        record.step("xs2.ckc", start + 150 * NS, 0.0)
        record.step("phi1e", start + 201 * NS, 0.0)
        record.step("xs3.ckc", start + 201.5 * NS, supply)
        record.step("fck", start + 202 * NS, supply)
        record.step("phi2e", start + 204.5 * NS, supply)
        record.step("xs3.ckc", start + 250 * NS, 0.0)
        record.step("fck", start + 250 * NS, 0.0)

    # Residues
    for window, ring in ringing["r1"].items():
        end = (window - 1) * PERIOD + 101 * NS
        residue(record, "r1", end, end + 0.5 * NS, ring, moves["r1"][window])
    for column, delay in (("r2", 0.5 * NS), ("r6", 1 * NS)):
        for window, ring in ringing[column].items():
            end = window * PERIOD + 1 * NS
            if shape and shape[0] == column and shape[1] == window:
                shaped(record, column, end, shape[2])
            else:
                residue(record, column, end, end + delay, ring, moves[column][window])

    record.write(path, [column for column in COLUMNS if column != drop])


class StabilityFiguresTest(ScriptCase):
    script = SCRIPT
    data_file = "stability.txt"
    figure_names = ("ringing_mv", "ringing_reversals")

    def figures_of(self, **record):
        stability_record(self.path, **record)
        return self.figures(self.run_script())

    def test_known_answer(self):
        figures = self.figures_of()
        self.assertAlmostEqual(figures["ringing_mv"], 0.89, places=5)

    def test_window_and_edge_lines(self):
        self.figures_of()
        self.assertIn("window 2: stage 1 0.89 mV (2 reversals), stage 2 0.12 mV (2 reversals), "
                      "stage 6 0.05 mV (2 reversals)", self.output)
        self.assertIn("window 5: stage 1 0.82 mV (2 reversals)", self.output)
        self.assertIn("the largest ringing is stage 1 in window 2, an oscillation", self.output)
        self.assertNotIn("window 1:", self.output)
        self.assertNotIn("window 6:", self.output)

    def test_worst_ringing_in_both_orders(self):
        cases = [("r1", 2, "r6", 5), ("r6", 5, "r1", 2), ("r2", 3, "r1", 4), ("r1", 4, "r2", 3)]
        for worst, window, second, other in cases:
            with self.subTest(worst=worst, window=window):
                ringing = {column: dict(windows) for column, windows in RINGING.items()}
                ringing[worst][window] = 0.95
                ringing[second][other] = 0.93
                self.assertAlmostEqual(self.figures_of(ringing=ringing)["ringing_mv"], 0.95,
                                       places=5)

    def test_oscillation_reversals(self):
        # Nine turns 2 ns apart at 3 mV peak to peak in stage 6, window 3
        points = [(20 - 2 * turn, 1.5 if turn % 2 else -1.5) for turn in range(1, 10)]
        figures = self.figures_of(shape=("r6", 3, [(20.5, 0.0)] + points + [(0.2, 0.0)]))
        self.assertAlmostEqual(figures["ringing_mv"], 3.0, places=5)
        self.assertEqual(figures["ringing_reversals"], 9)
        self.assertIn("stage 6 in window 3, an oscillation", self.output)

    def test_tail_has_no_reversal(self):
        # A steady fall of 0.08 mV/ns through the window, as a slow approach gives
        figures = self.figures_of(shape=("r6", 4, [(25.0, 1.0), (-5.0, -1.4)]))
        self.assertAlmostEqual(figures["ringing_mv"], 1.6, delta=0.05)
        self.assertEqual(figures["ringing_reversals"], 0)
        self.assertIn("stage 6 in window 4, a tail", self.output)

    def test_threshold_follows_supply(self):
        figures = self.figures_of(supply=1.6)
        self.assertAlmostEqual(figures["ringing_mv"], 0.89, places=5)

    def test_too_few_windows(self):
        stability_record(self.path, stop=4.4 * PERIOD)
        self.assert_fails(self.run_script(), "falling edges of v(phi2e)")

    def test_missing_file(self):
        self.assert_fails(self.run_script(), "no data file")

    def test_empty_file(self):
        self.assert_fails(self.run_script("--file", "empty.txt", directory=CASES), "empty")

    def test_garbled_file(self):
        self.assert_fails(self.run_script("--file", "stability_garbled.txt", directory=CASES),
                          "not numeric")

    def test_missing_column(self):
        stability_record(self.path, drop="r6")
        self.assert_fails(self.run_script(), "v(r6)")


if __name__ == "__main__":
    unittest.main()
