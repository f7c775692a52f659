# Stage deck post script tests

import os
import unittest

from script_case import ROOT, ScriptCase
from test_settling_figures import CASES, NS, PERIOD, Record

SCRIPT = os.path.join(ROOT, "benches", "stage_figures.py")
STAGES = ["stage1", "stage2", "stage3", "stage4", "stage5", "stage6"]
INPUTS = ["vin", "r1", "r2", "r3", "r4", "r5"]
RESIDUES = ["r1", "r2", "r3", "r4", "r5", "r6"]
DECISIONS = [("hi1", "lo1"), ("hi2", "lo2"), ("hi3", "lo3"), ("hi4", "lo4"), ("hi5", "lo5"),
             ("hi6", "lo6")]
SUMS = ["xs1.sum", "xs2.sum", "xs3.sum", "xs4.sum", "xs5.sum", "xs6.sum"]
GATES = ["xs1.g", "xs2.g", "xs3.g", "xs4.g", "xs5.g", "xs6.g"]
COLUMNS = (["vin"] + RESIDUES + ["phi1", "phi2", "phi1e", "phi2e", "vdd"]
           + [name for pair in DECISIONS for name in pair]
           + ["vrefp", "vcm", "vrefn"] + GATES + SUMS)
VREFP, VCM, VREFN = 1.4996, 0.9003, 0.3004

# Levels of stage.sp, conversion 1 first; the last repeats the dead-zone test without it
LEVELS = [0.9, 0.300, 1.500, 0.745, 0.755, 1.045, 1.055, 0.9, 0.9, 0.2, 0.300, 1.6, 1.500]
TEST = 8

# Known answers of each stage: gain error, residue offset in V, dead zone and rest point in V
GAINS = [-0.0010, 0.0008, -0.0030, 0.0015, -0.0012, 0.0020]
OFFSETS = [0.0012, -0.0006, 0.0021, 0.0009, -0.0015, -0.0004]
ZONES = [0.00030, 0.00045, 0.00060, 0.00035, 0.00050, 0.00020]
RESTS = [0.00010, -0.00020, 0.00005, 0.00012, -0.00008, 0.00015]
GATE_REST = 0.8


def reference(level):
    if level > 1.05:
        return VREFP, 1
    if level < 0.75:
        return VREFN, -1
    return VCM, 0


