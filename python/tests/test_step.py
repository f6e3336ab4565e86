# ------------------------------------------------------------------------------
# test_step.py  latency of the rail step from 1.20 V to 1.05 V
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, measure, read_table
from ache_gauge.transfer import MONITOR_COLUMNS
from synthetic import (monitor_columns, nominal_thresholds, register, thermometer_codes,
                       write_table)

PERIOD  = 4e-9
BO_CODE = 4
ROWS    = 200
HIGH    = 1.199
LOW     = 1.049
EDGE    = 1e-9


# ------------------------------------------------------------------------------
# Bench table
# ------------------------------------------------------------------------------
# Each step is (down, up, lag): a sample taken less than lag after an edge of
# the rail still holds the code from before that edge.

def rail_at(time, steps):
    rail = np.full(len(time), HIGH)
    for down, up, _ in steps:
        falling = np.clip((time - down) / EDGE, 0.0, 1.0)
        rising = np.clip((time - up) / EDGE, 0.0, 1.0)
        rail -= (HIGH - LOW) * (falling - rising)
    return rail


def step_table(tmp_path, steps, up_lag=10e-9, flag_flips=(), up_code=None):
    time = np.arange(ROWS) * PERIOD
    rail = rail_at(time, steps)
    sampled = thermometer_codes(rail, nominal_thresholds())
    high_code, low_code = sampled[0], sampled[np.searchsorted(time, steps[0][0] + 2e-9)]
    for down, up, lag in steps:
        sampled[(time > down) & (time < down + lag)] = high_code
        if up_code is not None:
            sampled[(time > up) & (sampled == high_code)] = up_code
        sampled[(time > up) & (time < up + up_lag)] = low_code
    code = register(sampled)
    flag = code < BO_CODE
    flag[list(flag_flips)] = ~flag[list(flag_flips)]
    columns = monitor_columns(time, rail, code, flag)
    return read_table(write_table(tmp_path / "samples.txt", columns), MONITOR_COLUMNS)


def latencies(tmp_path, steps, times=None, **options):
    table = step_table(tmp_path, steps, **options)
    times = [down for down, _, _ in steps] if times is None else times
    result = measure.step(table, BO_CODE, PERIOD, times)
    return result.figures["latency_cycles"], result.details["latency_cycles"]


def up_latencies(tmp_path, steps, up_times=None, **options):
    table = step_table(tmp_path, steps, **options)
    up_times = [up for _, up, _ in steps] if up_times is None else up_times
    result = measure.step(table, BO_CODE, PERIOD, [down for down, _, _ in steps], up_times)
    return result.figures, result.details["latency_up_cycles"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# A step at 101.9 ns comes 0.1 ns before the rising edge at 102 ns, whose row
# holds the sample of 100 ns. The samples at 104, 108 and 112 ns follow the
# step by 2.1, 6.1 and 10.1 ns.

def test_levels_decode_as_expected(tmp_path):
    table = step_table(tmp_path, [(101.9e-9, 250e-9, 0.0)])
    assert table["vpin"][25] == pytest.approx(HIGH)
    assert table["vpin"][26] == pytest.approx(LOW)


@pytest.mark.parametrize("lag, expected", [(0.0, 1), (3e-9, 3), (7e-9, 4)])
def test_latency_before_a_rising_edge(tmp_path, lag, expected):
    worst, _ = latencies(tmp_path, [(101.9e-9, 250e-9, lag)])
    assert worst == expected


@pytest.mark.parametrize("lag, expected", [(0.5e-9, 1), (2e-9, 2)])
def test_latency_after_a_falling_edge(tmp_path, lag, expected):
    worst, _ = latencies(tmp_path, [(99e-9, 250e-9, lag)])
    assert worst == expected


@pytest.mark.parametrize("lags, each", [((3e-9, 7e-9), [3, 4]),
                                        ((7e-9, 3e-9), [4, 3])])
def test_worst_step_either_order(tmp_path, lags, each):
    steps = [(101.9e-9, 250e-9, lags[0]), (401.9e-9, 550e-9, lags[1])]
    assert latencies(tmp_path, steps) == (4, each)


def test_wrong_flag_alone_delays_the_step(tmp_path):
    worst, _ = latencies(tmp_path, [(101.9e-9, 250e-9, 0.0)], flag_flips=[28])
    assert worst == 4


def test_rows_after_the_rail_goes_back_up_are_not_judged(tmp_path):
    worst, _ = latencies(tmp_path, [(101.9e-9, 250e-9, 3e-9)], up_lag=30e-9)
    assert worst == 3


def test_step_times_out_of_order(tmp_path):
    steps = [(101.9e-9, 250e-9, 7e-9), (401.9e-9, 550e-9, 3e-9)]
    assert latencies(tmp_path, steps, times=[401.9e-9, 101.9e-9]) == (4, [4, 3])


def test_command_prints_latency(tmp_path, capsys):
    step_table(tmp_path, [(101.9e-9, 250e-9, 3e-9), (401.9e-9, 550e-9, 0.0)])
    arguments = ["step", "--period", "4e-9", "--bo-code", "4", "--steps",
                 "101.9e-9,401.9e-9", "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 0
    captured = capsys.readouterr()
    assert captured.out == ("latency_cycles = 3\nlatency_1_cycles = 3\n"
                            "latency_2_cycles = 1\n")
    assert len(captured.err.splitlines()) == 2


# ------------------------------------------------------------------------------
# Steps back up
# ------------------------------------------------------------------------------
# The up-step at 249.9 ns comes 0.1 ns before the rising edge at 250 ns. At
# 1.199 V the threshold limit allows codes 9 and 10, and 9 is ideal.

@pytest.mark.parametrize("up_lag, expected", [(0.0, 1), (3e-9, 3), (7e-9, 4)])
def test_latency_of_the_step_up(tmp_path, up_lag, expected):
    figures, _ = up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 0.0)], up_lag=up_lag)
    assert figures["latency_up_cycles"] == expected
    assert figures["latency_cycles"] == 1


