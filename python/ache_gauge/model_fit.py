# ------------------------------------------------------------------------------
# model_fit.py  model parameters from the characterisation runs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .table import MeasureError


def _window(time, start, stop):
    rows = np.flatnonzero((time >= start) & (time <= stop))
    if rows.size < 2:
        raise MeasureError(f"fewer than two points between {start:.6g} s and {stop:.6g} s")
    return rows


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return float(np.interp(when, time, signal))


def first_crossing(time, signal, level, start, stop, rising):
    """Time at which signal first passes level in the given direction."""
    rows = _window(time, start, stop)
    values = signal[rows] - level
    if rising:
        hits = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        hits = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if not hits.size:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.6g} between "
                           f"{start:.6g} s and {stop:.6g} s")
    row = rows[hits[0]]
    fraction = (level - signal[row]) / (signal[row + 1] - signal[row])
    return float(time[row] + fraction * (time[row + 1] - time[row]))


# ------------------------------------------------------------------------------
# Sense divider
# ------------------------------------------------------------------------------

@dataclass
class Divider:
    ratio: float
    step:  float
    tau:   float


def divider_response(time, vpin, vsense, edge_start, edge_stop, settled):
    """Static ratio, capacitive step and residual time constant of a rail step.

    The step is read 0.1 ns after the rail's edge ends. The residual is
    vsense - ratio * vpin, and its time constant is the time that it takes
    to fall from its largest excursion after the edge to 1/e of it. The
    comparators' kickback can make that excursion a bump after the edge
    rather than at it. A residual under 0.1 mV has no time constant."""
    first = edge_stop + 0.1e-9
    rows = _window(time, settled - (settled - first) / 4, settled)
    ratio = float(np.mean(vsense[rows] / vpin[rows]))

    rail_change = value_at(time, vpin, first) - value_at(time, vpin, edge_start)
    if abs(rail_change) < 10e-3:
        raise MeasureError(f"rail step of {rail_change * 1e3:.3g} mV is too small to fit")
    step = (value_at(time, vsense, first) - value_at(time, vsense, edge_start)) / rail_change

    residual = vsense - ratio * vpin
    final = float(np.mean(residual[rows]))
    after = _window(time, first, settled)
    if np.max(np.abs(residual[after] - final)) < 1e-4:
        return Divider(ratio, step, 0.0)
    tau, _ = recovery_time(time, residual, final, first, settled)
    return Divider(ratio, step, tau)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# Delay after the input crosses the offset, as a regenerative decision:
#   delay = delay_fixed + delay_regen * ln(OVERDRIVE_UNIT / overdrive)
OVERDRIVE_UNIT = 1e-3


def decision_delay(overdrive, delay_fixed, delay_regen):
    return delay_fixed + delay_regen * np.log(OVERDRIVE_UNIT / overdrive)


def sweep_lag(slope, delay_fixed, delay_regen):
    """Time after the input crosses the offset at which a comparator on a
    ramp of the given slope (V/s) switches, the root of
    t = decision_delay(slope t)."""
    slope = abs(slope)
    if slope <= 0:
        raise MeasureError("a sweep with no slope has no lag")
    low, high = 1e-13, 1e-6
    if high - decision_delay(slope * high, delay_fixed, delay_regen) < 0:
        raise MeasureError("the comparator does not switch on this sweep")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if middle - decision_delay(slope * middle, delay_fixed, delay_regen) < 0:
            low = middle
        else:
            high = middle
    return float(high)


def fit_delay(overdrives, delays):
    """Least-squares fit of decision_delay, with delay_regen held at zero or
    above. Returns delay_fixed (the delay at 1 mV) and delay_regen."""
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if overdrives.size < 2 or overdrives.size != delays.size:
        raise MeasureError("a delay fit needs two or more overdrive steps")
    if np.any(overdrives <= 0):
        raise MeasureError("an overdrive step did not cross the threshold")
    logs = np.log(OVERDRIVE_UNIT / overdrives)
    basis = np.column_stack([np.ones_like(logs), logs])
    fixed, regen = np.linalg.lstsq(basis, delays, rcond=None)[0]
    if regen < 0:
        return float(np.mean(delays)), 0.0
    return float(fixed), float(regen)


def charge(time, current, start, stop, baseline_start, baseline_stop):
    """Charge of a current between start and stop, less its mean before."""
    base = _window(time, baseline_start, baseline_stop)
    level = np.trapezoid(current[base], time[base]) / (time[base[-1]] - time[base[0]])
    rows = _window(time, start, stop)
    return float(np.trapezoid(current[rows] - level, time[rows]))


def recovery_time(time, signal, before, start, stop):
    """Time from the largest excursion of signal from before, after start,
    until it is back within 1/e of that excursion."""
    rows = _window(time, start, stop)
    excursion = signal[rows] - before
    peak = rows[np.argmax(np.abs(excursion))]
    size = signal[peak] - before
    if abs(size) < 1e-6:
        raise MeasureError("no excursion to time")
    return first_crossing(time, (signal - before) / size, np.exp(-1.0),
                          time[peak], stop, rising=False) - time[peak], float(size)


# ------------------------------------------------------------------------------
# Transitions on a ramp
# ------------------------------------------------------------------------------

def transitions(rail, bits):
    """Rail at each bit's last 0 to 1 change, taken between the two samples,
    and the list of bits that never changed.

    rail holds the rail at each sampling instant and bits one column per
    threshold. A bit already at 1 on the first sample lies below the ramp,
    and is given the first sample's rail. A bit still at 0 on the last
    sample is given the last sample's rail. Either is a bound, not a
    transition, and is listed."""
    rail = np.asarray(rail, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[0] != rail.size:
        raise MeasureError("one row of bits is needed for every rail sample")
    if rail.size < 2:
        raise MeasureError("too few samples for a transition")
    result = np.empty(bits.shape[1])
    outside = []
    for column in range(bits.shape[1]):
        bit = bits[:, column]
        changes = np.flatnonzero((bit[:-1] == 0) & (bit[1:] == 1))
        if bit[0] == 1 or bit[-1] == 0 or not changes.size:
            outside.append(column)
            result[column] = rail[0] if bit[0] == 1 else rail[-1]
            continue
        last = changes[-1]
        result[column] = (rail[last] + rail[last + 1]) / 2
    return result, outside


def largest_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasureError("transition lists differ in length")
    difference = np.abs(first - second)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst
