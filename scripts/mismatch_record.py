#!/usr/bin/env python3
# Mismatch record

import argparse
import math
import os
import re
import sys
import textwrap

from crossed_record import figures

STAGES = [f"stage{index}" for index in range(1, 7)]
SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)_sample_(?P<seed>[0-9]+)$")

# The rest current of one amplifier must stay within a factor of three at 3 sigma
SPREAD_LIMIT = 3.0
SETTLING_LIMIT_MV = 1.2
RINGING_LIMIT_MV = 1.0
DEAD_ZONE_LIMIT_MV = 1.0


class RecordError(Exception):
    pass


def samples(run, bench, corner):
    """Figures and last log line of every sample of one bench at one corner, by seed."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise RecordError(f"no run folder {folder}")
    found = {}
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if match and match.group("corner") == corner:
            try:
                found[int(match.group("seed"))] = figures(os.path.join(folder, name))
            except ValueError as error:
                raise RecordError(f"{os.path.join(folder, name)}: a garbled figure, {error}") from None
    if not found:
        raise RecordError(f"{folder} holds no sample at {corner}")
    return dict(sorted(found.items()))


def log_spread(values):
    """Mean and sample standard deviation of the natural logarithm of positive values."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, at least 2 needed for a spread")
    if min(values) <= 0:
        raise RecordError(f"a rest current of {min(values):g} uA has no logarithm")
    logs = [math.log(value) for value in values]
    mean = sum(logs) / len(logs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))
    return mean, sigma


def rest_fits(runs):
    """For each stage: rest currents read, seeds without one, median, sigma of the log and
    exp(3 sigma)."""
    fits = {}
    for stage in STAGES:
        values, missing = [], []
        for seed, (found, last) in runs.items():
            name = f"{stage}_rest_ua"
            if name in found:
                values.append(found[name])
            else:
                missing.append((seed, last))
        mean, sigma = log_spread(values)
        ordered = sorted(values)
        middle = len(ordered) // 2
        median = ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
        fits[stage] = {"values": values, "missing": missing, "median": median,
                       "sigma": sigma, "spread": math.exp(3 * sigma)}
    return fits


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write(path, made_by, stage_runs, settling, stability):
    misses = []
    intro = (f"This file is written by ``scripts/mismatch_record.py`` from {made_by}. That run "
             "simulates stage 1 extracted and the other blocks from their schematics, each seed "
             "a separate draw of local mismatch in netlist order. A seed is not the same "
             "silicon after the netlist changes, so the record holds only for the design of "
             "that commit.")
    lines = ["Mismatch record", "===============", ""] + textwrap.wrap(intro, 92) + [""]

    # Fit the rest current of each stage
    lines += ["Rest current", "------------", ""]
    text = ("The rest current is the output stage's current at the end of the stage deck's quiet "
            "conversion, read in every stage's own loop. Its natural logarithm is fitted over the "
            f"seeds, and exp(3 sigma) must stay under {SPREAD_LIMIT:g}.")
    lines += textwrap.wrap(text, 92) + [""]
    for corner, runs in stage_runs.items():
        fits = rest_fits(runs)
        rows = []
        for stage, fit in fits.items():
            result = "met" if fit["spread"] < SPREAD_LIMIT else "missed"
            if result != "met":
                misses.append(f"{stage} rest current at {corner}: exp(3 sigma) {fit['spread']:.3g}")
            rows.append([stage, len(fit["values"]), f"{fit['median']:.4g}", f"{fit['sigma']:.3f}",
                         f"{fit['spread']:.3g}", result])
            for seed, last in fit["missing"]:
                misses.append(f"{stage} at {corner}, seed {seed}: no rest current ({last})")
        lines += [f"At {corner}:", ""]
        lines += table(["Stage", "Seeds read", "Median (uA)", "Sigma of ln", "exp(3 sigma)",
                        "Result"], rows)

        # List the dead zones of every seed
        widest, unread = [], []
        for seed, (found, last) in runs.items():
            if "deadzone_max_mv" in found:
                widest.append(found["deadzone_max_mv"])
            else:
                unread.append(seed)
                misses.append(f"dead zone at {corner}, seed {seed}: not read ({last})")
        if widest:
            text = (f"Every stage's dead zone was read in {len(widest)} of {len(runs)} seeds at "
                    f"{corner}, the widest {max(widest):.3g} mV against {DEAD_ZONE_LIMIT_MV:g} mV.")
            lines += textwrap.wrap(text, 92) + [""]
            if max(widest) > DEAD_ZONE_LIMIT_MV:
                misses.append(f"dead zone at {corner}: {max(widest):.3g} mV")

    # List every seed of settling and stability
    for title, runs, figure, limit, extra in (
            ("Settling at ss_hot", settling, "error_mv", SETTLING_LIMIT_MV, None),
            ("Stability at ss_cold", stability, "ringing_mv", RINGING_LIMIT_MV,
             "ringing_reversals")):
        lines += [title, "-" * len(title), ""]
        rows = []
        for seed, (found, last) in runs.items():
            if figure in found:
                value = found[figure]
                result = "met" if value <= limit else "missed"
                cells = [seed, f"{value:.4g}"]
            else:
                result = f"failed: {last}"
                cells = [seed, ""]
            if extra:
                cells.append(f"{found[extra]:g}" if extra in found else "")
            if result != "met":
                misses.append(f"{title.lower()}, seed {seed}: {result} {cells[1]}".strip())
            rows.append(cells + [result])
        header = ["Seed", f"{figure} (limit {limit:g})"] + ([extra] if extra else []) + ["Result"]
        lines += table(header, rows)

    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch record.")
    parser.add_argument("--run", default="build/mismatch")
    parser.add_argument("--made-by", required=True,
                        help="the run that made the record, as the record names it")
    parser.add_argument("--output", default="doc/mismatch.rst")
    args = parser.parse_args(argv)

    try:
        stage_runs = {corner: samples(args.run, "stage", corner) for corner in ("ss_cold", "ss_hot")}
        settling = samples(args.run, "settling", "ss_hot")
        stability = samples(args.run, "stability", "ss_cold")
        counts = ", ".join(f"{len(runs)} stage runs at {corner}" for corner, runs in stage_runs.items())
        print(f"mismatch_record: {counts}, {len(settling)} settling and {len(stability)} "
              f"stability runs from {args.run}")
        misses = write(args.output, args.made_by, stage_runs, settling, stability)
    except (RecordError, OSError) as error:
        sys.exit(f"mismatch_record: {error}")
    print(f"mismatch_record: {len(misses)} misses, written to {args.output}")


if __name__ == "__main__":
    main()