def test_steps_are_numbered_in_time_order(tmp_path):
    figures, _ = up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 3e-9)], up_lag=7e-9)
    assert figures == {"latency_cycles": 3, "latency_up_cycles": 4,
                       "latency_1_cycles": 3, "latency_2_cycles": 4}


@pytest.mark.parametrize("up_lags, each", [((3e-9, 7e-9), [3, 4]),
                                           ((7e-9, 3e-9), [4, 3])])
def test_worst_step_up_either_order(tmp_path, up_lags, each):
    steps = [(101.9e-9, 249.9e-9, 0.0), (401.9e-9, 549.9e-9, 0.0)]
    table = step_table(tmp_path, steps, up_lag=up_lags[0])
    late = step_table(tmp_path, steps, up_lag=up_lags[1])
    for key in table:
        table[key][120:] = late[key][120:]
    result = measure.step(table, BO_CODE, PERIOD, [101.9e-9, 401.9e-9], [249.9e-9, 549.9e-9])
    assert result.figures["latency_up_cycles"] == 4
    assert result.details["latency_up_cycles"] == each


def test_code_inside_the_threshold_limit_counts_after_a_step_up(tmp_path):
    figures, _ = up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 0.0)], up_lag=3e-9, up_code=10)
    assert figures["latency_up_cycles"] == 3


def test_code_outside_the_threshold_limit_never_resolves(tmp_path):
    with pytest.raises(MeasureError, match="2.499e-07 s is never resolved"):
        up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 0.0)], up_lag=3e-9, up_code=11)


def test_up_step_time_without_a_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not step up at 2e-07"):
        up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 0.0)], up_times=[200e-9])


def test_down_and_up_step_at_one_time_fail(tmp_path):
    with pytest.raises(MeasureError, match="same time"):
        up_latencies(tmp_path, [(101.9e-9, 249.9e-9, 0.0)], up_times=[101.9e-9])


def test_command_prints_up_latency(tmp_path, capsys):
    step_table(tmp_path, [(101.9e-9, 249.9e-9, 3e-9)], up_lag=7e-9)
    arguments = ["step", "--period", "4e-9", "--bo-code", "4", "--steps", "101.9e-9",
                 "--up-steps", "249.9e-9", "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 0
    captured = capsys.readouterr()
    assert captured.out == ("latency_cycles = 3\nlatency_up_cycles = 4\n"
                            "latency_1_cycles = 3\nlatency_2_cycles = 4\n")
    assert "step 2 up at 2.499e-07 s  latency 4 cycles" in captured.err


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_step_never_resolved_fails(tmp_path):
    with pytest.raises(MeasureError, match="never resolved"):
        latencies(tmp_path, [(101.9e-9, 250e-9, 200e-9)])


def test_step_outside_the_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the run"):
        latencies(tmp_path, [(101.9e-9, 250e-9, 0.0)], times=[101.9e-9, 900e-9])


def test_step_time_without_a_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not step down at 5e-08"):
        latencies(tmp_path, [(101.9e-9, 250e-9, 0.0)], times=[50e-9])


def test_bad_up_step_list_is_a_usage_error(tmp_path, capsys):
    step_table(tmp_path, [(101.9e-9, 249.9e-9, 0.0)])
    arguments = ["step", "--period", "4e-9", "--bo-code", "4", "--steps", "1.019e-7",
                 "--up-steps", "2.499e-7,up", "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 2
    assert capsys.readouterr().out == ""


def test_bad_step_list_is_a_usage_error(tmp_path, capsys):
    step_table(tmp_path, [(101.9e-9, 250e-9, 0.0)])
    arguments = ["step", "--period", "4e-9", "--bo-code", "4", "--steps", "1e-7,x",
                 "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 2
    assert capsys.readouterr().out == ""
