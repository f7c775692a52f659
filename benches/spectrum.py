#!/usr/bin/env python3
# Spectrum figures of a coherent sine record

import argparse
import cmath
import math
import sys

from staircase_codes import InputError, data_path


def read_codes(path):
    """Input levels and codes of a model_tb record: conversion, level, valid, code."""
    try:
        handle = open(path)
    except OSError:
        raise InputError(f"no codes file {path}") from None
    levels, codes = [], []
    with handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                conversion, level, valid, code = int(fields[0]), float(fields[1]), int(fields[2]), int(fields[3])
            except (ValueError, IndexError):
                raise InputError(f"{path} line {number} is not 'conversion level valid code'") from None
            if len(fields) != 4 or conversion != len(codes):
                raise InputError(f"{path} line {number} is out of order or has extra fields")
            if valid != 1:
                raise InputError(f"{path} line {number}: conversion {conversion} is not valid")
            if not 0 <= code <= 255:
                raise InputError(f"{path} line {number}: code {code} is not an 8-bit code")
            levels.append(level)
            codes.append(code)
    if not codes:
        raise InputError(f"{path} holds no codes")
    return levels, codes


def transform(values):
    """Radix-2 discrete Fourier transform."""
    count = len(values)
    if count & (count - 1):
        raise InputError(f"{count} samples, a power of two needed")
    if count == 1:
        return [complex(values[0])]
    even, odd = transform(values[0::2]), transform(values[1::2])
    turns = [cmath.exp(-2j * math.pi * k / count) * odd[k] for k in range(count // 2)]
    return [even[k] + turns[k] for k in range(count // 2)] + [even[k] - turns[k] for k in range(count // 2)]


def figures(samples, signal_bin):
    """SNDR, SFDR and ENOB of a coherently sampled sine in a given bin. No window is used,
    so the sine must complete a whole, odd number of cycles."""
    count = len(samples)
    if not 0 < signal_bin < count // 2:
        raise InputError(f"bin {signal_bin} lies outside 1 to {count // 2 - 1}")
    mean = sum(samples) / count
    spectrum = transform([sample - mean for sample in samples])
    power = [abs(value) ** 2 for value in spectrum[1:count // 2 + 1]]
    signal = power[signal_bin - 1]
    others = power[:signal_bin - 1] + power[signal_bin:]
    rest = sum(others)
    if signal <= 0 or rest <= 0:
        raise InputError("the record has no signal or no noise at all")
    sndr = 10 * math.log10(signal / rest)
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(signal / max(others)),
            "enob": (sndr - 1.76) / 6.02}


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a model sine record.")
    parser.add_argument("--file", default="codes.txt")
    parser.add_argument("--bin", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        _, codes = read_codes(data_path(args.file))
        print(f"spectrum: {len(codes)} codes, signal in bin {args.bin}")
        result = figures(codes, args.bin)
    except InputError as error:
        sys.exit(f"spectrum: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
