#!/usr/bin/env python3
# Logic benches in Icarus

import os
import re
import subprocess
import sys

from staircase_codes import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")
TIMEOUT = 300
SHOWN_FAILURES = 5

BENCHES = [
    {"name": "correction_tb",
     "sources": ["tests/correction_tb.sv", "rtl/correction.sv"],
     "figures": ["failures"],
     "options": []},
    {"name": "logic_tb",
     "sources": ["benches/logic_tb.sv", "model/thrush_ring_model.sv", "rtl/correction.sv"],
     "figures": ["failures", "unknown_outputs"],
     "options": [f"-Plogic_tb.MODEL_PARAMETERS=\"{PARAMETERS}\""]},
]
FIGURES = ["failures", "unknown_outputs"]


def read_log(path, bench, names):
    """Integer figures of a bench log that ran to its end, each printed exactly once."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise InputError(f"cannot read the log of {bench}: {error.strerror}")

    end = f"{bench}: end of run"
    if end not in lines:
        raise InputError(f"{bench} ended early, its log lacks '{end}'")
    last = lines.index(end)

    # Read each figure once, before the end of run
    figures = {}
    for number, line in enumerate(lines):
        match = re.fullmatch(r"(\w+) = (.*)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise InputError(f"{bench} prints {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise InputError(f"{bench} prints {name} as '{value}'")
        if number > last:
            raise InputError(f"{bench} prints {name} after its end of run")
        figures[name] = int(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{bench} prints no {', '.join(missing)}")
    return figures


def total(results):
    """Sum of each figure over the benches' figures."""
    return {name: sum(figures.get(name, 0) for figures in results) for name in FIGURES}


def run_tool(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise InputError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise InputError(f"{what} took longer than {TIMEOUT} s")


def run_bench(folder, bench):
    """Compile and run one bench, keep its log, and return its figures."""
    name = bench["name"]
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")

    # Clear the last run, then compile
    for stale in (program, log):
        if os.path.exists(stale):
            os.remove(stale)
    print(f"logic: compiling {name}", flush=True)
    sources = [os.path.join(ROOT, source) for source in bench["sources"]]
    result = run_tool(["iverilog", "-g2012", "-Wall", "-s", name, "-o", program, *bench["options"],
                       *sources], folder, f"compiling {name}")
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise InputError(f"iverilog failed on {name}: {message[0] if message else 'no message'}")

    # Run with +no_fatal, so that a bench with failures still ends and prints its figures
    print(f"logic: running {name}", flush=True)
    result = run_tool(["vvp", "-n", program, "+no_fatal"], folder, f"running {name}")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"vvp exited with {result.returncode} on {name}, see {log}")

    # Read the figures and show the first failures
    figures = read_log(log, name, bench["figures"])
    shown = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    for line in shown[:SHOWN_FAILURES]:
        print(f"logic: {name}: {line}")
    print(f"logic: {name} finished with {figures['failures']} failures, log in {log}", flush=True)
    return figures


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    try:
        os.makedirs(folder, exist_ok=True)
        results = [run_bench(folder, bench) for bench in BENCHES]
    except (InputError, OSError) as error:
        sys.exit(f"logic: {error}")

    for name, value in total(results).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
