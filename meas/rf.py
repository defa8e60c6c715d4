#!/usr/bin/env python3
import math
import os
import sys

F_CENTER = 2.44e9
BAND = (2.40e9, 2.48e9)
STABILITY = (0.1e9, 10e9)
BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
USAGE = """usage: rf.py sparam [WIDE BAND DRAIN]
       rf.py noise [FILE]
files default to sparam_wide.txt, sparam_band.txt, sparam_drain.txt and noise.txt in $SIGNOFF_DIR"""


class DataError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path} holds no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(fields)}")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise DataError(f"{path}:{number}: nan or inf")
        rows.append(values)
    columns = {name: [row[i] for row in rows] for i, name in enumerate(names)}
    frequency = columns.get("frequency")
    if frequency is None:
        raise DataError(f"{path} has no frequency column")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise DataError(f"{path}: frequency does not rise")
    return columns


def complex_column(columns, name):
    try:
        return [complex(r, i) for r, i in zip(columns[f"re_{name}"], columns[f"im_{name}"])]
    except KeyError:
        raise DataError(f"no columns re_{name} and im_{name}")


def at_frequency(frequency, values, target):
    """Linear interpolation; the target must lie inside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        raise DataError(f"{target:g} Hz lies outside the sweep")
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= target <= high:
            share = (target - low) / (high - low)
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def within(frequency, values, span):
    picked = [v for f, v in zip(frequency, values) if span[0] * (1 - 1e-9) <= f <= span[1] * (1 + 1e-9)]
    if not picked:
        raise DataError(f"no point between {span[0]:g} and {span[1]:g} Hz")
    if frequency[0] > span[0] * (1 + 1e-9) or frequency[-1] < span[1] * (1 - 1e-9):
        raise DataError(f"the sweep does not cover {span[0]:g} to {span[1]:g} Hz")
    return picked


def db(value):
    return 20 * math.log10(max(abs(value), 1e-15))


def stability(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def sparameters(columns):
    return [complex_column(columns, name) for name in ("s11", "s12", "s21", "s22")]


def sparam_figures(wide, band, drain):
    """Stability over the wide sweep, match and gain over the band sweep. The
    drain load is the parallel resistance 1/Re(1/Zd) at the drain."""
    frequency = wide["frequency"]
    pairs = [stability(*values) for values in zip(*sparameters(wide))]
    figures = {
        "k_min": min(within(frequency, [k for k, _ in pairs], STABILITY)),
        "delta_max": max(within(frequency, [d for _, d in pairs], STABILITY)),
    }
    frequency = band["frequency"]
    s11, _, s21, s22 = sparameters(band)
    figures["s21_db"] = at_frequency(frequency, [db(v) for v in s21], F_CENTER)
    figures["s11_db"] = max(within(frequency, [db(v) for v in s11], BAND))
    figures["s22_db"] = at_frequency(frequency, [db(v) for v in s22], F_CENTER)
    impedance = complex_column(drain, "zd")
    conductance = [(1 / z).real if z != 0 else 0.0 for z in impedance]
    if any(g <= 0 for g in conductance):
        raise DataError("drain impedance has no positive real part")
    figures["rd_ohm"] = 1 / at_frequency(drain["frequency"], conductance, F_CENTER)
    return figures


def noise_figures(columns):
    """The bench makes the source resistor and the load noiseless, so the
    input-referred noise is the amplifier's own, and the source's 290 K is
    added here. An instance temperature on the source would be simpler, but
    ngspice 45 takes the noise of a resistor with temp= at 27 K too hot."""
    if "inoise" not in columns:
        raise DataError("no inoise column")
    density = at_frequency(columns["frequency"], columns["inoise"], F_CENTER)
    if density <= 0:
        raise DataError("input noise is not positive")
    factor = 1 + density ** 2 / (4 * BOLTZMANN * T0 * R_SOURCE)
    return {"nf_db": 10 * math.log10(factor)}


def main(argv):
    if len(argv) < 2 or argv[1] not in ("sparam", "noise"):
        print(USAGE, file=sys.stderr)
        return 2
    kind = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if kind == "sparam":
            parts = ("wide", "band", "drain")
            paths = argv[2:5] if len(argv) > 4 else [os.path.join(folder, f"sparam_{part}.txt") for part in parts]
            figures = sparam_figures(*(read_table(path) for path in paths))
        else:
            path = argv[2] if len(argv) > 2 else os.path.join(folder, "noise.txt")
            figures = noise_figures(read_table(path))
    except DataError as error:
        print(f"rf.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
