# ------------------------------------------------------------------------------
# test_records.py  fine ramp and droop records of the model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import model_records
from ache_gauge import MeasureError
from ache_gauge.records import (DROOP_BASE, code_error, deepest_codes, droop_train,
                                falling_transitions, ramp_points, threshold_errors)
from ache_gauge.transfer import THRESHOLDS

PERIOD = 4e-9


def test_ramp_points_up_and_back():
    points = ramp_points(PERIOD, 1.0, 1.32, 2e-3)
    assert points[2] == (pytest.approx(163 * PERIOD), 1.32)
    assert points[-1] == (pytest.approx(329 * PERIOD), 1.0)


def test_falling_transitions_between_samples():
    rail = 1.1 - 2e-3 * np.arange(40)
    bits = np.column_stack([rail > 1.0405, rail > 1.0611]).astype(int)
    assert falling_transitions(rail, bits) == pytest.approx([1.041, 1.061])


def test_falling_transition_on_a_rising_ramp_fails():
    rail = 1.0 + 2e-3 * np.arange(40)
    with pytest.raises(MeasureError, match="from 1 to 0"):
        falling_transitions(rail, (rail[:, None] > 1.03).astype(int))


def test_threshold_errors_sign():
    errors = threshold_errors(THRESHOLDS + 3e-3)
    assert errors == pytest.approx(np.full(15, 3e-3))


def test_code_error_counts_the_registered_cycle():
    rail = np.array([1.01, 1.03, 1.05, 1.07])
    assert code_error(rail, [0, 0, 1, 2]) == 0
    assert code_error(rail, [0, 0, 1, 4]) == 2
    assert code_error(rail, [0, 1, 2, 3]) == 1


def test_droop_train_depths_and_lengths():
    droops, points = droop_train(PERIOD, depths=[1, 3], lengths=[2, 5])
    assert [(droop.depth, droop.cycles) for droop in droops] == [(1, 2), (1, 5), (3, 2), (3, 5)]
    bottoms = sorted({volts for _, volts in points if volts < DROOP_BASE})
    assert bottoms == pytest.approx([DROOP_BASE - 0.06, DROOP_BASE - 0.02])


def test_deepest_codes_against_ideal_in_both_orders():
    droops, _ = droop_train(PERIOD, depths=[2, 4], lengths=[3], gap_cycles=10, phase=0.0)
    code = np.full(60, 10)
    code[12:15] = 8
    code[30:34] = 7
    rows = deepest_codes(droops, PERIOD, code)
    assert rows == [(2, 3, 8, 8), (4, 3, 7, 6)]


def test_deepest_codes_past_the_end_fails():
    droops, _ = droop_train(PERIOD, depths=[2], lengths=[3], gap_cycles=10, phase=0.0)
    with pytest.raises(MeasureError, match="end before"):
        deepest_codes(droops, PERIOD, np.full(15, 10))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="vref_pin_mv"):
        model_records.vref_of(tmp_path)
    (tmp_path / "command.log").write_text("vref_pin_mv = garbled\n")
    with pytest.raises(MeasureError, match="vref_pin_mv"):
        model_records.vref_of(tmp_path)
