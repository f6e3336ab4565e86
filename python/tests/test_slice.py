# ------------------------------------------------------------------------------
# test_slice.py  threshold and hysteresis of one slice
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, measure, read_table
from synthetic import comparator_states, levels, monitor_columns, register, write_table

PERIOD  = 4e-9
COLUMNS = ("time", "vpin", "therm")


# ------------------------------------------------------------------------------
# Bench table
# ------------------------------------------------------------------------------
# Samples sit half a millivolt off the millivolt grid at 1 mV a cycle, from
# 0.9805 V up to 1.0595 V and back, so a transition planted on a whole
# millivolt reads back exactly.

def slice_rail(top=1.0595):
    up = np.round(np.arange(0.9805, top + 1e-6, 1e-3), 6)
    return np.concatenate((up, up[-2::-1]))


def slice_table(tmp_path, rising=1.020, falling=None, rail=None, shift=0):
    rail = slice_rail() if rail is None else rail
    bits = comparator_states(rail, rising, falling)
    if shift:
        bits = register(bits, reset_code=False)
    columns = {"time": np.arange(len(rail)) * PERIOD, "v(vpin)": rail,
               "v(therm)": levels(bits, rail)}
    return read_table(write_table(tmp_path / "samples.txt", columns), COLUMNS)


def figures(table, shift=0, **options):
    return measure.slice_threshold(table, shift, **options).figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_threshold_three_millivolts_high(tmp_path):
    result = figures(slice_table(tmp_path, rising=1.023))
    assert result == pytest.approx({"threshold_mv": 1023.0, "hysteresis_mv": 0.0,
                                    "threshold_error_mv": 3.0})


def test_falling_transition_sets_sign_of_hysteresis(tmp_path):
    result = figures(slice_table(tmp_path, rising=1.020, falling=1.014))
    assert result == pytest.approx({"threshold_mv": 1017.0, "hysteresis_mv": 6.0,
                                    "threshold_error_mv": 6.0})


def test_shifted_latch_output(tmp_path):
    table = slice_table(tmp_path, rising=1.020, falling=1.014, shift=1)
    assert figures(table, shift=1) == pytest.approx({"threshold_mv": 1017.0,
                                                      "hysteresis_mv": 6.0,
                                                      "threshold_error_mv": 6.0})
    assert figures(table, shift=0) == pytest.approx({"threshold_mv": 1017.0,
                                                      "hysteresis_mv": 8.0,
                                                      "threshold_error_mv": 7.0})


@pytest.mark.parametrize("rising, falling, error", [(1.026, 1.018, 6.0),
                                                    (1.022, 1.012, 8.0),
                                                    (1.017, 1.013, 7.0)])
def test_threshold_error_takes_the_worse_edge(tmp_path, rising, falling, error):
    result = figures(slice_table(tmp_path, rising=rising, falling=falling))
    assert result["threshold_error_mv"] == pytest.approx(error)


def test_threshold_error_from_the_given_nominal(tmp_path):
    table = slice_table(tmp_path, rising=1.043, falling=1.039)
    assert figures(table, nominal=1.04)["threshold_error_mv"] == pytest.approx(3.0)
    assert figures(table)["threshold_error_mv"] == pytest.approx(23.0)


def test_spurious_first_sample_is_ignored(tmp_path):
    table = slice_table(tmp_path, rising=1.022)
    table["therm"][0] = table["vpin"][0]
    assert figures(table)["threshold_mv"] == pytest.approx(1022.0)


def test_command_prints_threshold_and_error(tmp_path, capsys):
    slice_table(tmp_path, rising=1.044, falling=1.040)
    arguments = ["slice", "--period", "4e-9", "--nominal", "1.04",
                 "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 0
    assert capsys.readouterr().out == ("threshold_mv = 1042.0000\nhysteresis_mv = 4.0000\n"
                                       "threshold_error_mv = 4.0000\n")


def test_bad_nominal_is_a_usage_error(tmp_path, capsys):
    slice_table(tmp_path)
    arguments = ["slice", "--period", "4e-9", "--nominal", "-1.02",
                 "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 2
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_rail_that_never_reaches_the_threshold_fails(tmp_path):
    table = slice_table(tmp_path, rising=1.020, rail=slice_rail(top=1.0155))
    with pytest.raises(MeasureError, match="never switches to 1"):
        figures(table)


def test_latch_that_never_falls_fails(tmp_path):
    table = slice_table(tmp_path, rising=1.020, falling=0.95)
    with pytest.raises(MeasureError, match="never switches to 0"):
        figures(table)


def test_slice_without_therm_column_fails(tmp_path, capsys):
    time = np.arange(10) * PERIOD
    columns = monitor_columns(time, np.full(10, 1.02), np.zeros(10, int), np.ones(10))
    path = write_table(tmp_path / "samples.txt", columns)
    assert measure_bench.main(["slice", "--period", "4e-9", "--file", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == f"measure_bench.py slice: {path} lacks column v(therm)"
