# ------------------------------------------------------------------------------
# test_ramp.py  thresholds and code error on the slow ramp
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


# ------------------------------------------------------------------------------
# Bench table
# ------------------------------------------------------------------------------
# Samples sit on odd millivolts at 2 mV a cycle, so a threshold planted on an
# even millivolt reads back exactly: 1.001 V up to 1.319 V and back to 1.001 V.

def ramp_rail(step_mv=2, top_mv=1319, offset_mv=1):
    up = np.arange(1000 + offset_mv, top_mv + 1, step_mv)
    return np.concatenate((up, up[-2::-1])) / 1000.0


def planted(shifts_mv=None, hysteresis_mv=None):
    rising = np.array(nominal_thresholds())
    falling = rising.copy()
    for index, shift in (shifts_mv or {}).items():
        rising[index] += shift / 1000.0
        falling[index] += shift / 1000.0
    for index, (up, down) in (hysteresis_mv or {}).items():
        rising[index] += up / 1000.0
        falling[index] += down / 1000.0
    return rising, falling


def ramp_table(tmp_path, rail=None, code=None, flag=None, **thresholds):
    rail = ramp_rail() if rail is None else rail
    if code is None:
        code = register(thermometer_codes(rail, *planted(**thresholds)))
    flag = code < BO_CODE if flag is None else flag
    columns = monitor_columns(np.arange(len(rail)) * PERIOD, rail, code, flag)
    return read_table(write_table(tmp_path / "samples.txt", columns), MONITOR_COLUMNS)


def run_ramp(tmp_path, **planted_values):
    return measure.ramp(ramp_table(tmp_path, **planted_values), BO_CODE)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_nominal_thresholds_read_zero(tmp_path):
    result = run_ramp(tmp_path)
    assert result.figures == pytest.approx({"code_error_lsb": 0, "flag_errors": 0,
                                            "threshold_error_mv": 0.0,
                                            "hysteresis_mv": 0.0}, abs=1e-9)


def test_high_rising_threshold_reads_positive(tmp_path):
    result = run_ramp(tmp_path, hysteresis_mv={5: (4, 0)})
    rising = np.zeros(15)
    rising[5] = 4.0
    assert result.details["rising_error_mv"] == pytest.approx(rising, abs=1e-9)
    assert result.details["falling_error_mv"] == pytest.approx(np.zeros(15), abs=1e-9)
    assert result.figures["threshold_error_mv"] == pytest.approx(4.0)
    assert result.figures["hysteresis_mv"] == pytest.approx(4.0)
    assert result.figures["code_error_lsb"] == 1


def test_falling_transition_is_not_read_as_rising(tmp_path):
    result = run_ramp(tmp_path, hysteresis_mv={9: (0, -2)})
    falling = np.zeros(15)
    falling[9] = -2.0
    assert result.details["falling_error_mv"] == pytest.approx(falling, abs=1e-9)
    assert result.details["rising_error_mv"] == pytest.approx(np.zeros(15), abs=1e-9)
    assert result.figures["threshold_error_mv"] == pytest.approx(2.0)
    assert result.figures["hysteresis_mv"] == pytest.approx(2.0)


def test_three_millivolts_high_on_a_finer_ramp(tmp_path):
    rail = ramp_rail(step_mv=1, top_mv=1320, offset_mv=0) + 0.5e-3
    result = run_ramp(tmp_path, rail=rail, shifts_mv={5: 3})
    assert result.details["rising_error_mv"][5] == pytest.approx(3.0)
    assert result.details["falling_error_mv"][5] == pytest.approx(3.0)
    assert result.figures["threshold_error_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("shifts", [{3: 4, 10: -6}, {3: -6, 10: 4}])
def test_worst_threshold_either_order(tmp_path, shifts):
    result = run_ramp(tmp_path, shifts_mv=shifts)
    assert result.figures["threshold_error_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("hysteresis", [{3: (2, 0), 10: (4, -2)},
                                        {3: (4, -2), 10: (2, 0)}])
