#!/usr/bin/env python3
# Stage gain error, offset, rest point, dead zone and rest current

import argparse
import bisect
import sys

from settling_figures import (EDGE_START, edges, first_after, logic_threshold, nth, read,
                              read_before)
from staircase_codes import InputError, data_path, read_wrdata

# Stage name, input, residue, decisions, summing node, amplifier gate, and the phases that
# end its sampling (early) and start its amplification, as wired in stage.sp
STAGES = [("stage1", "vin", "r1", "hi1", "lo1", "xs1.sum", "xs1.g", "phi1e", "phi2"),
          ("stage2", "r1", "r2", "hi2", "lo2", "xs2.sum", "xs2.g", "phi2e", "phi1"),
          ("stage3", "r2", "r3", "hi3", "lo3", "xs3.sum", "xs3.g", "phi1e", "phi2"),
          ("stage4", "r3", "r4", "hi4", "lo4", "xs4.sum", "xs4.g", "phi2e", "phi1"),
          ("stage5", "r4", "r5", "hi5", "lo5", "xs5.sum", "xs5.g", "phi1e", "phi2"),
          ("stage6", "r5", "r6", "hi6", "lo6", "xs6.sum", "xs6.g", "phi2e", "phi1")]
SIGNALS = ["vin", "r1", "r2", "r3", "r4", "r5", "r6", "phi1", "phi2", "phi1e", "phi2e", "vdd",
           "hi1", "lo1", "hi2", "lo2", "hi3", "lo3", "hi4", "lo4", "hi5", "lo5", "hi6", "lo6",
           "vrefp", "vcm", "vrefn", "xs1.g", "xs2.g", "xs3.g", "xs4.g", "xs5.g", "xs6.g",
           "xs1.sum", "xs2.sum", "xs3.sum", "xs4.sum", "xs5.sum", "xs6.sum"]

# Falling edges of each stage's early phase that come before it samples conversion 1: the
# later stages take their first samples from the warm-up, and phi2e starts high
DELAYS = {"stage1": 0, "stage2": 1, "stage3": 1, "stage4": 2, "stage5": 2, "stage6": 3}

# Conversions of stage.sp, counted from 1. The first only warms the stages up, the eighth
# holds the dead-zone test and the ninth repeats it without the test, and each conversion
# beyond the range is followed by a repeat of an earlier one.
CONVERSIONS = range(2, 14)
REPEATS = {11: 2, 13: 3}
TEST = 8
QUIET = 9

# A conversion counts in the fits of a stage when its ideal residue lies in the range
RANGE = (0.25, 1.55)

# Cs equals Cf, so an error at the summing node reaches the residue doubled
NOISE_GAIN = 2.0

# Output-stage drain currents of each stage, as stage.sp writes them to rest.txt. Stage 1 is
# extracted, so its devices carry the extraction's names, and the gate voltages of the two
# probed devices are written too, to show that they are the output devices on vcn and vcp.
REST_COLUMNS = [f"{side}{index}" for side in ("in", "ip") for index in range(1, 7)]
PROBE_COLUMNS = ["gn1", "gp1", "xs1.vcn", "xs1.vcp", "vdd"]
PROBE_TOLERANCE = 1e-3

# The dead-zone test pushes charge into the summing node from 45 ns into amplification. It
# is read against the same instants of the quiet repeat one period later, so that a loop
# still creeping towards rest does not count as a response. The loop has let the ramp
# through both ways when its output moved this far each way.
TEST_START = 40e-9
RESPONSE = 0.05e-3


def reference(data, high, low, threshold, moment):
    """VDAC as the stage decided it."""
    above = read(data, high, moment) > threshold
    below = read(data, low, moment) > threshold
    # Refuse both selects at once, because they join VREFP to VREFN and define no VDAC
    if above and below:
        raise InputError(f"v({high}) and v({low}) are both high at {moment * 1e9:.1f} ns")
    if above:
        return read(data, "vrefp", moment), +1
    if below:
        return read(data, "vrefn", moment), -1
    return read(data, "vcm", moment), 0


