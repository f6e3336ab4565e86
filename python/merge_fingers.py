# ------------------------------------------------------------------------------
# merge_fingers.py  parallel transistor fingers of an extracted netlist merged
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merge(text):
    """Return the netlist with each set of parallel fingers as one device,
    and without the dummies whose four terminals are one net.

    Fingers are parallel when model, gate, bulk, size and the unordered pair
    of drain and source agree. The merged device carries m as the sum and the
    mean junction areas and perimeters, so ngspice sees the same total.
    """
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no .subckt")

    groups = {}
    order = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or not MOS.match(fields[5]):
            order.append(line)
            continue
        where = f"line {number}"
        name, drain, gate, source, bulk, model = fields[:6]
        # A device with all four terminals on one net carries no current and
        # no charge, yet costs a model evaluation at every iteration.
        if drain == gate == source == bulk:
            continue
        params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise NetlistError(f"{where}: parameter {field!r} has no value")
            key, text_value = field.split("=", 1)
            params[key.lower()] = text_value
        count = params.pop("m", "1")
        try:
            count = int(count)
        except ValueError:
            raise NetlistError(f"{where}: m={count!r} is not a whole number")
        areas = {key: value(params.pop(key, "0"), where) for key in JUNCTIONS}
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {name} has no {key}")
            value(params[key], where)
        if drain > source:
            drain, source = source, drain
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        key = (model.lower(), drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for junction in JUNCTIONS:
            group["sums"][junction] += count * areas[junction]

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, params = item
        group = groups[item]
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{key}={text_value}" for key, text_value in params]
        fields += [f"{junction}={group['sums'][junction] / group['count']:.6g}" for junction in JUNCTIONS]
        fields.append(f"m={group['count']}")
        merged.append(" ".join(fields))
    return "\n".join(merged) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel transistor fingers")
    parser.add_argument("extracted", help="netlist written by the extraction")
    parser.add_argument("output", help="merged netlist")
    args = parser.parse_args(argv)

    source = Path(args.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source} does not exist")
        text = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel fingers merged, written by python/merge_fingers.py\n"
    Path(args.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
