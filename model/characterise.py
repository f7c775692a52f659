#!/usr/bin/env python3
# Model parameters from the block benches

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_figures  # noqa: E402
from settling_figures import logic_threshold, read  # noqa: E402
from stage_figures import (NOISE_GAIN, QUIET, RANGE, SIGNALS, STAGES, TEST, conversions,  # noqa: E402
                           dead_zone, solve)
from staircase_codes import InputError, read_wrdata  # noqa: E402

STAGE_NAMES = [f"stage{number}" for number in range(1, 7)]
COMPARATORS = ([f"hi{number}" for number in range(1, 7)] + [f"lo{number}" for number in range(1, 7)]
               + ["f1", "f2", "f3"])

# Lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                   r"interrupted due to error|Segmentation fault|doAnalyses:")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
STOP = re.compile(r"tstop=\{[0-9.]+\*tclk\}")
PARAM_VDD = re.compile(r"^\s*\.param\b.*?\bvdd\s*=\s*\{?([^\s}]+)", re.I)
CONTROL = re.compile(r"^\s*\.control\b", re.I)

# A deck's supply may differ from the corner's by this share at most
SUPPLY_TOLERANCE = 0.005

# The stage deck's conversions up to the quiet repeat of the dead-zone test are enough, and
# stage 6 has amplified the last of them 3 periods after it was sampled
STAGE_STOP = QUIET + 3.05


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set: run this as a signoff command bench")
    return value


def header(seed):
    """The corner's model header, with mismatch drawn from the seed when one is given."""
    with open(environment("SIGNOFF_HEADER")) as handle:
        text = handle.read()
    if seed is None:
        return text
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
                     (".option seed=1 ", f".option seed={seed} ")):
        if text.count(old) != 1:
            raise InputError(f"the header holds '{old.strip()}' {text.count(old)} times, once needed")
        text = text.replace(old, new)
    return text


def corner_supply():
    """The corner's supply in volts, as signoff gives it."""
    text = environment("SIGNOFF_VDD")
    try:
        supply = float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_VDD is '{text}', not a number") from None
    if not supply > 0:
        raise InputError(f"SIGNOFF_VDD is {text}, not a positive supply")
    return supply


def check_supply(what, supply, corner):
    """Refuse a supply more than SUPPLY_TOLERANCE away from the corner's."""
    if abs(supply - corner) > SUPPLY_TOLERANCE * corner:
        raise InputError(f"{what} is {supply:.4g} V, but the corner's supply is {corner:.4g} V")


def deck_supply(text):
    """The supply that ngspice takes from a deck: the last .param vdd outside .control."""
    found, control = None, False
    for line in text.splitlines():
        if CONTROL.match(line):
            control = True
        elif re.match(r"^\s*\.endc\b", line, re.I):
            control = False
        elif not control:
            match = PARAM_VDD.match(line)
            if match:
                found = match.group(1)
    if found is None:
        raise InputError("the deck sets no .param vdd")
    try:
        return float(found)
    except ValueError:
        raise InputError(f"the deck sets vdd to '{found}', not a number") from None


def subckts(path):
    with open(path) as handle:
        return set(name.lower() for name in SUBCKT.findall(handle.read()))


def resolve(name, folder):
    for base in (ROOT, folder):
        path = os.path.join(base, name.strip("\"'"))
        if os.path.isfile(path):
            return path
    raise InputError(f"no file {name} to include")