def solve(rows, values):
    """Least-squares solution of rows x = values, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)]
              + [sum(row[i] * value for row, value in zip(rows, values))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise InputError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for index in range(size):
            if index != column:
                share = matrix[index][column] / matrix[column][column]
                matrix[index] = [a - share * b for a, b in zip(matrix[index], matrix[column])]
    return [matrix[index][size] / matrix[index][index] for index in range(size)]


def fit(points):
    """Gain error and offset from (ideal - VCM, error) points, error = gain x + offset."""
    return solve([[ideal, 1.0] for ideal, _ in points], [error for _, error in points])


def conversions(data, threshold, stage, numbers=CONVERSIONS):
    """Sampled input, decision, ideal and read residue, and the amplification window, of
    each conversion of one stage."""
    name, source, residue, high, low, _, _, early, amplify = stage
    _, sampled = edges(data, early, EDGE_START * 2 * threshold)
    starts, _ = edges(data, amplify, threshold)
    _, handover = edges(data, "phi1e" if early == "phi2e" else "phi2e",
                        EDGE_START * 2 * threshold)
    results = {}
    for conversion in numbers:
        moment = nth(sampled, conversion + DELAYS[name], f"falling edges of v({early})")
        start = first_after(starts, moment, f"rising edge of v({amplify})")
        stop = first_after(handover, start, "next sampling edge")
        held = read_before(data, source, moment)
        level, decision = reference(data, high, low, threshold, stop)
        final = read_before(data, residue, stop)
        ideal = 2 * held - level
        results[conversion] = {
            "held": held, "decision": decision, "ideal": ideal, "final": final,
            "error": final - ideal, "vcm": read(data, "vcm", stop),
            "sampled": moment, "start": start, "stop": stop}
    return results


def difference(data, name, start, stop, shift):
    """v(name) over [start, stop] less v(name) one shift later, on the simulator's points."""
    times = data["time"]
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    if last - first < 2:
        raise InputError(f"fewer than two points of v({name}) between {start * 1e9:.1f} ns "
                         f"and {stop * 1e9:.1f} ns")
    return [data[name][index] - read(data, name, times[index] + shift)
            for index in range(first, last)]


def dead_zone(data, stage, test, quiet):
    """Dead zone at the summing node from the charge ramp of the dead-zone test, and rest
    point of the gate against its auto-zero level from the quiet repeat."""
    name, _, residue, _, _, summing, gate, _, _ = stage
    start, stop = test["start"] + TEST_START, test["stop"]
    shift = quiet["sampled"] - test["sampled"]
    outputs = difference(data, residue, start, stop, shift)
    down, up = outputs[0] - min(outputs), max(outputs) - outputs[0]
    if down < RESPONSE or up < RESPONSE:
        raise InputError(f"{name}: the dead-zone test moved the residue by "
                         f"{1000 * down:.4g} mV down and {1000 * up:.4g} mV up, so it never "
                         f"reached both edges")
    sums = difference(data, summing, start, stop, shift)
    rest = read_before(data, gate, quiet["stop"]) - read_before(data, gate, quiet["sampled"])
    return 1000 * (max(sums) - min(sums)), 1000 * rest


def rest_currents(path, instants):
    """Output-stage rest current of each stage in uA, the geometric mean of the NMOS and PMOS
    drain currents at the instant the quiet repeat is handed over."""
    data = read_wrdata(path, REST_COLUMNS + PROBE_COLUMNS)
    print(f"stage_figures: {len(data['time'])} rows from {path}")

    # Check that the stage-1 probes sit on the output devices, whose sources are on the rails
    # The PMOS model reports its vgs as source to gate, so both probes read positive.
    moment = instants[0]
    supply = read_before(data, "vdd", moment)
    for probe, node, drive in (("gn1", "xs1.vcn", lambda gate: gate),
                               ("gp1", "xs1.vcp", lambda gate: supply - gate)):
        expected = drive(read_before(data, node, moment))
        if abs(read_before(data, probe, moment) - expected) > PROBE_TOLERANCE:
            raise InputError(f"the stage-1 probe {probe} reads a gate drive of "
                             f"{read_before(data, probe, moment):.4g} V where v({node}) gives "
                             f"{expected:.4g} V, so it is not the output device")

    figures = {}
    for index, moment in enumerate(instants, start=1):
        nmos = abs(read_before(data, f"in{index}", moment))
        pmos = abs(read_before(data, f"ip{index}", moment))
        if nmos <= 0 or pmos <= 0:
            raise InputError(f"stage{index}: an output device carries no current at "
                             f"{moment * 1e9:.1f} ns")
        rest = (nmos * pmos) ** 0.5
        print(f"stage{index} at rest, {moment * 1e9:.1f} ns: output NMOS {1e6 * nmos:.4g} uA, "
              f"PMOS {1e6 * pmos:.4g} uA")
        figures[f"stage{index}_rest_ua"] = 1e6 * rest
    figures["rest_min_ua"] = min(figures.values())
    figures["rest_max_ua"] = max(value for name, value in figures.items()
                                 if name != "rest_min_ua")
    return figures


