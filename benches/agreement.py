#!/usr/bin/env python3
# Model codes against transistor codes on the staircase

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
import staircase_codes  # noqa: E402
from staircase_codes import InputError  # noqa: E402

LEVELS = 20
LSB = model_run.FULL_SCALE / 256


def read_transistor(path):
    """Ideal and transistor code of each level: 'level ideal code' lines."""
    try:
        handle = open(path)
    except OSError:
        raise InputError(f"no transistor codes file {path}") from None
    rows = []
    with handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            try:
                level, ideal, code = (int(field) for field in line.split())
            except ValueError:
                raise InputError(f"{path} line {number} is not 'level ideal code'") from None
            if level != len(rows) or not 0 <= code <= 255:
                raise InputError(f"{path} line {number} is out of order or out of range")
            rows.append((ideal, code))
    if not rows:
        raise InputError(f"{path} holds no levels")
    return rows


def compare(transistor, model):
    """Largest code difference over the levels, with a line for each."""
    if len(transistor) != len(model):
        raise InputError(f"{len(transistor)} transistor levels against {len(model)} model levels")
    worst = 0
    for level, ((ideal, code), model_code) in enumerate(zip(transistor, model)):
        difference = abs(model_code - code)
        print(f"level {level}: ideal {ideal}, transistors {code}, model {model_code}, "
              f"difference {difference}")
        worst = max(worst, difference)
    return worst


def staircase(folder):
    """Run the staircase deck and write its codes, 'level ideal code' a line."""
    characterise.simulate("benches/staircase.sp", folder)
    results = staircase_codes.read_levels(os.path.join(folder, "codes.txt"), LEVELS, 2, 5)
    missing = [level for level, (_, code, _) in enumerate(results) if code is None]
    if missing:
        raise InputError(f"the transistor staircase gave no valid code at levels {missing}")
    path = os.path.join(folder, "transistor_codes.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{level} {ideal} {code}\n" for level, (ideal, code, _) in enumerate(results))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the stages at the corner, run the "
                                                 "transistor staircase and the model on its levels, "
                                                 "and compare their codes.")
    parser.add_argument("--transistor", help="compare this transistor codes file only")
    parser.add_argument("--model", help="with this model codes file")
    args = parser.parse_args(argv)
    if (args.transistor is None) != (args.model is None):
        parser.error("--transistor and --model go together")

    try:
        if args.transistor:
            transistor_file, model_file = args.transistor, args.model
        else:
            folder = characterise.environment("SIGNOFF_DIR")
            parameters, notes = characterise.characterise(os.path.join(folder, "characterise"), None)
            path = os.path.join(folder, "thrush_ring_model.txt")
            characterise.write(path, parameters, [
                f"thrush-ring model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
                "nominal", "written by benches/agreement.py"] + [f"note: {note}" for note in notes])
            for note in notes:
                print(f"agreement: {note}")
            transistor_file = staircase(os.path.join(folder, "staircase"))
            levels = [0.3 + (ideal + 0.5) * LSB for ideal, _ in read_transistor(transistor_file)]
            model_file = model_run.convert(folder, levels, path, "staircase")

        transistor = read_transistor(transistor_file)
        _, model = spectrum.read_codes(model_file)
        worst = compare(transistor, model)
    except InputError as error:
        sys.exit(f"agreement: {error}")
    print(f"max_difference_lsb = {worst}")


if __name__ == "__main__":
    main()
