import bisect
import math
import os
import re
import subprocess

ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix"
                        r"|no such vector|could not find|unknown subckt|cannot open|unable to open"
                        r"|mismatched xspice/co-simulator|measure .* failed|out of interval", re.IGNORECASE)
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def parse_values(lines, prefix, where="deck"):
    """'PREFIX NAME NUMBER...' lines by name; a repeated name or a word in place of a number fails."""
    values = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != prefix:
            continue
        if len(fields) < 3:
            raise SpiceError(f"{where}: no value in '{line.strip()}'")
        try:
            numbers = [float(field) for field in fields[2:]]
        except ValueError:
            raise SpiceError(f"{where}: unreadable value line '{line.strip()}'")
        if not all(math.isfinite(number) for number in numbers):
            raise SpiceError(f"{where}: nan or inf in '{line.strip()}'")
        if fields[1] in values:
            raise SpiceError(f"{where}: {fields[1]} given twice")
        values[fields[1]] = numbers
    return values


def run(folder, name, text, prefix, expect=()):
    """Writes NAME.sp into folder, runs it there and returns its echoed values."""
    if not ONE_THREAD.search(text):
        raise SpiceError(f"{name}: the deck does not set num_threads=1")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if status != 0 or errors:
        raise SpiceError(f"{name}: ngspice failed (status {status}): {'; '.join(errors[:3])}; see {log_path}")
    values = parse_values(lines, prefix, name)
    missing = [key for key in expect if key not in values]
    if missing:
        raise SpiceError(f"{name}: no value for {', '.join(missing)}; see {log_path}")
    return values


def read_columns(path, names, header=False, least=5):
    """wrdata with wr_singlescale: the scale, then one column for each name. With header, the
    first line must name them as wr_vecnames writes it."""
    if not os.path.isfile(path):
        raise SpiceError(f"no data file {path}")
    columns = [[] for _ in range(len(names) + 1)]
    with open(path) as handle:
        if header:
            head = handle.readline().split()
            if head[1:] != list(names):
                raise SpiceError(f"{path}: columns {' '.join(head[1:4])}... are not {' '.join(names[:3])}...")
        for number, line in enumerate(handle, start=2 if header else 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise SpiceError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in row):
                raise SpiceError(f"{path}:{number}: nan or inf")
            for column, value in zip(columns, row):
                column.append(value)
    if len(columns[0]) < least:
        raise SpiceError(f"{path} holds {len(columns[0])} rows")
    return dict(zip(["scale"] + list(names), columns))


def window_mean(time, values, start, stop, least=4):
    """Trapezoid average over [start, stop], interpolated at both ends; least is the number of
    points that must lie inside."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SpiceError(f"window {start:g} to {stop:g} s lies outside the run")

    def at(moment):
        index = min(max(bisect.bisect_right(time, moment), 1), len(time) - 1)
        low, high = time[index - 1], time[index]
        share = (moment - low) / (high - low) if high > low else 0.0
        return values[index - 1] + share * (values[index] - values[index - 1])

    inside = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    if len(inside) < least:
        raise SpiceError(f"window {start:g} to {stop:g} s holds too few points")
    edges = [(start, at(start))] + [(time[k], values[k]) for k in inside] + [(stop, at(stop))]
    total = sum(0.5 * (a + b) * (tb - ta) for (ta, a), (tb, b) in zip(edges, edges[1:]))
    return total / (stop - start)
