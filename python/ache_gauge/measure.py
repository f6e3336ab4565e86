# ------------------------------------------------------------------------------
# measure.py  figures of the convert, ramp, step, startup and slice benches
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .model_fit import value_at
from .table import MeasureError
from .transfer import (CODE_CENTRES, CODE_COLUMNS, LSB, THRESHOLDS, flag_right,
                       ideal_code, logic_high, registered_outputs)

# The extra nanovolt keeps a rail printed exactly 2 mV off its centre settled.
SETTLE_TOLERANCE  = 2e-3 + 1e-9
LEVEL_CYCLES      = 8
THRESHOLD_LIMIT   = 8e-3
SETTLE_RUN        = 8
STEP_MIN          = 50e-3
TURN_MARGIN       = 5e-3
BIAS_LIMIT        = 20e-3
SLICE_NOMINAL     = 1.02
DECISION_EDGE     = 4
SETTLE_CYCLES     = 20
OUTB_PREFIX       = "outb"
THERM_PREFIX      = "therm"


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    notes:   list = field(default_factory=list)
    details: dict = field(default_factory=dict)
    failure: str | None = None


def _wrong_row_note(time, rail, code, flag, expected, row):
    return (f"row {row}  t {time[row]:.6g} s  rail {rail[row - 1]:.4f} V  "
            f"code {code[row]}  expected {expected}  brownout {int(flag[row])}")


# ------------------------------------------------------------------------------
# Convert
# ------------------------------------------------------------------------------

def convert(table, bo_code, level_cycles=LEVEL_CYCLES):
    time, rail = table["time"], table["vpin"]
    code, flag = registered_outputs(table)
    rows = np.arange(2, len(rail))

    level = np.clip(np.rint((rail - CODE_CENTRES[0]) / LSB), 0, 15).astype(int)
    centre = CODE_CENTRES[level[rows - 1]]
    settled = ((level[rows - 1] == level[rows - 2])
               & (np.abs(rail[rows - 1] - centre) <= SETTLE_TOLERANCE)
               & (np.abs(rail[rows - 2] - centre) <= SETTLE_TOLERANCE))
    judged = rows[settled]

    # The first sample of a level and the last sample of the run have no
    # registered code to judge, so a level held n cycles gives n - 2 rows.
    needed = level_cycles - 2
    counts = np.bincount(level[judged - 1], minlength=16)
    short = np.flatnonzero(counts < needed)
    if short.size:
        first = short[0]
        raise MeasureError(f"{short.size} code centres have fewer than "
                           f"{needed} settled rows, the first at "
                           f"{CODE_CENTRES[first]:.3f} V with {counts[first]}")

    expected = ideal_code(rail[judged - 1])
    wrong = (code[judged] != expected) | ~flag_right(code[judged], flag[judged], bo_code)

    result = Result()
    result.figures["wrong_codes"] = int(np.count_nonzero(wrong))
    result.figures["judged_samples"] = int(judged.size)
    for row, want in zip(judged[wrong], expected[wrong]):
        result.notes.append(_wrong_row_note(time, rail, code, flag, want, row))
    return result


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def _transition(code, rows, threshold, rising):
    above = code[rows] >= threshold + 1
    start = ~above if rising else above
    begun = np.flatnonzero(start)
    if not begun.size:
        return None
    after = np.flatnonzero((above if rising else ~above)[begun[0]:])
    if not after.size:
        return None
    return rows[begun[0] + after[0]]


