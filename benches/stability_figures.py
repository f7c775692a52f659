#!/usr/bin/env python3
# Ring amplifier stability figures

import argparse
import bisect
import sys

from settling_figures import EDGE_START, edges, logic_threshold, nth, read
from staircase_codes import InputError, crossings, data_path, read_wrdata

SIGNALS = ["r1", "r2", "r6", "phi1e", "phi2e", "vdd"]
WINDOWS = range(2, 6)
RINGING = 20e-9

def peak_to_peak(data, name, start, stop):
    """Peak-to-peak of v(name) over the simulator's own points in [start, stop], as meas pp."""
    times = data["time"]
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    if last - first < 2:
        raise InputError(f"fewer than two points of v({name}) between {start * 1e9:.1f} ns "
                         f"and {stop * 1e9:.1f} ns")
    values = data[name][first:last]
    return max(values) - min(values)


def ringing(data, threshold):
    # Stage 1 amplifies on phi2 and stage 2 samples r1 as phi2e falls. Stages 2 and 6
    # amplify on phi1, and stage 3 and the flash sample r2 and r6 as phi1e falls. Each
    # window ends where that edge leaves 90 % of vdd, before the next stage's kick.
    _, odd = edges(data, "phi2e", EDGE_START * 2 * threshold)
    _, even = edges(data, "phi1e", EDGE_START * 2 * threshold)
    worst = 0
    for window in WINDOWS:
        end1 = nth(odd, window, "falling edges of v(phi2e)")
        end2 = nth(even, window, "falling edges of v(phi1e)")
        ring1 = peak_to_peak(data, "r1", end1 - RINGING, end1)
        ring2 = peak_to_peak(data, "r2", end2 - RINGING, end2)
        ring6 = peak_to_peak(data, "r6", end2 - RINGING, end2)
        print(f"window {window}: stage 1 {1000 * ring1:.6g} mV, stage 2 {1000 * ring2:.6g} mV, "
              f"stage 6 {1000 * ring6:.6g} mV")
        worst = max(worst, ring1, ring2, ring6)
    return 1000 * worst


def measure(path):
    data = read_wrdata(path, SIGNALS)
    print(f"stability_figures: {len(data['time'])} rows from {path}")
    threshold = logic_threshold(data)
    print(f"stability_figures: logic threshold {threshold:.4f} V")
    return {"ringing_mv": ringing(data, threshold)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring amplifier ringing.")
    parser.add_argument("--file", default="stability.txt")
    args = parser.parse_args(argv)

    try:
        figures = measure(data_path(args.file))
    except InputError as error:
        sys.exit(f"stability_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
