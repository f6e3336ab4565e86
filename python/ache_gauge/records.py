# ------------------------------------------------------------------------------
# records.py  fine ramps and column-ADC droops on the model
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .model_fit import transitions
from .table import MeasureError
from .transfer import LSB, THRESHOLDS, ideal_code

DROOP_BASE = 1.21
DROOP_EDGE = 1e-9


def ramp_points(period, low, high, step_per_cycle, hold_cycles=3):
    """Breakpoints of a ramp from low to high and back, step_per_cycle volts
    a clock cycle, with holds at both ends."""
    cycles = round((high - low) / step_per_cycle)
    hold = hold_cycles * period
    ramp = cycles * period
    return [(0.0, low), (hold, low), (hold + ramp, high), (2 * hold + ramp, high),
            (2 * hold + 2 * ramp, low), (3 * hold + 2 * ramp, low)]


def falling_transitions(rail, bits):
    """Rail at each bit's last 1 to 0 change on a falling ramp, which is the
    last 0 to 1 change of the inverted bit."""
    found, outside = transitions(rail, 1 - np.asarray(bits, dtype=int))
    if outside:
        raise MeasureError(f"threshold {outside[0]} does not go from 1 to 0 on the ramp")
    return found


def code_error(rail, code):
    """Largest distance in LSB between the registered code of each cycle and
    the ideal code of the sample that it registers, one cycle earlier."""
    rail = np.asarray(rail, dtype=float)
    code = np.asarray(code, dtype=int)
    if rail.size != code.size or rail.size < 2:
        raise MeasureError("one code is needed for every rail sample")
    return int(np.max(np.abs(code[1:] - ideal_code(rail[:-1]))))


# ------------------------------------------------------------------------------
# Droops
# ------------------------------------------------------------------------------

@dataclass
class Droop:
    depth:  int
    cycles: int
    start:  float


def droop_train(period, depths=range(1, 9), lengths=range(2, 11), gap_cycles=24,
                phase=0.3):
    """Droops of depth LSB below DROOP_BASE, held for the given number of
    cycles from the start of the falling edge to the start of the rising
    one, each starting phase periods into a cycle."""
    droops, points = [], [(0.0, DROOP_BASE)]
    start = (gap_cycles + phase) * period
    for depth in depths:
        for length in lengths:
            bottom = DROOP_BASE - depth * LSB
            stop = start + length * period
            points += [(start, DROOP_BASE), (start + DROOP_EDGE, bottom),
                       (stop, bottom), (stop + DROOP_EDGE, DROOP_BASE)]
            droops.append(Droop(depth, length, start))
            start = stop + gap_cycles * period
    points.append((start, DROOP_BASE))
    return droops, points


def deepest_codes(droops, period, code, after_cycles=6):
    """Lowest registered code from each droop's start to after_cycles past
    its end, against the ideal code of its bottom."""
    code = np.asarray(code, dtype=int)
    rows = []
    for droop in droops:
        first = int(droop.start // period)
        last = int((droop.start + droop.cycles * period) // period) + after_cycles
        if last >= code.size:
            raise MeasureError(f"the samples end before the droop at {droop.start:.6g} s")
        deepest = int(code[first:last + 1].min())
        ideal = int(ideal_code(DROOP_BASE - droop.depth * LSB))
        rows.append((droop.depth, droop.cycles, deepest, ideal))
    return rows


def threshold_errors(transitions):
    return np.asarray(transitions, dtype=float) - THRESHOLDS
