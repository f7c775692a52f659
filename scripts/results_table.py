#!/usr/bin/env python3
# Results table

import argparse
import csv
import glob
import os
import re
import sys
import tomllib

from signoff_config import load_chain

NETLIST_MARK = {"layout": "x", "schematic": "s", "configured": "c"}

# Where the figures of the command benches come from: the model (m), the transistors with the
# extracted stage 1 against the model (x+m), the logic in Icarus (r) and the routed logic (f)
COMMAND_MARK = {"model": "m", "agreement": "x+m", "logic": "r", "flow": "f"}


class TableError(Exception):
    pass


def read_config(path):
    """Corner names in order and every [[spec]] row, of the configuration and its includes."""
    corners, rows = [], []
    for config in load_chain(path):
        rows += config.get("spec", [])
        corners += [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise TableError(f"no corner in {path} or its includes")
    return corners, rows


def read_values(path):
    """(row, where) -> (value, netlist) from a values.csv; a garbled line is an error."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number")
            if line["netlist"] not in NETLIST_MARK:
                raise TableError(f"{path}:{number}: netlist {line['netlist']!r} is not layout, "
                                 f"schematic or configured")
            values[(line["row"], line["where"])] = (value, line["netlist"])
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}"
    if "max" in row:
        return f"at most {row['max']:g} {row['unit']}"
    if "min" in row:
        return f"at least {row['min']:g} {row['unit']}"
    raise TableError(f"row {row['name']} has neither min nor max")


def missed(row, value):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def cell(value, netlist):
    return f"{value:.3g} {NETLIST_MARK[netlist] if netlist in NETLIST_MARK else netlist}"


def bench_netlist(run, bench):
    """layout when the bench's decks hold the extracted stage 1 (the run's netlists/stage1.spice,
    written by the extraction), otherwise schematic. values.csv says schematic for any run that
    holds a schematic block, so it cannot tell the two apart."""
    if bench in COMMAND_MARK:
        return COMMAND_MARK[bench]
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not folders:
        raise TableError(f"no run of bench {bench} under {run}/spec")
    extracted = os.path.join(run, "netlists", "stage1.spice")
    if not os.path.isfile(extracted):
        return "schematic"
    with open(extracted) as handle:
        if "extracted" not in handle.readline():
            return "schematic"
    with open(folders[0]) as handle:
        holds_stage1 = any(line.startswith(".subckt stage1 ") for line in handle)
    return "layout" if holds_stage1 else "schematic"


def unjudged(run, row, corners):
    """Cells of a row that has no value in values.csv: the figure as its bench printed it at
    each corner (a run that printed it while another corner did not), 'no value' where the
    bench ran and did not print it, and 'not run' where it did not run."""
    bench, figure = row["figure"].split(".", 1)
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*([-+0-9.eE]+)\s*$")
    cells = []
    for corner in corners:
        if row.get("corners") and corner not in row["corners"]:
            cells.append("")
            continue
        folder = os.path.join(run, "spec", bench, corner)
        if not os.path.isdir(folder):
            cells.append("not run")
            continue
        value = None
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, log)
            if os.path.isfile(path):
                with open(path, errors="replace") as handle:
                    for line in handle:
                        match = pattern.match(line)
                        if match:
                            value = float(match.group(1))
        cells.append("no value" if value is None else cell(value, bench_netlist(run, bench)))
    return cells


def split_where(where, corners, name):
    """A values.csv place, such as 'ss_hot', 'ss_hot sample 3' or 'tt temp=85', as its corner,
    its sample number or None, and its conditions."""
    where, comma, statistic = where.partition(",")
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"row {name}: {where!r} is neither a corner nor a sample")
    corner, sample, conditions = words[0], None, []
    rest = words[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise TableError(f"row {name}: {where!r} has no sample number")
        sample, rest = int(rest[1]), rest[2:]
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals:
            raise TableError(f"row {name}: {where!r} is neither a corner nor a sample")
        try:
            conditions.append(f"{key}={float(value):g}")
        except ValueError:
            raise TableError(f"row {name}: {where!r} has a condition that is not a number")
    if comma:
        conditions.append(statistic.strip())
    return corner, sample, conditions


def table(corners, rows, values, run):
    """The header and, for each row, its cells (name, limit, a cell a corner, samples) and
    whether any of its figures misses the limit or is missing."""
    lines = [(["Row", "Limit", *corners, "Samples"], False)]
    for row in rows:
        name = row["name"]
        found = {where: entry for (row_name, where), entry in values.items() if row_name == name}
        if not found and row.get("samples"):
            lines.append(([name, limit_text(row), *[""] * len(corners), "not run"], True))
            continue
        if not found:
            lines.append(([name, limit_text(row), *unjudged(run, row, corners), ""], True))
            continue
        netlist = bench_netlist(run, row["figure"].split(".")[0])
        at_corner, samples = {}, {}
        for where, (value, _) in found.items():
            corner, sample, conditions = split_where(where, corners, name)
            if sample is None:
                at_corner[corner] = cell(value, netlist) + "".join(f" ({item})" for item in conditions)
            else:
                samples.setdefault(corner, []).append((value, netlist))
        at_corner = [at_corner.get(corner, "") for corner in corners]
        sample_text = []
        for corner, entries in samples.items():
            low = min(entries, key=lambda entry: entry[0])
            high = max(entries, key=lambda entry: entry[0])
            sample_text.append(f"{cell(*low)} to {cell(*high)}, {len(entries)} at {corner}")
        bad = any(missed(row, value) for value, _ in found.values())
        lines.append(([name, limit_text(row), *at_corner, "; ".join(sample_text)], bad))
    return lines


def summary(corners, rows, values, run):
    """For each row: its limit, the least figure, the figure at the first corner, the largest
    figure over the corners and samples, and where the figures come from."""
    lines = [(["Row", "Limit", "Min", "Typ", "Max", "From"], False)]
    for row in rows:
        name = row["name"]
        found = [(split_where(where, corners, name), value) for (row_name, where), (value, _)
                 in values.items() if row_name == name]
        if not found:
            # Take the figures that the bench printed, and name the corners without one
            printed, missing = {}, []
            for corner, text in zip(corners, unjudged(run, row, corners)):
                if text and text[0] in "-+0123456789.":
                    printed[corner] = text.split()
                elif text:
                    missing.append(f"{text} at {corner}")
            if not printed:
                lines.append(([name, limit_text(row), "", "; ".join(missing) or "not run", "", ""], True))
                continue
            numbers = [float(value) for value, _ in printed.values()]
            typical = f"{float(printed[corners[0]][0]):.3g}" if corners[0] in printed else ""
            source = next(iter(printed.values()))[1]
            lines.append(([name, limit_text(row), f"{min(numbers):.3g}", typical,
                           f"{max(numbers):.3g}; {'; '.join(missing)}", source], True))
            continue
        source = NETLIST_MARK.get(bench_netlist(run, row["figure"].split(".")[0]),
                                  bench_netlist(run, row["figure"].split(".")[0]))
        numbers = [value for _, value in found]
        typical = [value for (corner, sample, _), value in found if corner == corners[0] and sample is None]
        lines.append(([name, limit_text(row), f"{min(numbers):.3g}",
                       f"{typical[0]:.3g}" if typical else "", f"{max(numbers):.3g}", source],
                      any(missed(row, value) for value in numbers)))
    return lines


def markdown(lines):
    """A Markdown table, with the names of rows that miss in bold."""
    (header, _), body = lines[0], lines[1:]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells, bad in body:
        name = f"**{cells[0]}**" if bad else cells[0]
        text.append("| " + " | ".join([name, *cells[1:]]) + " |")
    return text


def rst(lines):
    """A reStructuredText list-table, with the names of rows that miss in bold."""
    (header, _), body = lines[0], lines[1:]
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells, bad in [(header, False), *body]:
        name = f"**{cells[0]}**" if bad else cells[0]
        for number, item in enumerate([name, *cells[1:]]):
            text.append(("   * - " if number == 0 else "     - ") + item if item else
                        ("   * -" if number == 0 else "     -"))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print every row of a configuration at every corner from a run folder.")
    parser.add_argument("--config", required=True, help="signoff configuration")
    parser.add_argument("--run", required=True, help="run folder that holds spec/values.csv")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list-table")
    parser.add_argument("--summary", action="store_true",
                        help="least, typical and largest figure of each row instead of each corner")
    args = parser.parse_args(argv)
    try:
        corners, rows = read_config(args.config)
        values = read_values(os.path.join(args.run, "spec", "values.csv"))
        lines = (summary if args.summary else table)(corners, rows, values, args.run)
        print(f"results_table: {len(rows)} rows at {len(corners)} corners from {args.run}", file=sys.stderr)
        print("\n".join(rst(lines) if args.rst else markdown(lines)))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
