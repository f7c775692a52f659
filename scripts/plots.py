#!/usr/bin/env python3
# Datasheet plots from a signoff run
#
# Writes doc/plots/staircase.png and doc/plots/settling.png from the run folder that
# `signoff run signoff/thrush_ring.toml` leaves (build/signoff/thrush_ring by default).

import argparse
import bisect
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from settling_figures import CONVERSIONS, EDGE_START  # noqa: E402
from staircase_codes import crossings, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "tt_fclk_10000000.0"]
LABELS = {"tt_fclk_10000000.0": "tt, 10 MS/s"}
LEVEL = re.compile(r"^level (\d+): code (\d+), ideal (\d+)")


def staircase(run, out):
    figure, axes = plt.subplots(figsize=(6, 3))
    for offset, corner in enumerate(CORNERS):
        path = os.path.join(run, "spec", "staircase", corner, "post.log")
        if not os.path.isfile(path):
            raise SystemExit(f"plots: no {path}")
        levels, errors = [], []
        for line in open(path):
            match = LEVEL.match(line)
            if match:
                levels.append(int(match[1]) + 0.12 * (offset - 2))
                errors.append(int(match[2]) - int(match[3]))
        if len(levels) != 20:
            raise SystemExit(f"plots: {path} has {len(levels)} levels, not 20")
        axes.plot(levels, errors, "o", markersize=4, label=LABELS.get(corner, corner))
    axes.axhspan(-1, 1, color="0.9", zorder=0)
    axes.set_xlabel("staircase level")
    axes.set_ylabel("code - ideal (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.set_xticks(range(0, 20, 2))
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    axes.set_title("Converter staircase, stage 1 extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "staircase.png"), dpi=80)
    print(f"plots: wrote {os.path.join(out, 'staircase.png')}")


def settling(run, out):
    path = os.path.join(run, "spec", "settling", "ss_cold", "settling.txt")
    data = read_wrdata(path, ["r1", "phi2", "phi2e", "vdd"])
    half = data["vdd"][0] / 2
    starts, _ = crossings(data["time"], data["phi2"], half)
    _, samples = crossings(data["time"], data["phi2e"], EDGE_START * 2 * half)
    figure, axes = plt.subplots(figsize=(6, 3))

    # Plot every conversion that the settling figures read against its final value
    for number in CONVERSIONS:
        start = starts[number - 1]
        stop = next(moment for moment in samples if moment > start)
        first = bisect.bisect_left(data["time"], start)
        last = bisect.bisect_right(data["time"], stop)
        times = data["time"][first:last]
        final = data["r1"][last - 1]
        error = [1000 * (value - final) for value in data["r1"][first:last]]
        axes.plot([1e9 * (moment - start) for moment in times], error,
                  label=f"residue {final:.2f} V")
    axes.axhspan(-1.2, 1.2, color="0.9", zorder=0)
    axes.axvline(40, color="0.5", linestyle=":")
    axes.set_xlabel("time into amplification (ns)")
    axes.set_ylabel("residue - final (mV)")
    axes.set_ylim(-5, 5)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title("Stage-1 residue at ss_cold, stage 1 extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "settling.png"), dpi=80)
    print(f"plots: wrote {os.path.join(out, 'settling.png')}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run.")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/thrush_ring")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    staircase(args.run, args.out)
    settling(args.run, args.out)


if __name__ == "__main__":
    main()
