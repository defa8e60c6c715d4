#!/usr/bin/env python3
import csv
import math
import os
import re
import sys
import tomllib

USAGE = 'usage: datasheet_tables.py SPEC_FOLDER "RUN" > doc/datasheet_tables.rst'
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

WHOLE = "extracted core; ikalna_att, ikalna_cmp and kit cells from schematics"
SOURCE = {
    "sparam": WHOLE, "noise": WHOLE, "power": WHOLE, "pdown": WHOLE, "detector": WHOLE,
    "supply_ripple": WHOLE, "testgain": WHOLE, "sequence": WHOLE + ", ikalna_seq in Icarus",
    "att": "schematic (ikalna_att); the gated isolation with the whole top, extracted core",
    "offset": "schematic (ikalna_cmp) behind the extracted detector at zero input",
    "model": "model, parameters from block runs on the extracted core, against the extracted core",
    "logic": "RTL and model in Icarus",
    "flow": "routed ikalna_seq (OpenROAD, sky130hd)",
}


class TableError(Exception):
    pass


def rows_of(config):
    rows, seen, pending = [], set(), set()
    paths = [config]
    while paths:
        path = paths.pop(0)
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            paths.append(data["include"])
        for row in data.get("spec", []):
            if row["name"] in seen:
                raise TableError(f"row {row['name']} defined twice")
            seen.add(row["name"])
            rows.append(row)
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            key = line.split()[0] if line.strip() else ""
            if key.startswith("ikalna:spec:"):
                pending.add(key.split(":")[2])
    return rows, pending


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            corner = record["where"].split(",")[0].strip()
            if corner not in CORNERS:
                raise TableError(f"{path}: unknown corner in '{record['where']}'")
            try:
                values[(record["row"], corner)] = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: value '{record['value']}' of {record['row']} is not a number")
    return values


def cell(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e4:
        return f"{int(value)}"
    return f"{value:#.4g}".rstrip(".")


def table(rows, pending, values, run):
    lines = [f".. list-table:: Every row at every corner ({run})", "   :header-rows: 1", "",
             "   * - row", "     - limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - source", "     - status"]
    for row in rows:
        name = row["name"]
        measured = {corner: values.get((name, corner)) for corner in CORNERS}
        # a mismatch row with no corners of its own is sampled at typical
        corners = row.get("corners", ["tt"] if "samples" in row else CORNERS)
        missing = [corner for corner in corners if measured[corner] is None]
        if missing and name not in pending:
            raise TableError(f"row {name} has no value at {', '.join(missing)}")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCE:
            raise TableError(f"no source named for bench {bench}")
        if name in pending:
            status = "pending"
        elif row.get("stretch"):
            status = "stretch"
        else:
            status = "met"
        about = row.get("about", name)
        if "samples" in row:
            about += f" ({row.get('statistic', 'every')} of {row['samples']} samples)"
        lines += [f"   * - {about}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell(measured[corner])}" for corner in CORNERS]
        lines += [f"     - {SOURCE[bench]}", f"     - {status}"]
    return "\n".join(lines) + "\n"


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def printed(path):
    """The 'name = value' figures that a command bench printed."""
    if not os.path.isfile(path):
        raise TableError(f"no log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: figure {match.group(1)} is not a number")
    return figures


def pick(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise TableError(f"{where} printed no {name}")
    return figures[name]


def simple_table(caption, header, lines):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for index, line in enumerate([header] + lines):
        text += [f"   * - {line[0]}"] + [f"     - {item}" for item in line[1:]]
    return "\n".join(text) + "\n"


def model_table(spec, values, run):
    header = ["corner", "S21, model (dB)", "S21, transistors (dB)", "model less transistors (dB)",
              "NF, model (dB)", "NF, transistors (dB)", "detector at -19 dBm, model (mV)",
              "detector at -19 dBm, transistors (mV)", "input P1dB, model (dBm)", "IIP3, model (dBm)"]
    lines = []
    for corner in CORNERS:
        where = f"model at {corner}"
        figures = printed(os.path.join(spec, "model", corner, "command.log"))
        lines.append([corner] + [cell(pick(figures, name, where)) for name in
                                 ("s21_model_db", "s21_transistor_db", "s21_error_db", "nf_model_db")]
                     + [cell(values.get(("nf", corner))), cell(pick(figures, "det_model_mv", where)),
                        cell(values.get(("detector", corner)))]
                     + [cell(pick(figures, name, where)) for name in ("p1db_dbm", "iip3_dbm")])
    return simple_table(f"The model against the transistors ({run})", header, lines)


def tester_table(spec, run):
    header = ["corner", "15 dB step loss (dB)", "25 dB step loss (dB)", "vrep at zero input (V)",
              "detector load (kohm)", "detector branch current (uA)"]
    lines, laws = [], {}
    for corner in CORNERS:
        where = f"testgain at {corner}"
        figures = printed(os.path.join(spec, "testgain", corner, "command.log"))
        lines.append([corner] + [cell(pick(figures, name, where)) for name in
                                 ("loss_hi_db", "loss_lo_db", "vrep_zero_v", "det_load_kohm", "det_branch_ua")])
        path = os.path.join(spec, "testgain", corner, "law.txt")
        if not os.path.isfile(path):
            raise TableError(f"no law table {path}")
        with open(path) as handle:
            records = [line.split() for line in handle if line.strip()]
        if not records or records[0] != ["p_rfout_dbm", "level_mv"] or len(records) < 3:
            raise TableError(f"{path}: not a law table")
        try:
            laws[corner] = [(float(power), float(level)) for power, level in records[1:]]
        except ValueError:
            raise TableError(f"{path}: unparsed line")
    text = simple_table(f"Step losses, the zero-input replica level and the detector's bias ({run})", header, lines)
    count = len(laws["tt"])
    if any(len(law) != count for law in laws.values()):
        raise TableError("the corners' laws have different lengths")
    header = []
    for corner in CORNERS:
        header += [f"{corner} rfout (dBm)", f"{corner} level (mV)"]
    lines = [[cell(value) for corner in CORNERS for value in laws[corner][index]] for index in range(count)]
    return text + "\n" + simple_table(f"Detector law, vrep - vdet above the zero reading ({run})",
                                      header, lines)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        rows, pending = rows_of(os.path.join("signoff", "ikalna.toml"))
        values = read_values(os.path.join(spec, "values.csv"))
        print(f".. generated by tools/datasheet_tables.py from the sign-off run {run}; do not edit by hand\n")
        print(table(rows, pending, values, run))
        print(model_table(spec, values, run))
        print(tester_table(spec, run), end="")
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
