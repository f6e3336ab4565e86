# ------------------------------------------------------------------------------
# test_slice.py  threshold and hysteresis of one slice
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import judge
from ache_gauge import MeasureError, measure, read_table
from ache_gauge.synthetic import (comparator_states, levels, monitor_columns, register,
                                  write_table)

PERIOD  = 4e-9
COLUMNS = ("time", "vpin", "therm")
CASES   = Path(__file__).resolve().parents[2] / "tests" / "cases"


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


def figures(table, shift=0):
    return measure.slice_threshold(table, shift).figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_threshold_three_millivolts_high(tmp_path):
    result = figures(slice_table(tmp_path, rising=1.023))
    assert result == pytest.approx({"threshold_mv": 1023.0, "hysteresis_mv": 0.0})


def test_falling_transition_sets_sign_of_hysteresis(tmp_path):
    result = figures(slice_table(tmp_path, rising=1.020, falling=1.014))
    assert result == pytest.approx({"threshold_mv": 1017.0, "hysteresis_mv": 6.0})


def test_shifted_latch_output(tmp_path):
    table = slice_table(tmp_path, rising=1.020, falling=1.014, shift=1)
    assert figures(table, shift=1) == pytest.approx({"threshold_mv": 1017.0,
                                                      "hysteresis_mv": 6.0})
    assert figures(table, shift=0) == pytest.approx({"threshold_mv": 1017.0,
                                                      "hysteresis_mv": 8.0})


def test_spurious_first_sample_is_ignored(tmp_path):
    table = slice_table(tmp_path, rising=1.022)
    table["therm"][0] = table["vpin"][0]
    assert figures(table)["threshold_mv"] == pytest.approx(1022.0)


def test_ngspice_table_of_an_ideal_comparator(capsys):
    arguments = ["slice", "--period", "4e-9", "--file", str(CASES / "slice_wrdata.txt")]
    assert judge.main(arguments) == 0
    assert capsys.readouterr().out == "threshold_mv = 1020.0000\nhysteresis_mv = 0.0000\n"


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
    assert judge.main(["slice", "--period", "4e-9", "--file", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == f"judge.py slice: {path} lacks column v(therm)"
