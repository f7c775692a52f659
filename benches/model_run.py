#!/usr/bin/env python3
# Model runs in Icarus

import os
import subprocess

from staircase_codes import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/model_tb.sv", "model/thrush_ring_model.sv", "rtl/correction.sv"]
MIDSCALE = 0.9
FULL_SCALE = 1.2


def convert(folder, levels, parameters, name="model", period_ns=200.0, seed=1):
    """Codes of the model for a list of input levels, one conversion each, with the
    parameters of the file given."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, f"{name}.vvp")
    levels_file = os.path.join(folder, f"{name}_levels.txt")
    codes_file = os.path.join(folder, f"{name}_codes.txt")
    with open(levels_file, "w") as handle:
        handle.writelines(f"{level:.9f}\n" for level in levels)

    # Compile with the parameter file and seed, then run
    command = ["iverilog", "-g2012", "-o", program,
               f"-Pmodel_tb.MODEL_PARAMETERS=\"{os.path.abspath(parameters)}\"",
               f"-Pmodel_tb.MODEL_SEED={seed}"] + [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")
    print(f"model_run: {len(levels)} conversions with {parameters}", flush=True)
    result = subprocess.run(["vvp", "-n", program, f"+levels={levels_file}", f"+codes={codes_file}",
                             f"+period_ns={period_ns}"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "FATAL" in output or "written to" not in output:
        raise InputError(f"the model run failed: {output.strip()[-300:]}")
    return codes_file
