#!/usr/bin/env python3
# Staircase code errors

import argparse
import bisect
import math
import os
import statistics
import sys

BITS = [f"dout{bit}" for bit in range(7, -1, -1)]
MISSED = 256


class InputError(Exception):
    pass


def data_path(name):
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read_wrdata(path, names):
    """Read the named vectors of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames, keyed by bare node name."""
    if not os.path.isfile(path):
        raise InputError(f"no data file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise InputError(f"{path} is empty")

    # Find columns by name
    header = [field.lower() for field in rows[0]]
    if header[0] != "time":
        raise InputError(f"{path} does not start with a time column")
    columns = {"time": 0}
    for name in names:
        for key in (f"v({name})", name):
            if key in header:
                columns[name] = header.index(key)
                break
        else:
            raise InputError(f"{path} has no column v({name})")

    # Parse rows
    data = {name: [] for name in columns}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path} line {number} has {len(fields)} fields, "
                             f"the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number} holds a value that is not finite")
        for name, column in columns.items():
            data[name].append(values[column])

    # Check time axis
    times = data["time"]
    if len(times) < 2:
        raise InputError(f"{path} has fewer than two rows of data")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path} has a time column that goes backwards")
    return data


def crossings(times, values, threshold):
    """Rising and falling crossing times, linearly interpolated."""
    rising, falling = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold) == (after < threshold):
            continue
        start, stop = times[index - 1], times[index]
        moment = start + (threshold - before) / (after - before) * (stop - start)
        (rising if after >= threshold else falling).append(moment)
    return rising, falling


def value_at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    start, stop = times[index - 1], times[index]
    if stop == start:
        return values[index]
    share = (moment - start) / (stop - start)
    return values[index - 1] + share * (values[index] - values[index - 1])


class Clock:
    """Clock edges and logic threshold of a wrdata record."""

    def __init__(self, data):
        self.data = data
        self.times = data["time"]
        high = max(data["clk"])
        if high <= 0:
            raise InputError("v(clk) never rises above 0 V")
        self.threshold = high / 2
        self.rising, self.falling = crossings(self.times, data["clk"], self.threshold)
        if len(self.rising) < 2:
            raise InputError(f"{len(self.rising)} rising clock edges, at least 2 needed")
        self.period = statistics.median(
            later - earlier for earlier, later in zip(self.rising, self.rising[1:]))

    def logic(self, name, moment):
        return value_at(self.times, self.data[name], moment) > self.threshold

    def read(self, moment):
        """Valid flag and output code at a moment."""
        code = 0
        for name in BITS:
            code = 2 * code + int(self.logic(name, moment))
        return self.logic("valid", moment), code

    def end(self):
        return self.times[-1]


def ideal_code(level, levels):
    return (256 * (2 * level + 1)) // (2 * levels)


def parse_codes(text, levels):
    """The ideal code of each level, from a comma-separated list of codes 0 to 255."""
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise InputError(f"--codes '{text}' is not a list of whole numbers") from None
    if len(codes) != levels:
        raise InputError(f"--codes lists {len(codes)} codes for {levels} levels")
    if any(not 0 <= code <= 255 for code in codes):
        raise InputError(f"--codes '{text}' holds a code outside 0 to 255")
    return codes


def read_levels(path, levels, first, latency, codes=None):
    """Ideal code, read code (None when valid is low or the read falls beyond the data) and
    a line of text for each level. The ideal codes are those given, or else those of levels
    at the centres of codes spread evenly over the range."""
    data = read_wrdata(path, ["clk", "valid"] + BITS)
    print(f"staircase_codes: {len(data['time'])} rows from {path}")
    clock = Clock(data)
    print(f"staircase_codes: clock period {clock.period * 1e9:.3f} ns from "
          f"{len(clock.rising)} rising edges")
    needed = first + levels
    if len(clock.falling) < needed:
        raise InputError(f"{len(clock.falling)} falling clock edges, {needed} needed")

    results = []
    for level in range(levels):
        ideal = ideal_code(level, levels) if codes is None else codes[level]
        sample = clock.falling[first + level]
        edge = bisect.bisect_right(clock.rising, sample) + latency - 1
        moment = clock.rising[edge] + clock.period / 4 if edge < len(clock.rising) else None
        if moment is None or moment > clock.end():
            results.append((ideal, None, f"read time beyond the data, ideal {ideal}"))
            continue
        valid, code = clock.read(moment)
        if valid:
            results.append((ideal, code, f"code {code}, ideal {ideal}"))
        else:
            results.append((ideal, None, f"valid low at {moment * 1e9:.1f} ns, code {code}, "
                                         f"ideal {ideal}"))
    return results


def measure(path, levels, first, latency, codes=None):
    worst = 0
    for level, (ideal, code, text) in enumerate(read_levels(path, levels, first, latency, codes)):
        error = MISSED if code is None else abs(code - ideal)
        print(f"level {level}: {text}, error {error}")
        worst = max(worst, error)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst code error of a staircase run.")
    parser.add_argument("--file", default="codes.txt")
    parser.add_argument("--levels", type=int, default=20)
    parser.add_argument("--first", type=int, default=2)
    parser.add_argument("--latency", type=int, default=5)
    parser.add_argument("--codes", help="ideal code of each level, comma-separated, for levels "
                                        "that do not sit at the centres of evenly spread codes")
    args = parser.parse_args(argv)
    if args.levels < 1 or args.first < 0 or args.latency < 1:
        parser.error("levels and latency must be positive and first not negative")

    try:
        codes = None if args.codes is None else parse_codes(args.codes, args.levels)
        worst = measure(data_path(args.file), args.levels, args.first, args.latency, codes)
    except InputError as error:
        sys.exit(f"staircase_codes: {error}")
    print(f"max_error_lsb = {worst}")


if __name__ == "__main__":
    main()
