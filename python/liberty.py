# ------------------------------------------------------------------------------
# liberty.py  pin capacitances and delay tables from Liberty
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+')


@dataclass
class Group:
    kind:       str
    name:       str
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    return TOKEN.findall(text)


def _unquote(word):
    return word[1:-1] if len(word) > 1 and word[0] == word[-1] == '"' else word


def _arguments(tokens, position):
    values = []
    while tokens[position] != ")":
        if tokens[position] != ",":
            values.append(_unquote(tokens[position]))
        position += 1
    return values, position + 1


def _body(tokens, position, group):
    while position < len(tokens):
        word = tokens[position]
        if word == "}":
            return position + 1
        if tokens[position + 1] == ":":
            end = position + 2
            while tokens[end] not in (";", "}"):
                end += 1
            group.attributes[word] = " ".join(_unquote(t) for t in tokens[position + 2:end])
            position = end + (tokens[end] == ";")
        elif tokens[position + 1] == "(":
            values, position = _arguments(tokens, position + 2)
            if position < len(tokens) and tokens[position] == "{":
                child = Group(word, values[0] if values else "")
                position = _body(tokens, position + 1, child)
                group.groups.append(child)
            else:
                group.complex[word] = values
                position += position < len(tokens) and tokens[position] == ";"
        else:
            raise ValueError(f"unexpected Liberty token {word!r}")
    raise ValueError("Liberty text ends inside a group")


def parse(text):
    tokens = _tokens(text)
    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise ValueError("not a Liberty library")
    values, position = _arguments(tokens, 2)
    if position >= len(tokens) or tokens[position] != "{":
        raise ValueError("Liberty library has no body")
    library = Group("library", values[0] if values else "")
    _body(tokens, position + 1, library)
    return Library(library)


def read(path):
    with open(path) as handle:
        return parse(handle.read())


# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

def _numbers(values):
    return np.array([float(word) for value in values for word in value.split(",") if word.strip()])


class Library:

    def __init__(self, group):
        self.group = group
        self.templates = {template.name: template for template in group.children("lu_table_template")}
        self.cells = {cell.name: cell for cell in group.children("cell")}

    def cell(self, name):
        if name not in self.cells:
            raise ValueError(f"cell {name} is not in the Liberty")
        return self.cells[name]

    def pin(self, cell, name):
        for pin in self.cell(cell).children("pin"):
            if pin.name == name:
                return pin
        raise ValueError(f"pin {name} is not on {cell} in the Liberty")

    def direction(self, cell, pin):
        return self.pin(cell, pin).attributes.get("direction", "")

    def capacitance(self, cell, pin):
        """Input capacitance in pF."""
        value = self.pin(cell, pin).attributes.get("capacitance")
        if value is None:
            raise ValueError(f"{cell}.{pin} has no capacitance in the Liberty")
        return float(value)

    def arcs(self, cell, pin, related):
        """Timing groups of output pin from related pin."""
        return [timing for timing in self.pin(cell, pin).children("timing")
                if timing.attributes.get("related_pin") == related]

    def table(self, timing, kind, slew, load):
        """Value of a delay or transition table at input slew (ns) and load (pF)."""
        tables = timing.children(kind)
        if not tables:
            return None
        table = tables[0]
        template = self.templates.get(table.name, Group("", ""))
        indices = {}
        for number in ("1", "2"):
            values = table.complex.get(f"index_{number}", template.complex.get(f"index_{number}"))
            variable = template.attributes.get(f"variable_{number}",
                                               ("input_net_transition", "total_output_net_capacitance")[int(number) - 1])
            if values is not None:
                indices[variable] = _numbers(values)
        values = _numbers(table.complex.get("values", []))
        slews = indices.get("input_net_transition")
        loads = indices.get("total_output_net_capacitance")
        if slews is None or loads is None or values.size != slews.size * loads.size:
            raise ValueError(f"{kind} table of {table.name} is not a slew by load grid")
        for axis, value, what in ((slews, slew, "slew"), (loads, load, "load")):
            if not axis[0] <= value <= axis[-1]:
                raise ValueError(f"{what} {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
        grid = values.reshape(slews.size, loads.size)
        if list(indices) and list(indices)[0] == "total_output_net_capacitance":
            grid = values.reshape(loads.size, slews.size).T
        row = np.array([np.interp(load, loads, line) for line in grid])
        return float(np.interp(slew, slews, row))