def measure(path, rest_path):
    data = read_wrdata(path, SIGNALS)
    print(f"stage_figures: {len(data['time'])} rows from {path}")
    threshold = logic_threshold(data)
    print(f"stage_figures: logic threshold {threshold:.4f} V")

    figures = {}
    worst = {"gain_error_pct": 0, "summing_offset_mv": 0, "rest_mv": 0, "residue_error_mv": 0,
             "recovery_mv": 0}
    dead_zones, unread, instants = [], [], []
    for stage in STAGES:
        name = stage[0]
        results = conversions(data, threshold, stage)
        instants.append(results[QUIET]["stop"])
        used = []
        for conversion, result in results.items():
            inside = RANGE[0] <= result["ideal"] <= RANGE[1] and conversion != TEST
            print(f"{name} conversion {conversion}: input {result['held']:.6g} V, "
                  f"decision {result['decision']:+d}, residue {result['final']:.6g} V, "
                  f"error {1000 * result['error']:.4g} mV"
                  f"{'' if inside or conversion == TEST else ', beyond the range'}")
            if inside:
                used.append(result)
                worst["residue_error_mv"] = max(worst["residue_error_mv"],
                                                1000 * abs(result["error"]))
        if len(used) < 4:
            raise InputError(f"{name} has {len(used)} conversions in range, at least 4 needed")

        # Fit the residue error against the ideal residue
        gain, offset = fit([(r["ideal"] - r["vcm"], r["error"]) for r in used])
        figures[f"{name}_gain_error_pct"] = 100 * gain
        figures[f"{name}_offset_mv"] = 1000 * offset

        # Leave out the dead zone of a loop that the test could not read, so that its rows fail
        try:
            width, rest = dead_zone(data, stage, results[TEST], results[QUIET])
        except InputError as error:
            print(f"stage_figures: no dead zone or rest point: {error}")
            unread.append(name)
        else:
            figures[f"{name}_rest_mv"] = rest
            figures[f"{name}_deadzone_mv"] = width
            dead_zones.append(width)
            worst["rest_mv"] = max(worst["rest_mv"], abs(rest))
        worst["gain_error_pct"] = max(worst["gain_error_pct"], 100 * abs(gain))
        worst["summing_offset_mv"] = max(worst["summing_offset_mv"], 1000 * abs(offset) / NOISE_GAIN)

        # Compare each repeat with the conversion that it repeats
        # The offsets of the stages ahead can carry a later stage's repeat beyond the range,
        # where its residue clips, so such a pair shows no recovery and is left out.
        for repeat, original in REPEATS.items():
            first, second = results[original], results[repeat]
            if not all(RANGE[0] <= result["ideal"] <= RANGE[1] for result in (first, second)):
                print(f"{name} conversion {repeat} against {original}: left out, an ideal "
                      f"residue lies beyond the range")
                continue
            change = 1000 * abs(second["error"] - first["error"])
            print(f"{name} conversion {repeat} against {original}: decisions "
                  f"{second['decision']:+d} and {first['decision']:+d}, errors differ by "
                  f"{change:.4g} mV")
            worst["recovery_mv"] = max(worst["recovery_mv"], change)

    figures.update(worst)
    figures.update(rest_currents(rest_path, instants))
    if unread:
        del figures["rest_mv"]
    else:
        figures["deadzone_min_mv"] = min(dead_zones)
        figures["deadzone_max_mv"] = max(dead_zones)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage gain error, offset, rest point and "
                                                 "dead zone against the ideal residue.")
    parser.add_argument("--file", default="stage.txt")
    parser.add_argument("--rest", default="rest.txt")
    args = parser.parse_args(argv)

    try:
        figures = measure(data_path(args.file), data_path(args.rest))
    except InputError as error:
        sys.exit(f"stage_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