def test_worst_hysteresis_either_order(tmp_path, hysteresis):
    result = run_ramp(tmp_path, hysteresis_mv=hysteresis)
    assert result.figures["hysteresis_mv"] == pytest.approx(6.0)
    assert result.figures["threshold_error_mv"] == pytest.approx(4.0)


def test_late_register_reads_as_hysteresis(tmp_path):
    rail = ramp_rail()
    code = register(register(thermometer_codes(rail, nominal_thresholds())))
    result = run_ramp(tmp_path, code=code)
    assert result.details["rising_error_mv"] == pytest.approx(np.full(15, 2.0))
    assert result.details["falling_error_mv"] == pytest.approx(np.full(15, -2.0))
    assert result.figures["hysteresis_mv"] == pytest.approx(4.0)


def test_unregistered_code_reads_early_and_keeps_sign(tmp_path):
    rail = ramp_rail()
    result = run_ramp(tmp_path, code=thermometer_codes(rail, nominal_thresholds()))
    assert result.details["rising_error_mv"] == pytest.approx(np.full(15, -2.0))
    assert result.figures["hysteresis_mv"] == pytest.approx(-4.0)


@pytest.mark.parametrize("index", [3, 10])
def test_worst_hysteresis_keeps_its_sign(tmp_path, index):
    # Read early, every threshold shows -4 mV, and the planted one +2 mV.
    rail = ramp_rail()
    rising, falling = planted(hysteresis_mv={index: (4, -2)})
    result = run_ramp(tmp_path, code=thermometer_codes(rail, rising, falling))
    assert result.details["hysteresis_mv"][index] == pytest.approx(2.0)
    assert result.figures["hysteresis_mv"] == pytest.approx(-4.0)


def test_code_and_flag_errors_are_counted(tmp_path):
    rail = ramp_rail()
    code = register(thermometer_codes(rail, nominal_thresholds()))
    code[200] += 2
    flag = code < BO_CODE
    flag[[10, 300, 301]] = ~flag[[10, 300, 301]]
    figures = run_ramp(tmp_path, code=code, flag=flag).figures
    assert figures["code_error_lsb"] == 2
    assert figures["flag_errors"] == 3


def test_first_two_rows_are_not_judged(tmp_path):
    rail = ramp_rail()
    code = register(thermometer_codes(rail, nominal_thresholds()))
    code[1] = 9
    assert run_ramp(tmp_path, code=code).figures["code_error_lsb"] == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_ramp_that_stops_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="threshold 14 .* rising"):
        run_ramp(tmp_path, rail=ramp_rail(top_mv=1299))


def test_comparator_stuck_high_fails(tmp_path):
    # Comparator 7 holds the code at 1 or more, so threshold 0 never falls.
    with pytest.raises(MeasureError, match="threshold 0 .* falling half"):
        run_ramp(tmp_path, hysteresis_mv={7: (0, -400)})


def test_command_prints_figures_and_thresholds(tmp_path, capsys):
    ramp_table(tmp_path, hysteresis_mv={2: (4, 0)})
    arguments = ["ramp", "--period", "4e-9", "--bo-code", "4",
                 "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["code_error_lsb = 1", "flag_errors = 0",
                                         "threshold_error_mv = 4.0000",
                                         "hysteresis_mv = 4.0000"]
    notes = captured.err.splitlines()
    assert len(notes) == 15
    assert "threshold  2  1.060 V  rising   +4.00 mV" in notes[2]


def test_command_fails_without_figures(tmp_path, capsys):
    ramp_table(tmp_path, rail=ramp_rail(top_mv=1299))
    arguments = ["ramp", "--period", "4e-9", "--bo-code", "4",
                 "--file", str(tmp_path / "samples.txt")]
    assert measure_bench.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
