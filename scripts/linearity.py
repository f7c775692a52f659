#!/usr/bin/env python3
# Model linearity and spectra at each corner

import argparse
import math
import os
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_run  # noqa: E402
import spectrum  # noqa: E402
from staircase_codes import InputError  # noqa: E402

CODES = 256
HISTOGRAM_POINTS = 1 << 16
HISTOGRAM_BIN = 4099
SPECTRUM_POINTS = 1024
FREQUENCY_BINS = [3, 51, 101, 201, 301, 401, 511]
AMPLITUDES_DBFS = [-0.5, -1, -3, -6, -10, -20, -40]

# The histogram sine overdrives the range by 2 %, so that every code is crossed
HISTOGRAM_AMPLITUDE = 1.02 * model_run.FULL_SCALE / 2


def sine(points, signal_bin, amplitude, phase=0.3):
    return [model_run.MIDSCALE + amplitude * math.sin(2 * math.pi * signal_bin * n / points + phase)
            for n in range(points)]


def dnl_inl(codes):
    """DNL and INL in LSB of codes 1 to 254 from the histogram of an overdriven sine. Each
    code edge lies at -cos(pi H / N) on the sine's scale, where H counts the samples below it,
    so the sine's own amplitude and offset drop out when the code widths are taken against
    their mean."""
    counts = [0] * CODES
    for code in codes:
        if not 0 <= code < CODES:
            raise InputError(f"code {code} is not an 8-bit code")
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise InputError("the sine does not reach both end codes, so it does not overdrive the range")
    below, edges = 0, []
    for code in range(1, CODES):
        below += counts[code - 1]
        edges.append(-math.cos(math.pi * below / len(codes)))
    widths = [high - low for low, high in zip(edges, edges[1:])]
    mean = sum(widths) / len(widths)
    dnl = [width / mean - 1 for width in widths]
    inl, total = [], 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return dnl, inl


def end_point(inl):
    """INL less the straight line through its first and last code."""
    if len(inl) < 2:
        raise InputError("an end-point line needs two codes")
    first, last = inl[0], inl[-1]
    return [value - first - (last - first) * index / (len(inl) - 1) for index, value in enumerate(inl)]


def run_corner(corner, parameters, folder):
    """Histogram, frequency and amplitude sweeps of the model at one corner."""
    print(f"linearity: {corner}, parameters from {parameters}", flush=True)
    result = {"corner": corner}
    codes_file = model_run.convert(folder, sine(HISTOGRAM_POINTS, HISTOGRAM_BIN, HISTOGRAM_AMPLITUDE),
                                   parameters, "histogram")
    _, codes = spectrum.read_codes(codes_file)
    result["dnl"], inl = dnl_inl(codes)
    result["inl"] = end_point(inl)

    amplitude = model_run.FULL_SCALE / 2 * 10 ** (-0.5 / 20)
    result["frequency"] = []
    for signal_bin in FREQUENCY_BINS:
        codes_file = model_run.convert(folder, sine(SPECTRUM_POINTS, signal_bin, amplitude), parameters,
                                       f"frequency_{signal_bin}")
        _, codes = spectrum.read_codes(codes_file)
        result["frequency"].append((signal_bin, spectrum.figures(codes, signal_bin)))
    result["amplitude"] = []
    for level in AMPLITUDES_DBFS:
        amplitude = model_run.FULL_SCALE / 2 * 10 ** (level / 20)
        codes_file = model_run.convert(folder, sine(SPECTRUM_POINTS, 511, amplitude), parameters,
                                       f"amplitude_{abs(level)}")
        _, codes = spectrum.read_codes(codes_file)
        result["amplitude"].append((level, spectrum.figures(codes, 511)))
        if level == -0.5:
            result["spectrum_codes"] = codes
    return result