def ramp(table, bo_code):
    rail = table["vpin"]
    code, flag = registered_outputs(table)
    count = len(rail)
    rows = np.arange(2, count)

    code_error = np.abs(code[rows] - ideal_code(rail[rows - 1]))
    flag_errors = np.count_nonzero(~flag_right(code[rows], flag[rows], bo_code))

    # Halves of the ramp
    # Row k holds sample k - 1, so row peak + 1 belongs to both halves.
    peak = int(np.argmax(rail))
    halves = {
        "rising":  np.arange(2, min(peak + 2, count)),
        "falling": np.arange(peak + 1, count),
    }

    measured = {}
    for direction, half in halves.items():
        points = np.full(len(THRESHOLDS), np.nan)
        for index in range(len(THRESHOLDS)):
            row = _transition(code, half, index, direction == "rising")
            if row is None:
                raise MeasureError(f"threshold {index} ({THRESHOLDS[index]:.3f} V) "
                                   f"is never crossed on the {direction} half")
            points[index] = 0.5 * (rail[row - 2] + rail[row - 1])
        measured[direction] = points

    rising_error = (measured["rising"] - THRESHOLDS) * 1e3
    falling_error = (measured["falling"] - THRESHOLDS) * 1e3
    hysteresis = rising_error - falling_error
    worst_hysteresis = hysteresis[np.argmax(np.abs(hysteresis))]

    result = Result()
    result.figures["code_error_lsb"] = int(code_error.max())
    result.figures["flag_errors"] = int(flag_errors)
    result.figures["threshold_error_mv"] = float(
        max(np.abs(rising_error).max(), np.abs(falling_error).max()))
    result.figures["hysteresis_mv"] = float(worst_hysteresis)
    result.details.update(rising_error_mv=rising_error,
                          falling_error_mv=falling_error,
                          hysteresis_mv=hysteresis)
    for index, nominal in enumerate(THRESHOLDS):
        result.notes.append(f"threshold {index:2d}  {nominal:.3f} V  "
                            f"rising {rising_error[index]:+7.2f} mV  "
                            f"falling {falling_error[index]:+7.2f} mV  "
                            f"hysteresis {hysteresis[index]:+7.2f} mV")
    return result


# ------------------------------------------------------------------------------
# Step
# ------------------------------------------------------------------------------

def _window_end(rail, first_sample, stop_sample, falling):
    # Close the window once the rail has turned back by a quarter LSB, so that
    # no sample taken on the way back is judged.
    span = rail[first_sample:stop_sample]
    turned = (span - np.minimum.accumulate(span) if falling
              else np.maximum.accumulate(span) - span)
    back = np.flatnonzero(turned > TURN_MARGIN)
    return first_sample + back[0] if back.size else stop_sample


def _allowed(rail, code, flag, bo_code):
    """Rows whose code the threshold limit allows at the sampled pin voltage."""
    allowed = np.zeros(len(rail), dtype=bool)
    low = ideal_code(rail[:-1] - THRESHOLD_LIMIT)
    high = ideal_code(rail[:-1] + THRESHOLD_LIMIT)
    allowed[1:] = ((code[1:] >= low) & (code[1:] <= high)
                   & flag_right(code[1:], flag[1:], bo_code))
    return allowed


def _first_row(time, period, start):
    """Row registered by edge 1, the first rising edge after the step."""
    return int(np.searchsorted(time + 0.5 * period, start, side="right")) + 1


def _latency(window):
    """Register edges from the step to the first of the right rows that last."""
    wrong = np.flatnonzero(~window)
    return int(wrong[-1]) + 2 if wrong.size else 1


