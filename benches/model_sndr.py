#!/usr/bin/env python3
# Model SNDR near Nyquist

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
from staircase_codes import InputError  # noqa: E402

POINTS = 1024
SIGNAL_BIN = 511

# The mismatch sample that the model represents
SEED = 1

# Half a decibel below full scale, so that the offsets of the stages cannot clip it
AMPLITUDE = 0.5 * model_run.FULL_SCALE * 10 ** (-0.5 / 20)


def sine(points, signal_bin, amplitude, phase=0.3):
    return [model_run.MIDSCALE + amplitude * math.sin(2 * math.pi * signal_bin * n / points + phase)
            for n in range(points)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the stages at the corner and run "
                                                 "the model on a coherent sine near Nyquist.")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        folder = characterise.environment("SIGNOFF_DIR")
        parameters, notes = characterise.characterise(os.path.join(folder, "characterise"), args.seed)
        path = os.path.join(folder, "thrush_ring_model.txt")
        characterise.write(path, parameters, [
            f"thrush-ring model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
            f"mismatch drawn from seed {args.seed}", "written by benches/model_sndr.py"]
            + [f"note: {note}" for note in notes])
        for note in notes:
            print(f"model_sndr: {note}")

        codes_file = model_run.convert(folder, sine(POINTS, SIGNAL_BIN, AMPLITUDE), path, "sine")
        _, codes = spectrum.read_codes(codes_file)
        result = spectrum.figures(codes, SIGNAL_BIN)
    except InputError as error:
        sys.exit(f"model_sndr: {error}")

    print(f"model_sndr: {POINTS} points, bin {SIGNAL_BIN}, {2 * AMPLITUDE:.4f} V peak to peak")
    print(f"noise_uv = {1e6 * parameters['noise_rms']:.6g}")
    print(f"deadzones_unread = {len(notes)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