def stage_record(path, gains=GAINS, offsets=OFFSETS, zones=ZONES, rests=RESTS, extra=None,
                 stuck=None, creep=0.0, stop=16.05 * PERIOD, drop=None, supply=1.8):
    """Stage s (0 to 5) samples conversion k as its early phase falls at k T + s T / 2 - 3 ns,
    amplifies from 4.5 ns later and hands over as the next early phase falls, T / 2 after
    its own. extra adds mV to one stage's error in one conversion; stuck keeps one stage's
    residue still through its dead-zone test; creep lets every residue of the last two
    conversions fall by that many mV from 30 ns into amplification."""
    record = Record(stop)
    for column in COLUMNS:
        record.hold(column, 0.0)
    for column in ("phi2", "phi2e", "vdd"):
        record.hold(column, supply)
    for column in RESIDUES:
        record.hold(column, 0.9)
    record.hold("vin", 0.9)
    record.hold("vrefp", VREFP)
    record.hold("vcm", VCM)
    record.hold("vrefn", VREFN)
    for column in SUMS:
        record.hold(column, VCM)
    for column in GATES:
        record.hold(column, GATE_REST)

    # Clock phases, each edge 1 ns long
    for cycle in range(16):
        start = cycle * PERIOD
        record.step("phi2e", start + PERIOD / 2 - 3 * NS, 0.0)
        record.step("phi2", start + PERIOD / 2 - 1.5 * NS, 0.0)
        record.step("phi1", start + PERIOD / 2 + 1.5 * NS, supply)
        record.step("phi1e", start + PERIOD / 2 + 1.5 * NS, supply)
        record.step("phi1e", start + PERIOD - 3 * NS, 0.0)
        record.step("phi1", start + PERIOD - 1.5 * NS, 0.0)
        record.step("phi2", start + PERIOD + 1.5 * NS, supply)
        record.step("phi2e", start + PERIOD + 1.5 * NS, supply)

    # Conversions down the pipeline
    for conversion, level in enumerate(LEVELS, start=1):
        record.step("vin", (conversion - 1 + 0.25) * PERIOD, level)
        held = level
        for index in range(len(STAGES)):
            sampled = conversion * PERIOD + index * PERIOD / 2 - 3 * NS
            start = sampled + 4.5 * NS
            handover = sampled + PERIOD / 2
            value, decision = reference(held)
            ideal = 2 * held - value
            error = gains[index] * (ideal - VCM) + offsets[index]
            if extra and extra[0] == index and extra[1] == conversion:
                error += extra[2] / 1000
            final = min(max(ideal + error, 0.0), supply)
            column = RESIDUES[index]

            # Decision through amplification
            high, low = DECISIONS[index]
            if decision > 0:
                record.step(high, start + 2 * NS, supply)
                record.step(high, handover + 3 * NS, 0.0)
            if decision < 0:
                record.step(low, start + 2 * NS, supply)
                record.step(low, handover + 3 * NS, 0.0)

            # Residue slews from VCM and holds until the next stage has sampled it
            drift = creep / 1000 if conversion >= TEST else 0.0
            record.ramp(column, start, 0.9)
            record.ramp(column, start + 15 * NS, final + drift)
            record.ramp(column, start + 30 * NS, final + drift)
            final_level = final

            # Gate leaves its auto-zero level for its rest point while amplifying
            gate, summing = GATES[index], SUMS[index]
            record.ramp(gate, sampled, GATE_REST)
            record.ramp(gate, start + 15 * NS, GATE_REST + rests[index])
            if conversion == TEST:
                half, centre = zones[index] / 2, GATE_REST + rests[index]
                test = start + 40 * NS

                # Charge ramp: up to the upper edge, down to the lower one and back
                record.ramp(gate, test + 5 * NS, centre)
                record.ramp(gate, test + 10 * NS, centre + 0.9 * half)
                record.ramp(gate, test + 30 * NS, centre - 0.9 * half)
                record.ramp(gate, test + 40 * NS, centre)
                record.ramp(summing, test + 5 * NS, VCM)
                record.ramp(summing, test + 10 * NS, VCM + half)
                record.ramp(summing, test + 15 * NS, VCM + half)
                record.ramp(summing, test + 25 * NS, VCM - half)
                record.ramp(summing, test + 30 * NS, VCM - half)
                record.ramp(summing, test + 40 * NS, VCM)
                move = 0.0 if stuck == index else 0.0003
                for moment, shift in ((10, 0.0), (15, -move), (25, 0.0), (30, move), (40, 0.0)):
                    late = (test + moment * NS - start - 30 * NS) / (handover - start - 30 * NS)
                    record.ramp(column, test + moment * NS, final + drift * (1 - late) + shift)
            record.ramp(column, handover, final_level)
            record.ramp(column, handover + 1 * NS, final)
            record.ramp(column, handover + 3 * NS, 0.9)
            record.ramp(gate, handover + 1 * NS, GATE_REST + rests[index])
            record.ramp(gate, handover + 3 * NS, GATE_REST)
            held = final

    record.write(path, [column for column in COLUMNS if column != drop])


# Output-stage drain currents of each stage at rest in uA, NMOS then PMOS
NMOS = [0.20, 0.10, 0.05, 0.08, 0.12, 0.30]
PMOS = [0.80, 0.10, 0.20, 0.02, 0.12, 0.30]
QUIET = 9


