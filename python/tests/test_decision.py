# ------------------------------------------------------------------------------
# test_decision.py  decision margin of the worst-phase rail step
# ------------------------------------------------------------------------------

import sys

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, measure, read_table
from ache_gauge.transfer import MONITOR_COLUMNS
from synthetic import (monitor_columns, nominal_thresholds, register, thermometer_codes,
                       write_table)

PERIOD   = 4e-9
BO_CODE  = 4
STEP     = 25.9e-9
HIGH     = 1.199
LOW      = 1.049
EDGE     = 50e-12
RESOLVE  = 10e-12
STOP     = 112e-9


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
# CLKS rises at 2.4 ns + k period and falls at `fall` + k period, so register
# edge 4 after the step comes at 38.4 ns and the latch before it closes at
# 36.4 ns. Each OUTB is given as a list of times where it turns over; a
# comparator with no turn holds its level.

def rail_at(time):
    return HIGH - (HIGH - LOW) * np.clip((time - STEP) / 1e-9, 0.0, 1.0)


def clock_at(time, fall=0.4e-9, rise=2.4e-9):
    phase = np.mod(time, PERIOD)
    high = (phase >= rise) | (phase < fall) if fall < rise else (phase >= rise) & (phase < fall)
    return np.where(high, 1.0, 0.0)


def output_at(time, turns, start_high):
    state = np.full(len(time), bool(start_high))
    for when in turns:
        state ^= time >= when
    return np.where(state, 1.0, 0.02)


def waves_table(tmp_path, turns, fall=0.4e-9, static=(), name="decision.txt"):
    time = np.arange(0.0, STOP + RESOLVE / 2, RESOLVE)
    rail = rail_at(time)
    columns = {"time": time, "v(vpin)": rail, "clks": rail * clock_at(time, fall)}
    for index in range(15):
        if index in turns:
            columns[f"outb{index}"] = rail * output_at(time, turns[index], False)
        else:
            columns[f"outb{index}"] = rail * output_at(time, [], index in static)
    return write_table(tmp_path / name, columns)


def samples_table(tmp_path, lag=8e-9, code_after=None):
    time = np.arange(0.0, STOP + PERIOD / 2, PERIOD)
    rail = rail_at(time)
    sampled = thermometer_codes(rail, nominal_thresholds())
    sampled[(time > STEP) & (time < STEP + lag)] = sampled[0]
    if code_after is not None:
        sampled[time > STEP + lag] = code_after
    code = register(sampled)
    return write_table(tmp_path / "samples.txt", monitor_columns(time, rail, code, code < BO_CODE))


def decide(tmp_path, turns, **options):
    samples = read_table(samples_table(tmp_path, **options.pop("samples", {})), MONITOR_COLUMNS)
    waves = read_table(waves_table(tmp_path, turns, **options), ("time", "vpin", "clks"))
    return measure.decision(waves, samples, BO_CODE, PERIOD, STEP)


