# ------------------------------------------------------------------------------
# test_convert.py  wrong codes at the sixteen code centres
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from ache_gauge import MeasureError, measure, read_table
from ache_gauge.transfer import MONITOR_COLUMNS
from synthetic import (monitor_columns, nominal_thresholds, register, thermometer_codes,
                       write_table)

PERIOD   = 4e-9
BO_CODE  = 4
CENTRES  = [round(1.01 + 0.02 * level, 6) for level in range(16)]


# ------------------------------------------------------------------------------
# Bench table
# ------------------------------------------------------------------------------
# Eight samples a level, each 1.5 mV under its centre as the pin drop would
# leave it. Settled rows: seven a level, six on the last one, 111 in all.

def convert_rail(cycles=8):
    return np.repeat(np.array(CENTRES) - 1.5e-3, cycles)


def convert_table(tmp_path, rail=None, code=None, flag=None, extra=None):
    rail = convert_rail() if rail is None else rail
    if code is None:
        code = register(thermometer_codes(rail, nominal_thresholds()))
    flag = code < BO_CODE if flag is None else flag
    columns = monitor_columns(np.arange(len(rail)) * PERIOD, rail, code, flag)
    columns.update(extra or {})
    path = write_table(tmp_path / "samples.txt", columns)
    return read_table(path, MONITOR_COLUMNS)


def run_convert(tmp_path, bo_code=BO_CODE, level_cycles=8, **planted):
    return measure.convert(convert_table(tmp_path, **planted), bo_code, level_cycles).figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_monitor_has_no_wrong_code(tmp_path):
    figures = run_convert(tmp_path, extra={"v(therm)": np.zeros(128)})
    assert figures == {"wrong_codes": 0, "judged_samples": 111}


def test_planted_wrong_codes_are_counted(tmp_path):
    code = register(thermometer_codes(convert_rail(), nominal_thresholds()))
    code[[20, 45, 100]] += 1
    assert run_convert(tmp_path, code=code)["wrong_codes"] == 3


def test_rows_after_a_level_change_are_not_judged(tmp_path):
    code = register(thermometer_codes(convert_rail(), nominal_thresholds()))
    code[[9, 17, 25]] = 15
    assert run_convert(tmp_path, code=code) == {"wrong_codes": 0, "judged_samples": 111}


def test_wrong_flag_alone_is_counted(tmp_path):
    code = register(thermometer_codes(convert_rail(), nominal_thresholds()))
    flag = code < BO_CODE
    flag[[30, 90]] = ~flag[[30, 90]]
    assert run_convert(tmp_path, code=code, flag=flag)["wrong_codes"] == 2


def test_flag_is_set_below_the_pin_code_only(tmp_path):
    # Level 4 holds code 4: its flag is low at BO_CODE 4 and high at BO_CODE 5.
    assert run_convert(tmp_path, bo_code=5)["wrong_codes"] == 7


def test_unregistered_code_is_wrong_at_each_level_change(tmp_path):
    code = thermometer_codes(convert_rail(), nominal_thresholds())
    assert run_convert(tmp_path, code=code)["wrong_codes"] == 15


def test_rows_off_centre_are_not_judged(tmp_path):
    rail = convert_rail()
    rail[50] = CENTRES[6] + 2.5e-3
    assert run_convert(tmp_path, rail=rail, level_cycles=7)["judged_samples"] == 109


def test_five_cycles_a_level(tmp_path):
    # Four settled rows a level, three on the last one: 63 in all.
    code = register(thermometer_codes(convert_rail(5), nominal_thresholds()))
    code[[12, 47]] += 1
    figures = run_convert(tmp_path, rail=convert_rail(5), code=code, level_cycles=5)
    assert figures == {"wrong_codes": 2, "judged_samples": 63}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_level_with_three_settled_rows_fails(tmp_path):
    rail = convert_rail()
    rail[[57, 60]] = CENTRES[7] + 3e-3
    with pytest.raises(MeasureError, match="1.150 V with 3"):
        run_convert(tmp_path, rail=rail)


def test_short_holds_fail_against_longer_level_cycles(tmp_path):
    with pytest.raises(MeasureError, match="16 code centres have fewer than 6"):
        run_convert(tmp_path, rail=convert_rail(5))


def test_level_held_three_of_five_cycles_fails(tmp_path):
    rail = np.delete(convert_rail(5), [31, 32])
    with pytest.raises(MeasureError, match="1.130 V with 2"):
        run_convert(tmp_path, rail=rail, level_cycles=5)


def test_missing_level_fails(tmp_path):
    rail = convert_rail()[:120]
    with pytest.raises(MeasureError, match="1 code centres"):
        run_convert(tmp_path, rail=rail)