def rest_record(path, nmos=NMOS, pmos=PMOS, probe_offset=0.0, later=None,
                stop=16.05 * PERIOD, drop=None, supply=1.8):
    """Currents hold their rest values through the quiet repeat of every stage and jump to
    later (in uA) for every stage 2 ns after it hands that repeat over. The stage-1 probes
    read the gate voltages of vcn and vcp, off by probe_offset in V."""
    record = Record(stop)
    vcn, vcp = 0.45, 1.2
    for index in range(6):
        handover = QUIET * PERIOD + index * PERIOD / 2 - 3 * NS + PERIOD / 2
        for side, values, sign in (("in", nmos, 1), ("ip", pmos, -1)):
            column = f"{side}{index + 1}"
            record.hold(column, sign * values[index] * 1e-6)
            if later is not None:
                record.ramp(column, handover + 2 * NS, sign * values[index] * 1e-6)
                record.ramp(column, handover + 2.5 * NS, sign * later * 1e-6)
    record.hold("gn1", vcn + probe_offset)
    record.hold("gp1", supply - vcp)
    record.hold("xs1.vcn", vcn)
    record.hold("xs1.vcp", vcp)
    record.hold("vdd", supply)
    # Write as wrdata names them: let vectors bare, nodes as v(node)
    columns = [f"{side}{index}" for side in ("in", "ip") for index in range(1, 7)]
    columns = [column for column in columns + ["gn1", "gp1", "xs1.vcn", "xs1.vcp", "vdd"]
               if column != drop]
    times = sorted({time for points in record.points.values() for time, _ in points
                    if time <= stop} | {stop})
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({column})" if "." in column or column == "vdd"
                                          else column for column in columns]) + "\n")
        for moment in times:
            values = [moment] + [record.level(column, moment) for column in columns]
            handle.write(" ".join(f"{value: .10e}" for value in values) + "\n")


def expected(gains=GAINS, offsets=OFFSETS, extra=None):
    """Worst residue error in mV of the in-range conversions, and the largest change between
    a repeat and the conversion that it repeats."""
    worst, changes, ideals = 0.0, {}, {}
    for conversion, level in enumerate(LEVELS, start=1):
        held = level
        for index in range(len(STAGES)):
            value, _ = reference(held)
            ideal = 2 * held - value
            error = gains[index] * (ideal - VCM) + offsets[index]
            if extra and extra[0] == index and extra[1] == conversion:
                error += extra[2] / 1000
            if 0.25 <= ideal <= 1.55 and conversion >= 2 and conversion != TEST:
                worst = max(worst, 1000 * abs(error))
            changes[(index, conversion)] = error
            ideals[(index, conversion)] = ideal
            held = min(max(ideal + error, 0.0), 1.8)
    recovery = max(1000 * abs(changes[(index, repeat)] - changes[(index, original)])
                   for index in range(len(STAGES)) for repeat, original in ((11, 2), (13, 3))
                   if all(0.25 <= ideals[(index, number)] <= 1.55
                          for number in (repeat, original)))
    return worst, recovery