def step(table, bo_code, period, steps, up_steps=()):
    time, rail = table["time"], table["vpin"]
    code, flag = registered_outputs(table)
    count = len(rail)

    exact = np.zeros(count, dtype=bool)
    exact[1:] = (code[1:] == ideal_code(rail[:-1])) & flag_right(code[1:], flag[1:], bo_code)
    allowed = _allowed(rail, code, flag, bo_code)

    events = sorted([(start, True) for start in steps] + [(start, False) for start in up_steps])
    starts = [start for start, _ in events]
    if len(set(starts)) < len(starts):
        raise MeasureError("two steps are given at the same time")

    latencies = {True: [], False: []}
    result = Result()
    for index, (start, falling) in enumerate(events):
        direction = "down" if falling else "up"
        if not time[0] < start < time[-1]:
            raise MeasureError(f"step at {start:.6g} s lies outside the run")

        first_row = _first_row(time, period, start)

        first_sample = int(np.searchsorted(time, start, side="right"))
        stop_sample = count
        if index + 1 < len(events):
            stop_sample = int(np.searchsorted(time, events[index + 1][0], side="left"))
        end_sample = _window_end(rail, first_sample, stop_sample, falling)
        last_row = min(end_sample, count - 1)

        # The edge takes 1 ns, so the rail has moved by the second sample after it
        before = rail[first_sample - 1]
        after = rail[first_sample:first_sample + 2]
        moved = before - after.min() if falling else after.max() - before
        if end_sample <= first_sample or moved < STEP_MIN:
            raise MeasureError(f"the rail does not step {direction} at {start:.6g} s")
        if last_row < first_row:
            raise MeasureError(f"step at {start:.6g} s has no row before the "
                               f"rail turns back")

        # Down-steps are judged against the ideal code, up-steps against the
        # codes that the threshold limit allows, as start-up is.
        window = (exact if falling else allowed)[first_row:last_row + 1]
        if not window[-1]:
            raise MeasureError(f"step at {start:.6g} s is never resolved: the code "
                               f"is still wrong at {time[last_row]:.6g} s")
        latency = _latency(window)
        latencies[falling].append(latency)
        result.figures[f"latency_{index + 1}_cycles"] = latency
        result.notes.append(f"step {index + 1} {direction} at {start:.6g} s  latency "
                            f"{latency} cycles  rows {first_row} to {last_row}")

    if not latencies[True]:
        raise MeasureError("no down-step is given")
    figures = {"latency_cycles": max(latencies[True])}
    if latencies[False]:
        figures["latency_up_cycles"] = max(latencies[False])
    result.figures = {**figures, **result.figures}
    result.details["latency_cycles"] = latencies[True]
    result.details["latency_up_cycles"] = latencies[False]
    return result


# ------------------------------------------------------------------------------
# Decision margin of one step
# ------------------------------------------------------------------------------