def record(results, misses, run, path):
    """The linearity record in reStructuredText."""
    lines = ["Model linearity", "===============", ""]
    lines += textwrap.wrap(
             f"These figures come from the real-number model, with parameters characterised at "
             f"each corner by the model bench ({run}). They are not from the transistors. The "
             f"histogram holds {HISTOGRAM_POINTS} conversions of a sine that overdrives the "
             f"range by 2 %, at bin {HISTOGRAM_BIN} of {HISTOGRAM_POINTS}, and the spectra are "
             f"coherent {SPECTRUM_POINTS}-point records at 5 MS/s. DNL and INL leave out codes 0 "
             f"and 255. The code edges come from the cumulative histogram, so DNL is against the "
             f"mean code width and INL against the straight line through the first and last "
             f"inner code (end-point INL). Both leave out the converter's offset and gain "
             f"error.".replace(" %", "\u00a0%"), 92)
    lines = [line.replace("\u00a0", " ") for line in lines]
    lines += ["", "Linearity", "---------", "",
             "========== ============ ============ ============ ============",
             "Corner     DNL min      DNL max      INL min      INL max",
             "========== ============ ============ ============ ============"]
    for result in results:
        lines.append(f"{result['corner']:<10} {min(result['dnl']):>+12.3f} {max(result['dnl']):>+12.3f} "
                     f"{min(result['inl']):>+12.3f} {max(result['inl']):>+12.3f}")
    lines += ["========== ============ ============ ============ ============", "",
              "SNDR against input frequency", "----------------------------", "",
              "The sine is 0.5 dB below full scale. Figures are SNDR in dB.", ""]
    header = "========== " + " ".join("=========" for _ in FREQUENCY_BINS)
    lines += [header, "Input MHz  " + " ".join(f"{5 * b / SPECTRUM_POINTS:<9.3f}" for b in FREQUENCY_BINS),
              header]
    for result in results:
        lines.append(f"{result['corner']:<10} " + " ".join(f"{figures['sndr_db']:<9.2f}"
                                                         for _, figures in result["frequency"]))
    lines += [header, "", "SNDR against input amplitude", "----------------------------", "",
              f"The input is at bin 511 ({5 * 511 / SPECTRUM_POINTS:.3f} MHz). Figures are SNDR in dB.", ""]
    header = "========== " + " ".join("=========" for _ in AMPLITUDES_DBFS)
    lines += [header, "dBFS       " + " ".join(f"{level:<9g}" for level in AMPLITUDES_DBFS), header]
    for result in results:
        lines.append(f"{result['corner']:<10} " + " ".join(f"{figures['sndr_db']:<9.2f}"
                                                         for _, figures in result["amplitude"]))
    lines += [header, ""]
    if misses:
        lines += ["Corners not run", "---------------", ""]
        lines += [f"- {corner}: {reason}." for corner, reason in misses] + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"linearity: record written to {path}")


def plot(result, folder):
    """Spectrum and DNL/INL plots of one corner for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = result["spectrum_codes"]
    mean = sum(codes) / len(codes)
    power = [abs(value) ** 2 for value in spectrum.transform([code - mean for code in codes])[:SPECTRUM_POINTS // 2 + 1]]
    peak = max(power)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot([5 * k / SPECTRUM_POINTS for k in range(1, len(power))],
              [10 * math.log10(max(value, 1e-20) / peak) for value in power[1:]], linewidth=0.7)
    sndr = dict(result["amplitude"])[-0.5]["sndr_db"]
    axes.set_title(f"Model spectrum, {result['corner']}, -0.5 dBFS at 2.495 MHz, SNDR {sndr:.1f} dB",
                   fontsize=9)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-110, 5)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_spectrum.png"), dpi=80)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(range(1, CODES - 1), result["dnl"], linewidth=0.7)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(range(1, CODES - 1), result["inl"], linewidth=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model DNL and INL, {result['corner']}, {HISTOGRAM_POINTS}-sample sine histogram",
                  fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_dnl_inl.png"), dpi=80)
    print(f"linearity: plots written to {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, INL and SNDR sweeps of the model.")
    parser.add_argument("--runs", default="build/model-corners/spec/model",
                        help="folder of the model bench runs, a subfolder per corner")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--run", required=True, help="words that name the run, for the record")
    parser.add_argument("--record", default="doc/linearity.rst")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)

    # Keep a corner whose characterisation failed in the record as a miss
    results, misses = [], []
    for corner in args.corners.split(","):
        parameters = os.path.join(args.runs, corner, "thrush_ring_model.txt")
        try:
            if not os.path.isfile(parameters):
                raise InputError(f"no model parameters {parameters}, so the model bench failed there")
            results.append(run_corner(corner, parameters, os.path.join("build", "linearity", corner)))
        except InputError as error:
            print(f"linearity: {corner}: {error}")
            misses.append((corner, str(error)))
    if not results:
        sys.exit("linearity: no corner could be run")
    record(results, misses, args.run, args.record)
    plot(results[0], args.plots)
    if misses:
        sys.exit(f"linearity: {len(misses)} corners missed, see {args.record}")

if __name__ == "__main__":
    main()