class StageFiguresTest(ScriptCase):
    script = SCRIPT
    data_file = "stage.txt"
    figure_names = tuple(f"{stage}_{name}" for stage in STAGES
                         for name in ("gain_error_pct", "offset_mv", "rest_mv", "deadzone_mv")) + (
        "gain_error_pct", "summing_offset_mv", "rest_mv", "residue_error_mv", "recovery_mv",
        "deadzone_min_mv", "deadzone_max_mv") + tuple(
        f"{stage}_rest_ua" for stage in STAGES) + ("rest_min_ua", "rest_max_ua")

    def setUp(self):
        super().setUp()
        self.rest_path = os.path.join(self.directory.name, "rest.txt")
        rest_record(self.rest_path)

    def figures_of(self, **record):
        stage_record(self.path, **record)
        return self.figures(self.run_script())

    def rest_figures(self, **record):
        stage_record(self.path)
        rest_record(self.rest_path, **record)
        return self.figures(self.run_script())

    def test_known_answer(self):
        figures = self.figures_of()
        for index, stage in enumerate(STAGES):
            with self.subTest(stage=stage):
                self.assertAlmostEqual(figures[f"{stage}_gain_error_pct"], 100 * GAINS[index],
                                       places=4)
                self.assertAlmostEqual(figures[f"{stage}_offset_mv"], 1000 * OFFSETS[index],
                                       places=4)
                self.assertAlmostEqual(figures[f"{stage}_deadzone_mv"], 1000 * ZONES[index],
                                       places=4)
                self.assertAlmostEqual(figures[f"{stage}_rest_mv"], 1000 * RESTS[index],
                                       places=4)
        worst, recovery = expected()
        self.assertAlmostEqual(figures["gain_error_pct"], 0.3, places=4)
        self.assertAlmostEqual(figures["summing_offset_mv"], 1.05, places=4)
        self.assertAlmostEqual(figures["residue_error_mv"], worst, places=3)
        self.assertAlmostEqual(figures["recovery_mv"], recovery, places=3)
        self.assertAlmostEqual(figures["deadzone_min_mv"], 0.2, places=4)
        self.assertAlmostEqual(figures["deadzone_max_mv"], 0.6, places=4)

    def test_conversion_lines(self):
        self.figures_of()
        self.assertIn("stage1 conversion 2: input 0.3 V, decision -1", self.output)
        self.assertIn("stage1 conversion 10: input 0.2 V, decision -1", self.output)
        self.assertIn("beyond the range", self.output)
        self.assertNotIn("conversion 1:", self.output)

    def test_worst_gain_and_offset_in_both_orders(self):
        for gains, offsets in (([-0.004, 0.001, 0.002, 0.0, 0.0, 0.0],
                                [0.003, -0.001, 0.0, 0.0, 0.0, 0.0]),
                               ([0.0, 0.0, 0.0, 0.002, 0.001, -0.004],
                                [0.0, 0.0, 0.0, 0.0, -0.001, 0.003])):
            with self.subTest(gains=gains):
                figures = self.figures_of(gains=gains, offsets=offsets)
                self.assertAlmostEqual(figures["gain_error_pct"], 0.4, places=4)
                self.assertAlmostEqual(figures["summing_offset_mv"], 1.5, places=4)

    def test_dead_zone_extremes_in_both_orders(self):
        for zones in ([0.0001, 0.0003, 0.0004, 0.0005, 0.0006, 0.0007],
                      [0.0007, 0.0006, 0.0005, 0.0004, 0.0003, 0.0001]):
            with self.subTest(zones=zones):
                figures = self.figures_of(zones=zones)
                self.assertAlmostEqual(figures["deadzone_min_mv"], 0.1, places=4)
                self.assertAlmostEqual(figures["deadzone_max_mv"], 0.7, places=4)

    def test_recovery_in_both_orders(self):
        for extra in ((0, 11, 0.25), (5, 13, -0.25)):
            with self.subTest(extra=extra):
                figures = self.figures_of(extra=extra)
                self.assertAlmostEqual(figures["recovery_mv"], 0.25, places=3)

    def test_recovery_leaves_out_a_repeat_beyond_the_range(self):
        # Stage 5 ends conversion 13 200 mV high, so stage 6 is driven beyond the range
        figures = self.figures_of(extra=(4, 13, 200.0))
        self.assertIn("stage6 conversion 13 against 3: left out", self.output)
        self.assertAlmostEqual(figures["recovery_mv"], expected(extra=(4, 13, 200.0))[1],
                               places=3)
        self.assertAlmostEqual(figures["recovery_mv"], 200.0, delta=1.0)

    def test_rest_point_sign(self):
        figures = self.figures_of(rests=[-0.0004, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001])
        self.assertAlmostEqual(figures["stage1_rest_mv"], -0.4, places=4)
        self.assertAlmostEqual(figures["rest_mv"], 0.4, places=4)

    def unread_stage3(self, result):
        """A run whose dead-zone test of stage 3 had no answer: every other figure is printed,
        and those that need stage 3's dead zone or rest point are left out."""
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("no dead zone or rest point: stage3: the dead-zone test", result.stdout)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        left_out = {"stage3_rest_mv", "stage3_deadzone_mv", "rest_mv", "deadzone_min_mv",
                    "deadzone_max_mv"}
        self.assertEqual(sorted(printed), sorted(set(self.figure_names) - left_out))
        self.assertAlmostEqual(float(printed["stage3_gain_error_pct"]), 100 * GAINS[2], places=4)

    def test_creep_is_not_a_response(self):
        figures = self.figures_of(creep=2.0)
        self.assertAlmostEqual(figures["stage3_deadzone_mv"], 0.6, places=4)
        stage_record(self.path, stuck=2, creep=2.0)
        self.unread_stage3(self.run_script())

    def test_dead_zone_test_without_response(self):
        stage_record(self.path, stuck=2)
        self.unread_stage3(self.run_script())

    def test_rest_current_known_answer(self):
        figures = self.rest_figures()
        for index, stage in enumerate(STAGES):
            with self.subTest(stage=stage):
                self.assertAlmostEqual(figures[f"{stage}_rest_ua"],
                                       (NMOS[index] * PMOS[index]) ** 0.5, places=5)
        self.assertAlmostEqual(figures["stage1_rest_ua"], 0.4, places=5)
        self.assertAlmostEqual(figures["rest_min_ua"], 0.04, places=5)
        self.assertAlmostEqual(figures["rest_max_ua"], 0.4, places=5)

    def test_rest_current_extremes_in_both_orders(self):
        for nmos in ([0.01, 0.1, 0.1, 0.1, 0.1, 0.9], [0.9, 0.1, 0.1, 0.1, 0.1, 0.01]):
            with self.subTest(nmos=nmos):
                figures = self.rest_figures(nmos=nmos, pmos=nmos)
                self.assertAlmostEqual(figures["rest_min_ua"], 0.01, places=5)
                self.assertAlmostEqual(figures["rest_max_ua"], 0.9, places=5)

    def test_rest_current_read_before_handover(self):
        figures = self.rest_figures(later=5.0)
        self.assertAlmostEqual(figures["stage3_rest_ua"], 0.1, places=5)
        self.assertAlmostEqual(figures["rest_max_ua"], 0.4, places=5)

    def test_rest_current_probe_off_the_output_device(self):
        stage_record(self.path)
        rest_record(self.rest_path, probe_offset=0.2)
        self.assert_fails(self.run_script(), "is not the output device")

    def test_rest_current_without_current(self):
        stage_record(self.path)
        rest_record(self.rest_path, nmos=[0.2, 0.1, 0.0, 0.1, 0.1, 0.1])
        self.assert_fails(self.run_script(), "stage3: an output device carries no current")

    def test_rest_current_missing_file(self):
        stage_record(self.path)
        os.remove(self.rest_path)
        self.assert_fails(self.run_script(), "no data file")

    def test_rest_current_missing_column(self):
        stage_record(self.path)
        rest_record(self.rest_path, drop="ip4")
        self.assert_fails(self.run_script(), "no column v(ip4)")

    def test_rest_current_garbled_file(self):
        stage_record(self.path)
        self.assert_fails(self.run_script("--rest", os.path.join(CASES, "rest_garbled.txt")),
                          "not numeric")

    def test_too_few_conversions(self):
        stage_record(self.path, stop=8 * PERIOD)
        self.assert_fails(self.run_script(), "no rising edge of v(phi2)")

    def test_missing_file(self):
        self.assert_fails(self.run_script(), "no data file")

    def test_empty_file(self):
        self.assert_fails(self.run_script("--file", "empty.txt", directory=CASES), "empty")

    def test_garbled_file(self):
        self.assert_fails(self.run_script("--file", "stage_garbled.txt", directory=CASES),
                          "not numeric")

    def test_missing_column(self):
        stage_record(self.path, drop="xs3.g")
        self.assert_fails(self.run_script(), "v(xs3.g)")


if __name__ == "__main__":
    unittest.main()
