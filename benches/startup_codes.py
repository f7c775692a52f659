#!/usr/bin/env python3
# Start-up cycles to the first correct code

import argparse
import bisect
import sys

from staircase_codes import BITS, Clock, InputError, data_path, read_wrdata

SETTLED = 0.01


def settle_time(times, supply):
    """First time after which the supply stays within 1 % of its last value."""
    final = supply[-1]
    if final <= 0:
        raise InputError(f"v(vdd) ends at {final:g} V")
    band = SETTLED * final
    outside = [index for index, value in enumerate(supply) if abs(value - final) > band]
    if not outside:
        return times[0]

    # Interpolate the entry into the band
    index = outside[-1]
    before, after = supply[index], supply[index + 1]
    edge = final + band if before > final else final - band
    start, stop = times[index], times[index + 1]
    return start + (edge - before) / (after - before) * (stop - start)


def measure(path, expected):
    data = read_wrdata(path, ["clk", "valid", "vdd"] + BITS)
    print(f"startup_codes: {len(data['time'])} rows from {path}")
    clock = Clock(data)
    settled = settle_time(data["time"], data["vdd"])
    first = bisect.bisect_right(clock.rising, settled)
    if first >= len(clock.rising):
        raise InputError(f"no rising clock edge after the supply settles at "
                         f"{settled * 1e9:.1f} ns")
    print(f"startup_codes: supply within 1 % of {data['vdd'][-1]:.4f} V from "
          f"{settled * 1e9:.1f} ns, edge 0 at {clock.rising[first] * 1e9:.1f} ns, "
          f"period {clock.period * 1e9:.3f} ns")

    # Step through edges after edge 0
    cycle = 1
    while first + cycle < len(clock.rising):
        moment = clock.rising[first + cycle] + clock.period / 4
        if moment > clock.end():
            break
        valid, code = clock.read(moment)
        print(f"edge {cycle}: valid {int(valid)}, code {code}, expected {expected}")
        if valid and abs(code - expected) <= 1:
            return cycle
        cycle += 1
    raise InputError(f"no valid code within 1 of {expected} in the {cycle - 1} "
                     f"edges after edge 0")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cycles from a supply ramp to the first correct code.")
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--code", type=int, required=True)
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 255:
        parser.error("code must lie in 0..255")

    try:
        cycles = measure(data_path(args.file), args.code)
    except InputError as error:
        sys.exit(f"startup_codes: {error}")
    print(f"cycles = {cycles}")


if __name__ == "__main__":
    main()
