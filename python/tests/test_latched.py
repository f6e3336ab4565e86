# ------------------------------------------------------------------------------
# test_latched.py  registered code read from the latch outputs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, measure
from ache_gauge.transfer import registered_outputs
from synthetic import write_table
from test_decision import BO_CODE, PERIOD, RESOLVE, STEP, STOP, TURNS, clock_at, output_at, rail_at


def thermometer(count):
    return [index < count for index in range(15)]


# ------------------------------------------------------------------------------
# Encoder function
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", range(16))
def test_clean_words_give_their_count(count):
    assert measure.encoder_code(thermometer(count)) == count


# Flipping bit n-1 or n-2 of code n reads n-1, bit n or n+1 reads n+1, a
# lone wrong bit further away reads n (the logic bench's rule).
@pytest.mark.parametrize("count, flipped, expected", [
    (6, 5, 5), (6, 4, 5), (6, 6, 7), (6, 7, 7), (6, 1, 6), (6, 12, 6),
    (0, 0, 1), (15, 14, 14), (1, 0, 0), (14, 14, 15),
])
def test_single_bubbles_follow_the_encoder(count, flipped, expected):
    word = thermometer(count)
    word[flipped] = not word[flipped]
    assert measure.encoder_code(word) == expected


# ------------------------------------------------------------------------------
# Samples from the latches
# ------------------------------------------------------------------------------
# CLKS rises at 2.4 ns + k periods. The latch word holds code `before` and
# turns to code `after` at `change`.

def latch_waves(change, before=9, after=2, rail=1.2):
    time = np.arange(0.0, 60e-9, RESOLVE)
    supply = np.full_like(time, rail)
    waves = {"time": time, "vpin": supply, "clks": supply * clock_at(time)}
    for index in range(15):
        level_before = index < before
        level_after = index < after
        bit = np.where(time < change, level_before, level_after)
        waves[f"therm{index}"] = np.where(bit, rail - 0.03, 0.02)
    return waves


def test_rows_sit_on_the_period_grid():
    # The first rising edge comes before any falling one and holds no word.
    samples = measure.latched_samples(latch_waves(30e-9), PERIOD, BO_CODE)
    assert np.allclose(samples["time"], PERIOD * np.arange(2, len(samples["time"]) + 2))


def test_word_held_since_the_falling_edge_is_the_one_registered():
    # CLKS falls at 28.4 ns and rises at 30.4 ns. A word that changes while
    # the latch holds, 0.1 ns after the fall, is registered at 30.4 ns and
    # read in the row at 32 ns; one that changes 0.1 ns before the fall is
    # too. A change 0.1 ns after the rise waits for the edge at 34.4 ns.
    for change, first in ((28.3e-9, 32e-9), (28.5e-9, 32e-9), (30.5e-9, 36e-9)):
        samples = measure.latched_samples(latch_waves(change), PERIOD, BO_CODE)
        code, flag = registered_outputs(samples)
        time = samples["time"]
        assert np.all(code[time < first - 1e-12] == 9)
        assert np.all(code[time >= first - 1e-12] == 2)
        assert np.array_equal(flag, code < BO_CODE)


def test_missing_latch_or_clock_fails():
    waves = latch_waves(30e-9)
    del waves["therm7"]
    with pytest.raises(MeasureError):
        measure.latched_samples(waves, PERIOD, BO_CODE)
    waves = latch_waves(30e-9)
    del waves["clks"]
    with pytest.raises(MeasureError):
        measure.latched_samples(waves, PERIOD, BO_CODE)


def test_clock_edges_off_the_period_fail():
    waves = latch_waves(30e-9)
    with pytest.raises(MeasureError):
        measure.latched_samples(waves, 2 * PERIOD, BO_CODE)


# ------------------------------------------------------------------------------
# Whole post on a bench without the encoder
# ------------------------------------------------------------------------------
# Comparators 2 to 8 turn on the step, and each latch follows its comparator
# while CLKS is high and holds while it is low.

def latched_bits(time, clock, decided):
    held = np.empty(len(time), dtype=bool)
    state = decided[0]
    for row, (high, value) in enumerate(zip(clock > 0.5, decided)):
        if high:
            state = value
        held[row] = state
    return held


def full_waves(tmp_path, turns):
    time = np.arange(0.0, STOP + RESOLVE / 2, RESOLVE)
    rail = rail_at(time)
    clock = clock_at(time)
    columns = {"time": time, "v(vpin)": rail, "clks": rail * clock}
    for index in range(15):
        # OUTB is low while the comparator's rail lies above its threshold.
        above = index < 9
        outb = output_at(time, turns.get(index, []), not above)
        columns[f"outb{index}"] = rail * outb
        decided = outb < 0.5
        columns[f"therm{index}"] = np.where(latched_bits(time, clock, decided), rail - 0.03, 0.02)
    return write_table(tmp_path / "decision.txt", columns)


def test_post_reads_the_code_from_the_latches(tmp_path, capsys):
    path = full_waves(tmp_path, TURNS)
    status = measure_bench.main(["decision", "--period", str(PERIOD), "--bo-code", str(BO_CODE),
                                 "--step", str(STEP), "--waves", str(path), "--from-latches"])
    assert status == 0
    printed = capsys.readouterr().out
    assert "decision_margin_ns = 2.5" in printed
    assert "settled_code = 2" in printed
    assert "latency_cycles = 4" in printed