def flatten(path, cells):
    """A deck's lines with its includes inlined, leaving out the files whose subcircuits
    the netlist already holds, as signoff does for a deck bench."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                included = resolve(match.group(1), os.path.dirname(path))
                names = subckts(included)
                if names and names <= cells:
                    continue
                lines += [text for text in flatten(included, cells) if text.strip().lower() != ".end"]
            else:
                lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
    return lines


def deck(bench, seed, folder, stop=None):
    """A bench deck ready to run at the corner: title, models, cells, then the bench, ending
    after stop clock periods when given."""
    netlist = environment("SIGNOFF_NETLIST")
    supply = corner_supply()
    lines = flatten(os.path.join(ROOT, bench), subckts(netlist))
    if stop is not None:
        found = [index for index, line in enumerate(lines) if STOP.search(line)]
        if len(found) != 1:
            raise InputError(f"{bench} sets tstop in {len(found)} lines, one needed")
        lines[found[0]] = STOP.sub(f"tstop={{{stop}*tclk}}", lines[found[0]])

    # Set the corner's supply after the bench's own, because ngspice keeps the later one
    control = [index for index, line in enumerate(lines) if CONTROL.match(line)]
    at = control[0] if control else len(lines)
    lines[at:at] = ["* corner's supply", f".param vdd={supply:g}"]

    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(seed))
    text = "\n".join([lines[0], ".include header.spice", f".include {netlist}"] + lines[1:]) + "\n"
    check_supply(f"the supply of the {bench} deck", deck_supply(text), supply)
    return text


def simulate(bench, folder, seed=None, stop=None):
    """Run one bench deck with ngspice in its own folder, and return its log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck(bench, seed, folder, stop))
    print(f"characterise: ngspice {bench}{'' if seed is None else f', mismatch seed {seed}'}",
          flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise InputError(f"ngspice failed on {bench} (exit {result.returncode}): "
                         f"{errors[0] if errors else 'no error line'}")
    return log


def fit_stage(name, results, deadzone):
    """Gain error, capacitor mismatch and offset of a stage from its conversions. The dead
    zone stops each residue at its near edge, coming from VCM, so that is undone first. Then
    error = a 2x - b dac + c about VCM, where the MDAC gives (1 + e)(2 + m) = 2 (1 + a) and
    (1 + e)(1 + m) = 1 + b for gain error e and capacitor mismatch m."""
    band = NOISE_GAIN * deadzone / 2
    rows, values = [], []
    for conversion, result in results.items():
        if conversion == TEST or not RANGE[0] <= result["ideal"] <= RANGE[1]:
            continue
        x = result["held"] - result["vcm"]
        dac = 2 * x - (result["ideal"] - result["vcm"])
        side = math.copysign(1.0, result["ideal"] - result["vcm"])
        rows.append([2 * x, -dac, 1.0])
        values.append(result["error"] + side * band)
    if len(rows) < 4:
        raise InputError(f"{name} has {len(rows)} conversions in range, at least 4 needed")
    a, b, c = solve(rows, values)
    misfit = max(abs(sum(r * p for r, p in zip(row, (a, b, c))) - value)
                 for row, value in zip(rows, values))

    ratio = 2 * (1 + a) / (1 + b)
    if ratio <= 1:
        raise InputError(f"{name}: the fit gives an input gain {2 * (1 + a):.4g} and a DAC step "
                         f"{1 + b:.4g}, which no capacitor ratio explains")
    mismatch = (2 - ratio) / (ratio - 1)
    gain_error = (1 + b) / (1 + mismatch) - 1
    print(f"characterise: {name} gain error {100 * gain_error:.4f} %, capacitor mismatch "
          f"{100 * mismatch:.4f} %, offset {1000 * c:.4f} mV, fit within {1000 * misfit:.3f} mV "
          f"over {len(rows)} conversions")
    return gain_error, mismatch, c


def stage_parameters(path, supply):
    """Gain error, capacitor mismatch, rest point, injection and dead zone of each stage
    from a run of the stage deck, whose supply must be the corner's."""
    data = read_wrdata(path, SIGNALS)
    threshold = logic_threshold(data)
    names = [stage[0] for stage in STAGES]
    if names != STAGE_NAMES:
        raise InputError(f"the stage deck reads {', '.join(names)}, not stages 1 to 6")
    parameters, notes, instants = {}, [], []
    for stage in STAGES:
        name = stage[0]
        results = conversions(data, threshold, stage, range(2, QUIET + 1))
        instants += [result["stop"] for result in results.values()]

        # Dead zone and rest point from the charge ramp and its quiet repeat
        try:
            width, rest = dead_zone(data, stage, results[TEST], results[QUIET])
        except InputError as error:
            notes.append(f"{name}: no dead zone or rest point, taken as none: {error}")
            width, rest = 0.0, 0.0
        deadzone, rest = width / 1000, rest / 1000

        gain_error, mismatch, offset = fit_stage(name, results, deadzone)
        parameters.update({f"{name}_gain_error": gain_error, f"{name}_cap_mismatch": mismatch,
                           f"{name}_rest": rest, f"{name}_injection": offset - NOISE_GAIN * rest,
                           f"{name}_deadzone": deadzone})
        print(f"characterise: {name} rest point {1000 * rest:.4f} mV, dead zone "
              f"{1000 * deadzone:.4f} mV")

    # Read references and supply at the instants the residues were sampled
    for name in ("vdd", "vrefp", "vcm", "vrefn"):
        parameters[name] = sum(read(data, name, moment) for moment in instants) / len(instants)
    check_supply("the stage deck's supply", parameters["vdd"], supply)
    return parameters, notes


def comparator_offsets(log):
    """Trip level of each comparator against its tap, from the comparator offsets deck."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and (match.group(1).startswith("offset_") or match.group(1) == "undecided"):
            name = match.group(1)
            if name in found:
                raise InputError(f"the comparator offsets deck prints {name} twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise InputError(f"the comparator offsets deck prints {name} = {match.group(2)}") from None
    missing = [name for name in [f"offset_{c}" for c in COMPARATORS] + ["undecided"] if name not in found]
    if missing:
        raise InputError(f"the comparator offsets deck printed no {', '.join(missing)}")
    if found["undecided"] != 0:
        raise InputError(f"{found['undecided']:g} comparator decisions were undecided")
    parameters = {}
    for number in range(1, 7):
        parameters[f"stage{number}_hi_offset"] = found[f"offset_hi{number}"] / 1000
        parameters[f"stage{number}_lo_offset"] = found[f"offset_lo{number}"] / 1000
    for number in range(1, 4):
        parameters[f"flash{number}_offset"] = found[f"offset_f{number}"] / 1000
    return parameters


def write(path, parameters, lines):
    with open(path, "w") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def characterise(folder, seed):
    """Run the stage, comparator offsets and noise decks at the corner and return the
    model's parameters and the notes on what could not be read."""
    simulate("benches/stage.sp", os.path.join(folder, "stage"), seed, STAGE_STOP)
    parameters, notes = stage_parameters(os.path.join(folder, "stage", "stage.txt"),
                                         corner_supply())

    log = simulate("benches/comparator_offsets.sp", os.path.join(folder, "comparators"), seed)
    parameters.update(comparator_offsets(log))

    simulate("benches/noise.sp", os.path.join(folder, "noise"))
    noise = noise_figures.measure(os.path.join(folder, "noise", "run.log"))
    parameters["noise_rms"] = noise["input_uv"] * 1e-6
    return parameters, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks at the signoff corner "
                                                 "and write the model's parameters.")
    parser.add_argument("--seed", type=int, help="draw mismatch in the stage and comparator "
                                                 "decks from this seed")
    parser.add_argument("--out", default="thrush_ring_model.txt")
    args = parser.parse_args(argv)
    if args.seed is not None and args.seed < 1:
        parser.error("the seed must be 1 or more")

    try:
        folder = environment("SIGNOFF_DIR")
        parameters, notes = characterise(os.path.join(folder, "characterise"), args.seed)
    except InputError as error:
        sys.exit(f"characterise: {error}")
    for note in notes:
        print(f"characterise: {note}")

    # Write the parameters with their provenance
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    draw = "nominal" if args.seed is None else f"mismatch drawn from seed {args.seed}"
    path = args.out if os.path.isabs(args.out) else os.path.join(folder, args.out)
    write(path, parameters, [f"thrush-ring model parameters at {corner}, {draw}",
                             "written by model/characterise.py from the stage, comparator offsets "
                             "and noise decks", "volts, and ratios for gain error and mismatch"]
          + [f"note: {note}" for note in notes])
    print(f"characterise: {len(parameters)} parameters written to {path}")
    print(f"deadzones_unread = {len(notes)}")


if __name__ == "__main__":
    main()