def _crossings(time, level, rising):
    """Times where level passes zero upward (rising) or downward."""
    above = level > 0
    index = np.flatnonzero(above[1:] != above[:-1] if rising is None
                           else (above[1:] & ~above[:-1]) if rising
                           else (~above[1:] & above[:-1]))
    fraction = level[index] / (level[index] - level[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def encoder_code(bits):
    """Code that the encoder registers for one latched thermometer word:
    each bit voted with its neighbours, the one-hot lines of the voted word,
    and the OR of their line numbers, as the RTL does."""
    bits = [bool(bit) for bit in bits]
    padded = [True] + bits + [False]
    voted = [(padded[i] + padded[i + 1] + padded[i + 2]) >= 2 for i in range(len(bits))]
    edges = [True] + voted + [False]
    code = 0
    for line in range(1, len(bits) + 1):
        if edges[line] and not edges[line + 1]:
            code |= line
    return code


def latched_samples(waves, period, bo_code):
    """Registered code and flag, one row a cycle, from the latch outputs.

    The latches hold from the falling clock edge until the next rising one,
    when the output registers take the word, so each word is read halfway
    between the two. Row k sits at k periods, the first grid time after its
    register edge, as the samples of the full monitor do."""
    time, rail = waves["time"], waves["vpin"]
    latches = sorted((int(key[len(THERM_PREFIX):]), key) for key in waves
                     if key.startswith(THERM_PREFIX) and key[len(THERM_PREFIX):].isdigit())
    if [index for index, _ in latches] != list(range(len(THRESHOLDS))):
        raise MeasureError(f"the waveforms need {THERM_PREFIX}0 to "
                           f"{THERM_PREFIX}{len(THRESHOLDS) - 1}")
    if "clks" not in waves:
        raise MeasureError("the waveforms hold no clks column")
    clock = waves["clks"] - 0.5 * rail
    edges = _crossings(time, clock, True)
    falling = _crossings(time, clock, False)
    if falling.size:
        edges = edges[edges > falling[0]]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising clock edges after a falling one")

    rows = np.ceil(edges / period - 1e-6).astype(int)
    if np.any(np.diff(rows) != 1):
        raise MeasureError("the rising clock edges are not one period apart")
    sample_time = rows * period
    keep = sample_time <= time[-1]
    edges, sample_time = edges[keep], sample_time[keep]

    code = np.zeros(len(edges), dtype=int)
    for row, edge in enumerate(edges):
        held = 0.5 * (falling[falling < edge][-1] + edge)
        supply = value_at(time, rail, held)
        word = [value_at(time, waves[key], held) > 0.5 * supply for _, key in latches]
        code[row] = encoder_code(word)
    vpin = np.interp(sample_time, time, rail)
    samples = {"time": sample_time, "vpin": vpin}
    for weight, key in enumerate(CODE_COLUMNS):
        samples[key] = np.where((code >> weight) & 1, vpin, 0.0)
    samples["brownout"] = np.where(code < bo_code, vpin, 0.0)
    return samples


def decision(waves, samples, bo_code, period, start, register_edge=DECISION_EDGE,
             settle_cycles=SETTLE_CYCLES):
    """Time from the last comparator decision to the latch closing for edge N."""
    time, rail = waves["time"], waves["vpin"]
    outputs = sorted((int(key[len(OUTB_PREFIX):]), key) for key in waves
                     if key.startswith(OUTB_PREFIX) and key[len(OUTB_PREFIX):].isdigit())
    if not outputs:
        raise MeasureError(f"the waveforms hold no {OUTB_PREFIX}N column")
    if "clks" not in waves:
        raise MeasureError("the waveforms hold no clks column")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform times do not increase")

    # Latch close for the register edge
    clock = waves["clks"] - 0.5 * rail
    rising = _crossings(time, clock, True)
    rising = rising[rising > start]
    if rising.size < register_edge:
        raise MeasureError(f"only {rising.size} rising clock edges after the step")
    edge = rising[register_edge - 1]
    falling = _crossings(time, clock, False)
    falling = falling[(falling > start) & (falling < edge)]
    if not falling.size:
        raise MeasureError(f"no falling clock edge between the step and register "
                           f"edge {register_edge}")
    closing = falling[-1]

    # Comparators whose settled state differs from the state before the step
    settled_at = start + settle_cycles * period
    result = Result()
    last_time, last_index = None, None
    for index, key in outputs:
        level = waves[key] - 0.5 * rail
        before = value_at(time, level, start) > 0
        after = value_at(time, level, settled_at) > 0
        if before == after:
            continue
        window = (time >= start) & (time <= settled_at)
        crossed = _crossings(time[window], level[window], None)
        if not crossed.size:
            raise MeasureError(f"comparator {index} changes state but its output "
                               f"never crosses half the rail")
        result.notes.append(f"comparator {index:2d}  decides at "
                            f"{(crossed[-1] - start) * 1e9:.3f} ns after the step")
        if last_time is None or crossed[-1] > last_time:
            last_time, last_index = crossed[-1], index
    if last_time is None:
        raise MeasureError("no comparator changes state on the step")

    # Settled code, read 20 cycles after the step. The latency beside it counts
    # to that code, which may differ from the ideal one by a static offset.
    code, flag = registered_outputs(samples)
    sample_time = samples["time"]
    row = int(np.searchsorted(sample_time, settled_at - 1e-3 * period))
    first_row = _first_row(sample_time, period, start)
    if row >= len(sample_time):
        raise MeasureError(f"the samples end before {settled_at:.6g} s")
    if not 0 < first_row <= row:
        raise MeasureError(f"the step at {start:.6g} s lies outside the samples")
    allowed = _allowed(samples["vpin"], code, flag, bo_code)
    settled = (code == code[row]) & flag_right(code, flag, bo_code)

    result.figures["decision_margin_ns"] = float((closing - last_time) * 1e9)
    result.figures["decision_ns"] = float((last_time - start) * 1e9)
    result.figures["latch_close_ns"] = float((closing - start) * 1e9)
    result.figures["last_comparator"] = last_index
    result.figures["settled_code"] = int(code[row])
    result.figures["latency_cycles"] = _latency(settled[first_row:row + 1])
    result.notes.append(f"settled code {code[row]} at {sample_time[row]:.6g} s, "
                        f"rail {samples['vpin'][row - 1]:.4f} V")
    if not allowed[row]:
        result.failure = (f"settled code {code[row]} is not allowed by the "
                          f"{THRESHOLD_LIMIT * 1e3:.0f} mV threshold limit at "
                          f"{samples['vpin'][row - 1]:.4f} V")
    return result


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup(table, bo_code, period, level_time, step_time=None):
    time, rail = table["time"], table["vpin"]
    code, flag = registered_outputs(table)
    count = len(rail)

    allowed = _allowed(rail, code, flag, bo_code)

    # A rail that moves to another level at step_time is timed from there,
    # so that a level whose ideal code is the reset code proves nothing.
    if step_time is not None:
        before = int(np.searchsorted(time, step_time, side="left")) - 1
        if not 0 <= before < count - 1:
            raise MeasureError(f"the level step at {step_time:.6g} s lies outside the run")
        if abs(rail[-1] - rail[before]) > SETTLE_TOLERANCE:
            level_time = step_time

    first = max(1, int(np.searchsorted(time, level_time - 1e-3 * period, side="left")))
    for row in range(first, count - SETTLE_RUN + 1):
        run = slice(row, row + SETTLE_RUN)
        if allowed[run].all() and np.all(code[run] == code[row]):
            result = Result()
            result.figures["settle_ns"] = float((time[row] - level_time) * 1e9)
            result.notes.append(f"code {code[row]} from {time[row]:.6g} s, "
                                f"rail {rail[row - 1]:.4f} V")
            return result
    raise MeasureError(f"no run of {SETTLE_RUN} equal allowed codes after "
                       f"{level_time:.6g} s")


def bias(pairs):
    difference = np.abs(pairs[:, 0] - pairs[:, 1])
    worst = int(np.argmax(difference))

    result = Result()
    result.figures["bias_worst_mv"] = float(difference[worst] * 1e3)
    for row, (value, reference) in enumerate(pairs, start=1):
        result.notes.append(f"bias row {row}  {value:.4f} V  reference "
                            f"{reference:.4f} V  {(value - reference) * 1e3:+.2f} mV")
    if difference[worst] > BIAS_LIMIT:
        over = np.count_nonzero(difference > BIAS_LIMIT)
        result.failure = (f"bias row {worst + 1} is {difference[worst] * 1e3:.2f} mV "
                          f"from its reference ({over} rows over "
                          f"{BIAS_LIMIT * 1e3:.0f} mV)")
    return result


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

def _switch(rail, bit, before, after):
    last = np.flatnonzero(bit == before)
    if not last.size:
        return None
    following = np.flatnonzero(bit[last[-1]:] == after)
    if not following.size:
        return None
    return 0.5 * (rail[last[-1]] + rail[last[-1] + following[0]])


def slice_threshold(table, shift, nominal=SLICE_NOMINAL):
    rail = table["vpin"]
    bit = logic_high(table["therm"], rail)
    samples = len(rail) - shift
    rail, bit = rail[:samples], bit[shift:shift + samples]

    peak = int(np.argmax(rail))
    rise = _switch(rail[:peak + 1], bit[:peak + 1], False, True)
    fall = _switch(rail[peak:], bit[peak:], True, False)
    if rise is None:
        raise MeasureError("the latch output never switches to 1 on the rising half")
    if fall is None:
        raise MeasureError("the latch output never switches to 0 on the falling half")

    result = Result()
    result.figures["threshold_mv"] = float(0.5 * (rise + fall) * 1e3)
    result.figures["hysteresis_mv"] = float((rise - fall) * 1e3)
    result.figures["threshold_error_mv"] = float(max(abs(rise - nominal), abs(fall - nominal)) * 1e3)
    result.notes.append(f"rising {rise * 1e3:.2f} mV  falling {fall * 1e3:.2f} mV")
    return result
