#!/usr/bin/env python3
# First-stage input-referred noise

import argparse
import math
import os
import re
import sys

from staircase_codes import InputError, data_path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
STAGE_GAIN = 2
RAW = ["raw_onoise_v", "raw_cunit_f", "raw_temp_c"]
LINE = re.compile(r"^\s*(raw_\w+)\s*=\s*(\S+)\s*$")


def read_raw(path):
    """The raw values that noise.sp prints, one 'name = number' line each."""
    if not os.path.isfile(path):
        raise InputError(f"no log file {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = LINE.match(line)
            if not match or match.group(1) not in RAW:
                continue
            name, text = match.groups()
            if name in found:
                raise InputError(f"{path} prints {name} more than once (line {number})")
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path} line {number}: {name} is not numeric") from None
            if not math.isfinite(value):
                raise InputError(f"{path} line {number}: {name} is not finite")
            found[name] = value
    missing = [name for name in RAW if name not in found]
    if missing:
        raise InputError(f"{path} has no line for {', '.join(missing)}")
    return found


def measure(path):
    raw = read_raw(path)
    onoise, cunit, celsius = (raw[name] for name in RAW)
    print(f"noise_figures: output noise {onoise * 1e6:.6g} uV, unit capacitor "
          f"{cunit * 1e15:.6g} fF, {celsius:.6g} C, from {path}")
    if onoise < 0:
        raise InputError(f"raw_onoise_v is negative ({onoise:g} V)")
    if cunit <= 0:
        raise InputError(f"raw_cunit_f is not positive ({cunit:g} F)")
    kelvin = ZERO_CELSIUS + celsius
    if kelvin <= 0:
        raise InputError(f"raw_temp_c is below absolute zero ({celsius:g} C)")

    # Refer the amplifier's output noise to the input through the stage gain
    amplifier = 1e6 * onoise / STAGE_GAIN

    # Add kT/C of sampling on Cs and Cf (8 units) and of auto-zero on C_AZ (4 units),
    # both referred to the input
    sampling = 1e6 * math.sqrt(BOLTZMANN * kelvin / (8 * cunit))
    autozero = 1e6 * math.sqrt(BOLTZMANN * kelvin / (4 * cunit))
    total = math.sqrt(amplifier ** 2 + sampling ** 2 + autozero ** 2)
    return {"amplifier_uv": amplifier, "sampling_uv": sampling,
            "autozero_uv": autozero, "input_uv": total}


def main(argv=None):
    parser = argparse.ArgumentParser(description="First-stage input-referred noise estimate.")
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)

    try:
        figures = measure(data_path(args.log))
    except InputError as error:
        sys.exit(f"noise_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
