# ------------------------------------------------------------------------------
# noise.py  input-referred noise totals by block
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .table import MeasureError, read_text

TOTAL      = "inoise_total"
TOTAL_LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")
AGREEMENT  = 0.01
BLOCKS     = ("divider", "ladder", "comparator", "other")


# ------------------------------------------------------------------------------
# Integrated noise as ngspice prints it
# ------------------------------------------------------------------------------

def read_totals(path):
    """Every 'name = value' line of a noise2 print, in file order."""
    path = Path(path)
    text = read_text(path)

    totals = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = TOTAL_LINE.match(line)
        if not match:
            raise MeasureError(f"{path} line {number}: not a 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {match.group(2)!r} "
                               f"is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{path} line {number}: {value} is no rms noise")
        totals.append((match.group(1), value))
    if not totals:
        raise MeasureError(f"{path} is empty")
    return totals


# ngspice lists each device's total and then its sources under the same
# name with a suffix. Only the device totals are used, because the sources
# of OSDI devices in ngspice 45 do not add up to their device's total.
def device_totals(totals):
    names = dict(totals)
    if TOTAL not in names:
        raise MeasureError(f"no {TOTAL} in the noise totals")
    prefix = TOTAL + "_"
    entries = [(name[len(prefix):], value) for name, value in totals
               if name.startswith(prefix)]

    devices = {}
    for index, (name, value) in enumerate(entries):
        following = entries[index + 1][0] if index + 1 < len(entries) else ""
        if following.startswith(name + "_"):
            devices[name] = value
    if not devices:
        raise MeasureError("the noise totals list no device")

    total = names[TOTAL]
    summed = float(np.sqrt(sum(value ** 2 for value in devices.values())))
    if abs(summed - total) > AGREEMENT * total:
        raise MeasureError(f"device totals add up to {summed:.4g} V where "
                           f"{TOTAL} is {total:.4g} V")
    return total, devices


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
# A device name is its element letter and its instance path (n.xdiv.xrtop.nr1).
# Top-level elements such as rref have no path and count as other.

def block_of(device, comparator):
    path = device.split(".")
    if len(path) < 3:
        return "other"
    instance = path[1]
    if instance == "xdiv":
        return "divider"
    if instance == "xfoot" or re.fullmatch(r"xu[0-9]+", instance):
        return "ladder"
    if instance == comparator:
        return "comparator"
    return "other"


def blocks(devices, comparator):
    squares = dict.fromkeys(BLOCKS, 0.0)
    counts = dict.fromkeys(BLOCKS, 0)
    for device, value in devices.items():
        block = block_of(device, comparator)
        squares[block] += value ** 2
        counts[block] += 1
    missing = [block for block in BLOCKS[:3] if not counts[block]]
    if missing:
        raise MeasureError(f"no device of the {missing[0]} in the noise totals")
    return {block: float(np.sqrt(square)) for block, square in squares.items()}


def noise_figures(paths):
    """Figures in microvolts for each comparator given as {index: path}."""
    if not paths:
        raise MeasureError("no noise totals given")
    figures = {}
    worst = None
    for index, path in paths.items():
        total, devices = device_totals(read_totals(path))
        shares = blocks(devices, f"xc{index}")
        figures[f"input_noise{index}_uv"] = 1e6 * total
        for block in BLOCKS:
            figures[f"{block}_noise{index}_uv"] = 1e6 * shares[block]
        if worst is None or total > worst:
            worst = total
    figures["input_noise_uv"] = 1e6 * worst
    figures["rail_noise_uv"] = 2e6 * worst
    return figures
