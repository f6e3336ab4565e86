# ------------------------------------------------------------------------------
# test_model_fit.py  parameter fits and transitions of the model bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import model_bench
from ache_gauge import MeasureError
from ache_gauge.model_fit import (charge, decision_delay, divider_response, first_crossing,
                                  fit_delay, largest_difference, recovery_time,
                                  sweep_lag, transitions)

NS = 1e-9


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_of_a_line_in_both_directions():
    time = np.linspace(0, 10 * NS, 101)
    rising = time / NS
    assert first_crossing(time, rising, 2.5, 0, 10 * NS, True) == pytest.approx(2.5 * NS)
    assert first_crossing(time, -rising, -7.25, 0, 10 * NS, False) == pytest.approx(7.25 * NS)


def test_crossing_in_the_wrong_direction_fails():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError, match="no falling crossing"):
        first_crossing(time, time / NS, 2.5, 0, 10 * NS, False)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
# A 150 mV rail step through a divider of static ratio 0.5 whose capacitive
# step is 0.4 of the rail step and whose residual decays with 2 ns.

def divider_step(ratio=0.5, step=0.4, tau=2 * NS, direction=-1):
    time = np.linspace(0, 40 * NS, 40001)
    edge_start, edge_stop = 10 * NS, 11 * NS
    change = direction * 0.15
    vpin = 1.2 + change * np.clip((time - edge_start) / (edge_stop - edge_start), 0, 1)
    residual = np.where(time >= edge_stop,
                        (step - ratio) * change * np.exp(-(time - edge_stop) / tau),
                        (step - ratio) * (vpin - 1.2))
    vsense = ratio * vpin + residual
    return time, vpin, vsense, edge_start, edge_stop


@pytest.mark.parametrize("direction", [-1, 1])
def test_divider_known_answer(direction):
    time, vpin, vsense, start, stop = divider_step(direction=direction)
    result = divider_response(time, vpin, vsense, start, stop, 40 * NS)
    assert result.ratio == pytest.approx(0.5, abs=1e-5)
    assert result.step == pytest.approx(0.4 * 1 + 0.1 * (1 - np.exp(-0.05)), rel=2e-3)
    assert result.tau == pytest.approx(2 * NS, rel=0.02)


def test_divider_time_constant_tracks_a_factor_of_two():
    time, vpin, vsense, start, stop = divider_step(tau=4 * NS)
    assert divider_response(time, vpin, vsense, start, stop, 40 * NS).tau == pytest.approx(4 * NS, rel=0.02)


def test_divider_without_a_step_fails():
    time, vpin, vsense, start, stop = divider_step()
    with pytest.raises(MeasureError, match="too small"):
        divider_response(time, np.full_like(vpin, 1.2), vsense, start, stop, 40 * NS)


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_delay_fit_known_answer():
    overdrives = np.array([4e-3, 8e-3, 16e-3])
    delays = 5 * NS - 1.2 * NS * np.log(overdrives / 1e-3)
    fixed, regen = fit_delay(overdrives, delays)
    assert fixed == pytest.approx(5 * NS, rel=1e-6)
    assert regen == pytest.approx(1.2 * NS, rel=1e-6)
    assert decision_delay(2e-3, fixed, regen) == pytest.approx(5 * NS - 1.2 * NS * np.log(2))


def test_delay_fit_keeps_regeneration_positive():
    fixed, regen = fit_delay([4e-3, 8e-3], [3 * NS, 4 * NS])
    assert (fixed, regen) == (pytest.approx(3.5 * NS), 0.0)


def test_delay_fit_rejects_a_step_that_did_not_cross():
    with pytest.raises(MeasureError, match="did not cross"):
        fit_delay([-1e-3, 8e-3], [3 * NS, 4 * NS])


def test_sweep_lag_solves_its_equation():
    slope, fixed, regen = 0.125e6, 7 * NS, 1.2 * NS
    lag = sweep_lag(slope, fixed, regen)
    assert lag == pytest.approx(decision_delay(slope * lag, fixed, regen), rel=1e-9)
    assert sweep_lag(-slope, fixed, regen) == pytest.approx(lag)
    assert sweep_lag(2 * slope, fixed, regen) < lag


# ------------------------------------------------------------------------------
# Charge and recovery
# ------------------------------------------------------------------------------

def test_charge_of_a_pulse_above_its_baseline():
    time = np.linspace(0, 20 * NS, 20001)
    current = 1e-6 + np.where((time > 10 * NS) & (time < 12 * NS), 50e-6, 0.0)
    assert charge(time, current, 9 * NS, 15 * NS, 0, 9 * NS) == pytest.approx(100e-15, rel=1e-3)
    assert charge(time, -current, 9 * NS, 15 * NS, 0, 9 * NS) == pytest.approx(-100e-15, rel=1e-3)


def test_recovery_of_a_dip():
    time = np.linspace(0, 30 * NS, 30001)
    tap = 0.6 - 5e-3 * np.where(time >= 10 * NS, np.exp(-(time - 10 * NS) / (1.5 * NS)), 0)
    recovery, size = recovery_time(time, tap, 0.6, 9 * NS, 30 * NS)
    assert recovery == pytest.approx(1.5 * NS, rel=0.01)
    assert size == pytest.approx(-5e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Transitions and the worst difference
# ------------------------------------------------------------------------------

def ramp_bits(rail, thresholds):
    return np.column_stack([rail > threshold for threshold in thresholds]).astype(int)


def test_transitions_between_samples():
    rail = 1.0 + 2e-3 * np.arange(161)
    bits = ramp_bits(rail, [1.0205, 1.0431])
    found, outside = transitions(rail, bits)
    assert found == pytest.approx([1.021, 1.043])
    assert outside == []


def test_transitions_outside_the_ramp_are_bounds():
    rail = 1.0 + 2e-3 * np.arange(20)
    found, outside = transitions(rail, ramp_bits(rail, [0.99, 1.01, 1.5]))
    assert found == pytest.approx([1.0, 1.011, rail[-1]])
    assert outside == [0, 2]


def test_transitions_garbled_fails():
    with pytest.raises(MeasureError, match="one row of bits"):
        transitions(np.arange(5.0), np.zeros((4, 2)))


def test_largest_difference_in_both_orders():
    assert largest_difference([1.02, 1.04], [1.025, 1.038]) == (pytest.approx(5e-3), 0)
    assert largest_difference([1.02, 1.04], [1.018, 1.047]) == (pytest.approx(7e-3), 1)


def test_model_samples_garbled(tmp_path):
    path = tmp_path / "model_samples.txt"
    path.write_text("0 1.0 0 0\n")
    with pytest.raises(MeasureError, match="columns"):
        model_bench.read_model_samples(path)
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.read_model_samples(tmp_path / "absent.txt")
