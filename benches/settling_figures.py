#!/usr/bin/env python3
# First-stage settling figures

import argparse
import bisect
import sys

from staircase_codes import InputError, crossings, data_path, read_wrdata, value_at

SIGNALS = ["r1", "phi1e", "phi2", "phi2e", "vin", "vdd", "hi1", "lo1", "vrefp", "vcm", "vrefn"]
CONVERSIONS = range(2, 13)
EARLY = 40e-9

# The next stage samples as its early phase falls. Its switches and comparators kick r1 by
# tens of millivolts while that edge passes, which belongs to the next stage's sample, not to
# this stage's settling. So the sampling instant is where the edge leaves 90 % of vdd, and the
# residue there is the last simulator point before it: interpolating across the 0.1 ns step
# that holds the edge would mix the kick in.
EDGE_START = 0.9


def logic_threshold(data):
    """Half of v(vdd) at the first time point."""
    supply = data["vdd"][0]
    if supply <= 0:
        raise InputError(f"v(vdd) starts at {supply:g} V")
    return supply / 2


def edges(data, name, threshold):
    return crossings(data["time"], data[name], threshold)


def nth(moments, count, what):
    """Crossing number count, counted from 1."""
    if len(moments) < count:
        raise InputError(f"{len(moments)} {what}, at least {count} needed")
    return moments[count - 1]


def first_after(moments, moment, what):
    index = bisect.bisect_right(moments, moment)
    if index >= len(moments):
        raise InputError(f"no {what} after {moment * 1e9:.1f} ns")
    return moments[index]


def read(data, name, moment):
    """v(name) at a moment, linearly interpolated, inside the record only."""
    times = data["time"]
    if not times[0] <= moment <= times[-1]:
        raise InputError(f"v({name}) is needed at {moment * 1e9:.1f} ns, the data ends "
                         f"at {times[-1] * 1e9:.1f} ns")
    return value_at(times, data[name], moment)


def read_before(data, name, moment):
    """v(name) at the last simulator point at or before a moment, inside the record only."""
    times = data["time"]
    index = bisect.bisect_right(times, moment) - 1
    if index < 0 or moment > times[-1]:
        raise InputError(f"v({name}) is needed at {moment * 1e9:.1f} ns, the data runs from "
                         f"{times[0] * 1e9:.1f} ns to {times[-1] * 1e9:.1f} ns")
    return data[name][index]


def reference(data, threshold, moment):
    """VDAC as the stage decided it, read at the stage-2 sampling instant."""
    high = read(data, "hi1", moment) > threshold
    low = read(data, "lo1", moment) > threshold
    # Refuse both selects at once, because they join VREFP to VREFN and define no VDAC
    if high and low:
        raise InputError(f"v(hi1) and v(lo1) are both high at {moment * 1e9:.1f} ns")
    if high:
        return read(data, "vrefp", moment)
    if low:
        return read(data, "vrefn", moment)
    return read(data, "vcm", moment)


def measure(path):
    data = read_wrdata(path, SIGNALS)
    print(f"settling_figures: {len(data['time'])} rows from {path}")
    threshold = logic_threshold(data)
    amplify, _ = edges(data, "phi2", threshold)
    _, handover = edges(data, "phi2e", EDGE_START * 2 * threshold)
    _, sampled = edges(data, "phi1e", EDGE_START * 2 * threshold)
    print(f"settling_figures: logic threshold {threshold:.4f} V")

    # Amplification k starts as phi2 rises, and stage 2 samples r1 as phi2e next falls.
    # The residue is compared with 2 vin - VDAC, where vin is the input that stage 1
    # held as the k-th phi1e falling edge began.
    errors, residues = [], []
    for conversion in CONVERSIONS:
        start = nth(amplify, conversion, "rising edges of v(phi2)")
        sample = first_after(handover, start, "falling edge of v(phi2e)")
        early = read(data, "r1", start + EARLY)
        final = read_before(data, "r1", sample)
        held = read(data, "vin", nth(sampled, conversion, "falling edges of v(phi1e)"))
        error = 1000 * abs(early - final)
        residue = 1000 * (final - (2 * held - reference(data, threshold, sample)))
        print(f"conversion {conversion}: input {held:.6g} V, residue {final:.6g} V, "
              f"40 ns error {error:.5g} mV, residue error {residue:.5g} mV")
        errors.append(error)
        residues.append(residue)
    return max(errors), max(residues) - min(residues)


def main(argv=None):
    parser = argparse.ArgumentParser(description="First-stage settling error and residue spread.")
    parser.add_argument("--file", default="settling.txt")
    args = parser.parse_args(argv)

    try:
        worst, spread = measure(data_path(args.file))
    except InputError as error:
        sys.exit(f"settling_figures: {error}")
    print(f"error_mv = {worst:.6g}")
    print(f"spread_mv = {spread:.6g}")


if __name__ == "__main__":
    main()
