# ------------------------------------------------------------------------------
# crossings_table.py  crossing results as a datasheet table
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise TableError(f"{path}: header is {reader.fieldnames}, not {list(COLUMNS)}")
        entries = []
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise TableError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {line['value']!r} is not finite")
            entries.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    if not entries:
        raise TableError(f"{path} holds no values")
    return entries


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def worst(values, limit_kind):
    return max(values) if limit_kind == "max" else min(values)


def build_table(entries, crossings, limits):
    seen = {(row, where) for row, where, *_ in entries}
    for row in limits:
        for where in crossings:
            if (row, where) not in seen:
                raise TableError(f"no value for {row} at {where}")

    cells = {}
    for row, where, value, unit, netlist in entries:
        if row in limits and where in crossings:
            cells.setdefault((row, where), []).append((value, unit, netlist))

    lines = []
    header = ["Row", "Limit"] + list(crossings)
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    for index, title in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + title)
    for row, (kind, bound) in limits.items():
        unit = cells[(row, crossings[0])][0][1]
        lines.append(f"   * - {row}")
        lines.append(f"     - {'at most' if kind == 'max' else 'at least'} {bound:g} {unit}")
        for where in crossings:
            found = cells[(row, where)]
            value = worst([item[0] for item in found], kind)
            met = value <= bound if kind == "max" else value >= bound
            lines.append(f"     - {value:.3g}{'' if met else ' (missed)'}")
    return "\n".join(lines) + "\n"


def parse_limit(text):
    try:
        name, kind, bound = text.split(":")
        if kind not in ("max", "min"):
            raise ValueError
        return name, (kind, float(bound))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not ROW:max:BOUND or ROW:min:BOUND")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings_table.py")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--crossings", required=True, help="crossing names, comma separated")
    parser.add_argument("--limit", type=parse_limit, action="append", required=True,
                        help="ROW:max:BOUND or ROW:min:BOUND, once for each row")
    arguments = parser.parse_args(argv)
    crossings = [name for name in arguments.crossings.split(",") if name]
    try:
        table = build_table(read_values(arguments.values), crossings, dict(arguments.limit))
    except TableError as error:
        print(f"crossings_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
