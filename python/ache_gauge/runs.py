# ------------------------------------------------------------------------------
# runs.py  run folders that signoff leaves behind
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .table import MeasureError, read_text

DECK_NAME    = "run.sp"
CELLS_NAME   = "cells.spice"
POST_LOG     = "post.log"
CORNER_LINE  = re.compile(r"^\*\s*run at\s+([A-Za-z0-9_]+),\s*([-+0-9.eE]+)\s*V,\s*([-+0-9.eE]+)\s*C(,.*)?$")
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_NAME  = re.compile(r"^(.+)_sample_([0-9]+)$")


@dataclass
class Run:
    folder: Path
    corner: str
    vdd:    float
    temp:   float
    sample: int | None
    view:   str


# ------------------------------------------------------------------------------
# One run folder
# ------------------------------------------------------------------------------

def _first_line(path):
    lines = read_text(path).splitlines()
    return lines[0] if lines else ""


def netlist_view(folder):
    """Extracted or schematic, as signoff labels the slice in the run's cells."""
    path = Path(folder) / CELLS_NAME
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    if any(re.match(r"^\*\s*slice,\s*extracted\b", line) for line in lines):
        return "extracted slice"
    if any(re.match(r"^\.subckt\s+slice\s", line, re.IGNORECASE) for line in lines):
        return "schematic slice"
    return "schematic"


def read_run(folder):
    folder = Path(folder)
    line = _first_line(folder / DECK_NAME)
    match = CORNER_LINE.match(line)
    if not match:
        raise MeasureError(f"{folder / DECK_NAME}: first line {line!r} names no corner")
    # The line names the process, so the corner comes from the folder's name.
    named = SAMPLE_NAME.match(folder.name)
    return Run(folder=folder,
               corner=named.group(1) if named else folder.name,
               vdd=float(match.group(2)),
               temp=float(match.group(3)),
               sample=int(named.group(2)) if named else None,
               view=netlist_view(folder))


def find_runs(paths, marker):
    """Run folders holding the file marker, under each path or at it."""
    folders = []
    for path in map(Path, paths):
        if (path / marker).is_file():
            folders.append(path)
            continue
        if not path.is_dir():
            raise MeasureError(f"{path} is not a folder")
        found = sorted(item.parent for item in path.rglob(marker))
        if not found:
            raise MeasureError(f"no {marker} under {path}")
        folders.extend(found)
    unique = list(dict.fromkeys(folder.resolve() for folder in folders))
    return [Path(folder) for folder in unique]


# ------------------------------------------------------------------------------
# Figures printed by a run
# ------------------------------------------------------------------------------

def read_figures(path):
    """Every 'name = number' line of a log; a repeated name keeps the last."""
    path = Path(path)
    text = read_text(path)

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {match.group(2)!r} "
                               f"is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path} line {number}: value is not finite")
        figures[match.group(1)] = value
    return figures


def figure_of(folder, name, log=POST_LOG):
    figures = read_figures(Path(folder) / log)
    if name not in figures:
        raise MeasureError(f"{Path(folder) / log} prints no {name}")
    return figures[name]


def spread(values):
    """Mean and sample standard deviation, as signoff states sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{values.size} values are too few for a sigma")
    return float(values.mean()), float(values.std(ddof=1))
