#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# verilog_to_spice.py  gate netlist to SPICE in the kit's pin order
# ------------------------------------------------------------------------------

# Yosys's write_spice orders pins as the Liberty does and drops VDD and VSS,
# while the kit's SPICE cells put the output first and end on VDD VSS, so the
# pin order is read from the kit's .subckt lines.

import argparse
import os
import re
import sys

DEFAULT_KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KEYWORDS    = {"input", "output", "inout", "wire", "assign", "module", "endmodule"}


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise ValueError(f"no .subckt line in {path}")
    return ports


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_netlist(text):
    name, ports, _, aliases, instances = parse_module(text)
    return name, ports, aliases, instances


def parse_module(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise ValueError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [net_name(p) for p in port_text.split(",") if p.strip()]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    directions = {}
    aliases    = []
    instances  = []
    for statement in statements:
        head = statement.split()[0]
        if head in ("input", "output", "inout"):
            if "[" in statement.split()[1]:
                raise ValueError(f"vector port left in netlist: {statement}")
            directions[net_name(statement.split()[-1])] = head
        elif head == "wire":
            continue
        elif head == "assign":
            left, right = statement[len("assign"):].split("=")
            aliases.append((net_name(left), right.strip()))
        else:
            match = re.match(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)\s*$", statement, re.S)
            if not match or head in KEYWORDS:
                raise ValueError(f"cannot parse statement: {statement[:60]}")
            cell, instance, pin_text = match.groups()
            pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pin_text))
            instances.append((cell, net_name(instance), pins))

    missing = [p for p in ports if p not in directions]
    if missing:
        raise ValueError(f"ports without direction: {missing}")
    return net_name(name), ports, directions, aliases, instances


# ------------------------------------------------------------------------------
# Net merging
# ------------------------------------------------------------------------------

def merge_aliases(ports, aliases):
    """Map every assigned net to one name, keeping port names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        if re.match(r"\d+'[bhd]", right):
            raise ValueError(f"constant assigned to {left}; map constants to tie cells first")
        a, b = find(left), find(net_name(right))
        if a == b:
            continue
        if a in ports and b in ports:
            raise ValueError(f"ports {a} and {b} are shorted; insert a buffer first")
        if a in ports:
            a, b = b, a
        parent[a] = b
    return find


# ------------------------------------------------------------------------------
# SPICE writer
# ------------------------------------------------------------------------------

def wrap(words, width=78):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def to_spice(text, kit_ports, supplies=("VDD", "VSS"), source="netlist"):
    name, ports, aliases, instances = parse_netlist(text)
    find = merge_aliases(ports, aliases)

    lines = [f"* {name}.spice  gate netlist from {source}",
             wrap([".subckt", name, *supplies, *ports])]
    for cell, instance, pins in instances:
        if cell not in kit_ports:
            raise ValueError(f"cell {cell} of {instance} is not in the kit netlist")
        unknown = set(pins) - set(kit_ports[cell])
        if unknown:
            raise ValueError(f"{instance}: pins {sorted(unknown)} are not on {cell}")
        nodes = []
        for pin in kit_ports[cell]:
            if pin in supplies:
                nodes.append(pin)
            elif pins.get(pin, ""):
                if re.match(r"\d+'[bhd]", pins[pin]):
                    raise ValueError(f"{instance}.{pin} is tied to a constant; map to tie cells first")
                nodes.append(find(net_name(pins[pin])))
            else:
                nodes.append(f"nc_{instance.strip('_')}_{pin}")
        lines.append(wrap([f"X{instance}", *nodes, cell]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gate netlist to SPICE in the kit's pin order")
    parser.add_argument("verilog", help="flat gate-level netlist from Yosys")
    parser.add_argument("spice", help="output SPICE file")
    parser.add_argument("--kit", help="kit standard-cell SPICE netlist "
                        "(default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit is not given")
        kit = os.path.join(os.environ["PDK_ROOT"], DEFAULT_KIT)

    with open(args.verilog) as handle:
        text = handle.read()
    spice = to_spice(text, read_kit_ports(kit), source=os.path.basename(args.verilog))
    with open(args.spice, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        sys.exit(1)
