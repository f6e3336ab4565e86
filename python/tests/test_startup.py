# ------------------------------------------------------------------------------
# test_startup.py  settling after the rail ramps up and self-bias check
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, measure, read_table
from ache_gauge.transfer import MONITOR_COLUMNS
from synthetic import monitor_columns, write_table

PERIOD     = 4e-9
BO_CODE    = 4
ROWS       = 100
LEVEL_TIME = 100e-9
CASES      = Path(__file__).resolve().parents[2] / "tests" / "cases"


# ------------------------------------------------------------------------------
# Bench table
# ------------------------------------------------------------------------------
# The rail reaches its level at 100 ns (row 25). Rows before `settled` hold
# code 3, which no sample on the ramp or at the level allows.

def startup_table(tmp_path, level=1.21, settled=30, code=10, flag_flips=()):
    time = np.arange(ROWS) * PERIOD
    rail = level * np.clip(time / LEVEL_TIME, 0.0, 1.0)
    codes = np.where(np.arange(ROWS) < settled, 3, code)
    flag = codes < BO_CODE
    flag[list(flag_flips)] = ~flag[list(flag_flips)]
    columns = monitor_columns(time, rail, codes, flag)
    return write_table(tmp_path / "samples.txt", columns)


def settle_ns(path):
    table = read_table(path, MONITOR_COLUMNS)
    return measure.startup(table, BO_CODE, PERIOD, LEVEL_TIME).figures["settle_ns"]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settles_at_the_first_run_of_eight(tmp_path):
    assert settle_ns(startup_table(tmp_path)) == pytest.approx(20.0)


def test_run_of_seven_is_not_enough(tmp_path):
    path = startup_table(tmp_path)
    table = read_table(path, MONITOR_COLUMNS)
    codes = np.where(np.arange(ROWS) < 30, 3, 10)
    codes[37] = 11
    write_table(path, monitor_columns(table["time"], table["vpin"], codes, codes < BO_CODE))
    assert settle_ns(path) == pytest.approx(52.0)


def test_toggling_codes_are_not_settled(tmp_path):
    path = startup_table(tmp_path, level=1.205)
    table = read_table(path, MONITOR_COLUMNS)
    codes = np.where(np.arange(ROWS) % 2, 9, 10)
    codes[40:] = 9
    write_table(path, monitor_columns(table["time"], table["vpin"], codes, codes < BO_CODE))
    assert settle_ns(path) == pytest.approx(56.0)


def test_wrong_flag_breaks_the_run(tmp_path):
    assert settle_ns(startup_table(tmp_path, flag_flips=[33])) == pytest.approx(36.0)


# Row 25 still holds the sample taken on the ramp at 96 ns, so the earliest
# settled row is row 26.

@pytest.mark.parametrize("code", [9, 10])
def test_codes_within_eight_millivolts_are_allowed(tmp_path, code):
    assert settle_ns(startup_table(tmp_path, level=1.205, settled=0,
                                   code=code)) == pytest.approx(4.0)


@pytest.mark.parametrize("code", [8, 11])
def test_codes_beyond_eight_millivolts_fail(tmp_path, code):
    with pytest.raises(MeasureError, match="no run of 8"):
        settle_ns(startup_table(tmp_path, level=1.205, settled=0, code=code))


def test_never_settled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run of 8"):
        settle_ns(startup_table(tmp_path, settled=95))


# ------------------------------------------------------------------------------
# Step to a level above code 0
# ------------------------------------------------------------------------------
# The rail holds 1.01 V, where reset's code 0 is also the ideal code, until
# 300 ns and then moves to 1.03 V. Code 1 is right from `settled` on.

STEP_TIME = 301e-9


def step_table(tmp_path, settled=78, second=1.03):
    time = np.arange(ROWS) * PERIOD
    rail = 1.01 * np.clip(time / LEVEL_TIME, 0.0, 1.0)
    rail[time > 301e-9] = second
    codes = np.where(np.arange(ROWS) < settled, 0, 1 if second > 1.02 else 0)
    columns = monitor_columns(time, rail, codes, codes < BO_CODE)
    return read_table(write_table(tmp_path / "samples.txt", columns), MONITOR_COLUMNS)


def test_step_is_timed_from_the_second_level(tmp_path):
    result = measure.startup(step_table(tmp_path), BO_CODE, PERIOD, LEVEL_TIME, STEP_TIME)
    assert result.figures["settle_ns"] == pytest.approx(312.0 - 301.0)


def test_reset_code_at_the_first_level_does_not_count(tmp_path):
    # Without the step time the reset code at 1.01 V reads as settled at once.
    table = step_table(tmp_path)
    assert measure.startup(table, BO_CODE, PERIOD, LEVEL_TIME).figures["settle_ns"] == 0.0
    late = step_table(tmp_path, settled=94)
    with pytest.raises(MeasureError, match="no run of 8"):
        measure.startup(late, BO_CODE, PERIOD, LEVEL_TIME, STEP_TIME)


def test_level_without_a_step_is_timed_from_the_first_level(tmp_path):
    table = read_table(startup_table(tmp_path), MONITOR_COLUMNS)
    result = measure.startup(table, BO_CODE, PERIOD, LEVEL_TIME, STEP_TIME)
    assert result.figures["settle_ns"] == pytest.approx(20.0)


def test_step_time_outside_the_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.startup(step_table(tmp_path), BO_CODE, PERIOD, LEVEL_TIME, 900e-9)


# ------------------------------------------------------------------------------
# Self-bias nodes
# ------------------------------------------------------------------------------

def run_startup(tmp_path, monkeypatch, capsys, bias):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup_table(tmp_path)
    arguments = ["startup", "--period", "4e-9", "--bo-code", "4",
                 "--level-time", "100e-9", "--bias", bias]
    status = measure_bench.main(arguments)
    return status, capsys.readouterr()


@pytest.mark.parametrize("rows", ["0.612 0.600\n0.450 0.455\n",
                                  "0.450 0.455\n0.612 0.600\n"])
def test_worst_bias_row_either_order(tmp_path, monkeypatch, capsys, rows):
    (tmp_path / "bias.txt").write_text(rows)
    status, captured = run_startup(tmp_path, monkeypatch, capsys, "bias.txt")
    assert status == 0
    assert captured.out == "settle_ns = 20.0000\nbias_worst_mv = 12.0000\n"


def test_bias_row_over_limit_fails_by_name(tmp_path, monkeypatch, capsys):
    (tmp_path / "bias.txt").write_text("0.600 0.605\n0.700 0.725\n0.500 0.490\n")
    status, captured = run_startup(tmp_path, monkeypatch, capsys, "bias.txt")
    assert status == 1
    assert "bias_worst_mv = 25.0000" in captured.out
    assert "bias row 2 is 25.00 mV" in captured.err.splitlines()[-1]


def test_bias_file_with_comment_and_absolute_path(tmp_path, monkeypatch, capsys):
    status, captured = run_startup(tmp_path, monkeypatch, capsys,
                                   str(CASES / "bias_rows.txt"))
    assert status == 0
    assert captured.out.splitlines()[-1] == "bias_worst_mv = 12.0000"


@pytest.mark.parametrize("text", [None, "", "0.61 0.60\n0.61 x\n"])
def test_bad_bias_file_fails(tmp_path, monkeypatch, capsys, text):
    if text is not None:
        (tmp_path / "bias.txt").write_text(text)
    status, captured = run_startup(tmp_path, monkeypatch, capsys, "bias.txt")
    assert status == 1
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