# Comparators 2 to 8 turn on the step, the slowest last
TURNS = {index: [STEP + (10 - index) * 1e-9] for index in range(2, 9)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_margin_from_the_last_decision(tmp_path):
    result = decide(tmp_path, TURNS)
    assert result.figures["decision_ns"] == pytest.approx(8.0, abs=0.02)
    assert result.figures["latch_close_ns"] == pytest.approx(10.5, abs=0.02)
    assert result.figures["decision_margin_ns"] == pytest.approx(2.5, abs=0.02)
    assert result.figures["last_comparator"] == 2
    assert result.figures["settled_code"] == 2
    assert result.figures["latency_cycles"] == 4
    assert result.failure is None


def test_late_decision_gives_a_negative_margin(tmp_path):
    turns = dict(TURNS)
    turns[2] = [STEP + 11.5e-9]
    result = decide(tmp_path, turns, samples={"lag": 12e-9})
    assert result.figures["decision_margin_ns"] == pytest.approx(-1.0, abs=0.02)
    assert result.figures["latency_cycles"] == 5


def test_latch_close_is_the_falling_edge(tmp_path):
    # The falling edge moves to 0.9 ns; the rising edges stay where they were.
    result = decide(tmp_path, TURNS, fall=0.9e-9)
    assert result.figures["latch_close_ns"] == pytest.approx(11.0, abs=0.02)
    assert result.figures["decision_margin_ns"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("slow, fast", [(2, 5), (5, 2)])
def test_slowest_comparator_either_order(tmp_path, slow, fast):
    turns = dict(TURNS)
    turns[slow] = [STEP + 8.6e-9]
    turns[fast] = [STEP + 6.2e-9]
    result = decide(tmp_path, turns)
    assert result.figures["last_comparator"] == slow
    assert result.figures["decision_ns"] == pytest.approx(8.6, abs=0.02)


def test_last_of_several_crossings_counts(tmp_path):
    turns = dict(TURNS)
    turns[2] = [STEP + 5e-9, STEP + 6e-9, STEP + 9e-9]
    result = decide(tmp_path, turns)
    assert result.figures["decision_ns"] == pytest.approx(9.0, abs=0.02)


def test_comparator_that_returns_is_not_judged(tmp_path):
    turns = dict(TURNS)
    turns[1] = [STEP + 3e-9, STEP + 9.5e-9]
    result = decide(tmp_path, turns)
    assert result.figures["last_comparator"] == 2
    assert result.figures["decision_ns"] == pytest.approx(8.0, abs=0.02)


def test_settled_code_off_ideal_inside_the_limit_counts(tmp_path, monkeypatch):
    # At 1.055 V, 5 mV below threshold 2, the limit allows code 3 beside 2.
    monkeypatch.setattr(sys.modules[__name__], "LOW", 1.055)
    result = decide(tmp_path, TURNS, samples={"code_after": 3})
    assert result.figures["settled_code"] == 3
    assert result.figures["latency_cycles"] == 4
    assert result.failure is None


def test_settled_code_outside_the_limit_fails(tmp_path):
    # At 1.049 V the limit allows code 2 alone.
    result = decide(tmp_path, TURNS, samples={"code_after": 1})
    assert result.figures["settled_code"] == 1
    assert "settled code 1 is not allowed" in result.failure


def test_command_prints_the_margin(tmp_path, capsys):
    samples_table(tmp_path)
    waves_table(tmp_path, TURNS)
    arguments = ["decision", "--period", "4e-9", "--bo-code", "4", "--step", "25.9e-9",
                 "--file", str(tmp_path / "samples.txt"),
                 "--waves", str(tmp_path / "decision.txt")]
    assert measure_bench.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["decision_margin_ns"]) == pytest.approx(2.5, abs=0.02)
    assert figures["settled_code"] == "2"


def test_command_fails_on_a_wrong_settled_code(tmp_path, capsys):
    samples_table(tmp_path, code_after=0)
    waves_table(tmp_path, TURNS)
    arguments = ["decision", "--period", "4e-9", "--bo-code", "4", "--step", "25.9e-9",
                 "--file", str(tmp_path / "samples.txt"),
                 "--waves", str(tmp_path / "decision.txt")]
    assert measure_bench.main(arguments) == 1
    assert "not allowed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_no_comparator_changing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no comparator changes state"):
        decide(tmp_path, {})


def test_waves_without_outputs_fail(tmp_path):
    time = np.arange(0.0, STOP, RESOLVE)
    path = write_table(tmp_path / "decision.txt",
                       {"time": time, "v(vpin)": rail_at(time), "clks": clock_at(time)})
    samples = read_table(samples_table(tmp_path), MONITOR_COLUMNS)
    waves = read_table(path, ("time", "vpin", "clks"))
    with pytest.raises(MeasureError, match="no outbN column"):
        measure.decision(waves, samples, BO_CODE, PERIOD, STEP)


def test_waves_ending_before_the_settled_time_fail(tmp_path):
    samples = read_table(samples_table(tmp_path), MONITOR_COLUMNS)
    waves = read_table(waves_table(tmp_path, TURNS), ("time", "vpin", "clks"))
    short = {key: value[waves["time"] < 80e-9] for key, value in waves.items()}
    with pytest.raises(MeasureError, match="1.059e-07 s lies outside the run"):
        measure.decision(short, samples, BO_CODE, PERIOD, STEP)


def test_too_few_clock_edges_fail(tmp_path):
    samples = read_table(samples_table(tmp_path), MONITOR_COLUMNS)
    waves = read_table(waves_table(tmp_path, TURNS), ("time", "vpin", "clks"))
    waves["clks"] = np.zeros_like(waves["clks"])
    with pytest.raises(MeasureError, match="only 0 rising clock edges"):
        measure.decision(waves, samples, BO_CODE, PERIOD, STEP)


def test_missing_waves_file_fails(tmp_path, capsys):
    samples_table(tmp_path)
    arguments = ["decision", "--period", "4e-9", "--bo-code", "4", "--step", "25.9e-9",
                 "--file", str(tmp_path / "samples.txt"),
                 "--waves", str(tmp_path / "absent.txt")]
    assert measure_bench.main(arguments) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_waves_file_fails(tmp_path, capsys):
    samples_table(tmp_path)
    path = waves_table(tmp_path, TURNS)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    arguments = ["decision", "--period", "4e-9", "--bo-code", "4", "--step", "25.9e-9",
                 "--file", str(tmp_path / "samples.txt"), "--waves", str(path)]
    assert measure_bench.main(arguments) == 1
    assert "not a row of numbers" in capsys.readouterr().err
