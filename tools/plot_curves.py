#!/usr/bin/env python3
"""Datasheet curves from the data that one sign-off run of signoff/ikalna.toml
leaves behind: S21 and S11, noise figure, and the detector law at each corner.

    plot_curves.py [SPEC_FOLDER] [--out doc/img]

SPEC_FOLDER defaults to build/signoff/ikalna/spec. A corner's missing file stops
the script, so a plot never shows fewer corners than the run had.
"""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "meas"))
from rf import BOLTZMANN, R_SOURCE, T0, DataError, complex_column, db, read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
STYLE = {"tt": ("black", "-"), "ss_hot": ("#d62728", "-"), "ss_cold": ("#1f77b4", "-"),
         "ff_hot": ("#d62728", "--"), "ff_cold": ("#1f77b4", "--")}
SIZE = (6.4, 3.6)
DPI = 90


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, axes, path):
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def sparameters(spec, out):
    fig, axes = figure("S21 and S11, normal operation", "frequency (GHz)", "dB")
    for corner in CORNERS:
        columns = read_table(os.path.join(spec, "sparam", corner, "sparam_wide.txt"))
        frequency = [f / 1e9 for f in columns["frequency"]]
        colour, line = STYLE[corner]
        axes.plot(frequency, [db(v) for v in complex_column(columns, "s21")], color=colour,
                  linestyle=line, label=f"S21 {corner}")
        axes.plot(frequency, [db(v) for v in complex_column(columns, "s11")], color=colour,
                  linestyle=line, alpha=0.45)
    axes.set_xscale("log")
    axes.set_ylim(-40, 25)
    axes.axvspan(2.40, 2.48, color="#2ca02c", alpha=0.15)
    axes.text(0.12, -36, "faint lines: S11", fontsize=8)
    save(fig, axes, os.path.join(out, "ikalna_sparam.png"))


def noise(spec, out):
    fig, axes = figure("noise figure", "frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        columns = read_table(os.path.join(spec, "noise", corner, "noise.txt"))
        if "inoise" not in columns:
            raise DataError(f"no inoise column at {corner}")
        values = [10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * R_SOURCE))
                  for density in columns["inoise"]]
        if len(values) < 3:
            raise DataError(f"the noise sweep at {corner} has {len(values)} points; it needs a wide sweep")
        colour, line = STYLE[corner]
        axes.plot([f / 1e9 for f in columns["frequency"]], values, color=colour, linestyle=line, label=corner)
    axes.axvspan(2.40, 2.48, color="#2ca02c", alpha=0.15)
    save(fig, axes, os.path.join(out, "ikalna_nf.png"))


def law(spec, out):
    fig, axes = figure("detector law, vrep - vdet above the zero reading", "power into the rfout load (dBm)",
                       "level (mV)")
    for corner in CORNERS:
        path = os.path.join(spec, "testgain", corner, "law.txt")
        if not os.path.isfile(path):
            raise DataError(f"no law table {path}")
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
        if lines[0] != ["p_rfout_dbm", "level_mv"] or len(lines) < 3:
            raise DataError(f"{path}: not a law table")
        try:
            points = [(float(power), float(level)) for power, level in lines[1:]]
        except ValueError:
            raise DataError(f"{path}: unparsed line")
        colour, line = STYLE[corner]
        axes.plot([p for p, _ in points], [v for _, v in points], color=colour, linestyle=line,
                  marker=".", label=corner)
    axes.set_yscale("log")
    axes.axhline(60, color="gray", linewidth=0.8)
    axes.axvline(-19, color="gray", linewidth=0.8)
    save(fig, axes, os.path.join(out, "ikalna_law.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default=os.path.join("build", "signoff", "ikalna", "spec"))
    parser.add_argument("--out", default=os.path.join("doc", "img"))
    args = parser.parse_args()
    try:
        sparameters(args.spec, args.out)
        noise(args.spec, args.out)
        law(args.spec, args.out)
    except (DataError, OSError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
