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


def reversals(values, hysteresis):
    """Turns of a waveform, each counted once it has moved back by more than hysteresis."""
    count, direction, extreme = 0, 0, values[0]
    for value in values[1:]:
        if direction == 0:
            if abs(value - extreme) > hysteresis:
                direction, extreme = (1 if value > extreme else -1), value
        elif (value - extreme) * direction > 0:
            extreme = value
        elif abs(value - extreme) > hysteresis:
            count, direction, extreme = count + 1, -direction, value
    return count


def window(data, name, start, stop):
    """Peak-to-peak of v(name) over the simulator's own points in [start, stop], as meas pp,
    and its reversals beyond a quarter of that."""
    times = data["time"]
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    if last - first < 2:
        raise InputError(f"fewer than two points of v({name}) between {start * 1e9:.1f} ns "
                         f"and {stop * 1e9:.1f} ns")
    values = data[name][first:last]
    spread = max(values) - min(values)
    return spread, reversals(values, spread / 4)


def kind(turns):
    if turns == 0:
        return "a tail"
    if turns == 1:
        return "a tail after one overshoot"
    return "an oscillation"


def ringing(data, threshold):
    # Stage 1 amplifies on phi2 and stage 2 samples r1 as phi2e falls. Stages 2 and 6
    # amplify on phi1, and stage 3 and the flash sample r2 and r6 as phi1e falls. Each
    # window ends where that edge leaves 90 % of vdd, before the next stage's kick.
    _, odd = edges(data, "phi2e", EDGE_START * 2 * threshold)
    _, even = edges(data, "phi1e", EDGE_START * 2 * threshold)
    worst = (0, 0, "")
    for number in WINDOWS:
        end1 = nth(odd, number, "falling edges of v(phi2e)")
        end2 = nth(even, number, "falling edges of v(phi1e)")
        line = []
        for stage, name, end in (("stage 1", "r1", end1), ("stage 2", "r2", end2),
                                 ("stage 6", "r6", end2)):
            spread, turns = window(data, name, end - RINGING, end)
            line.append(f"{stage} {1000 * spread:.6g} mV ({turns} reversals)")
            if spread > worst[0]:
                worst = (spread, turns, f"{stage} in window {number}")
        print(f"window {number}: " + ", ".join(line))
    spread, turns, where = worst
    print(f"stability_figures: the largest ringing is {where}, {kind(turns)}")
    return {"ringing_mv": 1000 * spread, "ringing_reversals": turns}


def measure(path):
    data = read_wrdata(path, SIGNALS)
    print(f"stability_figures: {len(data['time'])} rows from {path}")
    threshold = logic_threshold(data)
    print(f"stability_figures: logic threshold {threshold:.4f} V")
    return ringing(data, threshold)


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
