#!/usr/bin/env python3
# Crossed-corner record

import argparse
import datetime
import os
import re
import sys
import textwrap
import tomllib

from signoff_config import load_chain

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(Exception):
    pass


def limits(configs):
    """Row name, figure, min and max of every [[spec]] of the configurations and the files
    that they include."""
    rows = []
    for path in configs:
        for config in load_chain(path):
            for spec in config.get("spec", []):
                if not spec.get("samples") and not spec.get("stretch"):
                    rows.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max")))
    return rows


def figures(folder):
    """Figures printed as name = number in a run folder's logs, or the reason it has none."""
    found, last = {}, "no log"
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
        if lines:
            last = lines[-1]
        for line in lines:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found, last


def collect(run, corners):
    """Figures of every bench at every corner, keyed bench.name, and the runs that failed."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise RecordError(f"no run folder {spec}")
    values, failures = {}, {}
    benches = sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name)))
    if not benches:
        raise RecordError(f"{spec} holds no bench")
    for bench in benches:
        for corner in corners:
            folder = os.path.join(spec, bench, corner)
            if not os.path.isdir(folder):
                failures[(bench, corner)] = "not run"
                continue
            found, last = figures(folder)
            if not found:
                failures[(bench, corner)] = last
            for name, value in found.items():
                values[(f"{bench}.{name}", corner)] = value
    return benches, values, failures


def verdict(value, low, high):
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def write(path, run, corners, rows, benches, values, failures):
    made = datetime.date.fromtimestamp(os.path.getmtime(os.path.join(run, "spec")))
    intro = ("This file is written by ``scripts/crossed_record.py`` from the run of "
             f"``make crossed`` of {made.isoformat()}, which simulates stage 1 extracted and "
             "the other blocks from their schematics. Each short bench runs once at each "
             "crossing, without mismatch. A row is marked missed where its figure lies outside "
             "the limit of the row of the same name in ``signoff/thrush_ring.toml``, and "
             "failed where the bench printed no figure.")
    lines = ["Crossed corners", "===============", ""] + textwrap.wrap(intro, 92) + [""]
    misses = []
    for name, figure, low, high in rows:
        if figure.split(".")[0] not in benches:
            continue
        limit = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                               f"at most {high:g}" if high is not None else "")
                             if part)
        lines += [f"{name} ({figure}, {limit})", "-" * len(f"{name} ({figure}, {limit})"), "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Value",
                  "     - Result"]
        for corner in corners:
            bench = figure.split(".")[0]
            if (figure, corner) in values:
                value = values[(figure, corner)]
                result = verdict(value, low, high)
                text = f"{value:.4g}"
            else:
                result = "failed: " + failures.get((bench, corner), "figure not printed")
                text = ""
            if result != "met":
                misses.append(f"{name} at {corner}: {result} {text}".strip())
            lines += [f"   * - {corner}", f"     - {text}", f"     - {result}"]
        lines.append("")
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossed-corner record.")
    parser.add_argument("--run", default="build/crossed")
    parser.add_argument("--config", default="signoff/crossed.toml")
    parser.add_argument("--limits", default="signoff/thrush_ring.toml")
    parser.add_argument("--output", default="doc/crossed.rst")
    args = parser.parse_args(argv)

    try:
        with open(args.config, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
        if not corners:
            raise RecordError(f"{args.config} has no corners")
        rows = limits([args.limits])
        benches, values, failures = collect(args.run, corners)
        print(f"crossed_record: {len(benches)} benches at {len(corners)} corners from {args.run}")
        misses = write(args.output, args.run, corners, rows, benches, values, failures)
    except (RecordError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"crossed_record: {error}")
    print(f"crossed_record: {len(misses)} misses, written to {args.output}")


if __name__ == "__main__":
    main()
