# ------------------------------------------------------------------------------
# test_model_taps.py  ladder taps against the model's
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

import model_taps
from ache_gauge import MeasureError
from synthetic import write_table

VREF  = 0.649
START = 20e-9
STOP  = 24e-9


def designed(vref):
    return [vref * (51 + index) / 65 for index in range(15)]


# Taps at their designed ratios plus a ripple that cancels over the window,
# with one tap moved by `error` volts.
def taps_table(path, moved=None, error=0.0):
    time = np.linspace(0.0, 24e-9, 2401)
    ripple = 2e-3 * np.sin(2 * np.pi * time / 4e-9)
    columns = {"time": time, "v(vref)": np.full_like(time, VREF)}
    for index, level in enumerate(designed(VREF)[:14]):
        shift = error if index == moved else 0.0
        columns[f"v(xdut.xcore.tap_{index})"] = level + shift + ripple
    return write_table(path, columns)


# ------------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------------

def test_average_of_a_ramp_is_its_middle():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    assert model_taps.window_average(time, 3.0 * time, 1.0, 3.0) == pytest.approx(6.0)


def test_average_of_a_square_wave_follows_its_duty():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    signal = np.array([1.0, 1.0, 0.0, 0.0])
    assert model_taps.window_average(time, signal, 0.0, 4.0) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_window_outside_the_run_or_empty_fails(start, stop):
    time = np.array([0.0, 4.0])
    with pytest.raises(MeasureError):
        model_taps.window_average(time, time, start, stop)


def test_circuit_taps_average_out_the_ripple(tmp_path):
    vref, taps = model_taps.circuit_taps(taps_table(tmp_path / "taps.txt"), START, STOP)
    assert vref == pytest.approx(VREF)
    assert len(taps) == 14
    assert np.allclose(taps, designed(VREF)[:14], atol=1e-6)


# ------------------------------------------------------------------------------
# Worst tap
# ------------------------------------------------------------------------------

def test_worst_difference_finds_the_moved_tap_either_sign(tmp_path):
    for error in (3e-3, -3e-3):
        vref, taps = model_taps.circuit_taps(taps_table(tmp_path / "taps.txt", 5, error),
                                             START, STOP)
        worst, index = model_taps.worst_difference(taps, designed(vref))
        assert index == 5
        assert worst == pytest.approx(3e-3, rel=1e-3)


def test_worst_difference_takes_the_larger_in_both_orders():
    model = [0.5, 0.6, 0.7]
    assert model_taps.worst_difference([0.501, 0.602, 0.7], model) == (pytest.approx(0.002), 1)
    assert model_taps.worst_difference([0.502, 0.601, 0.7], model) == (pytest.approx(0.002), 0)


def test_too_few_model_taps_fail():
    with pytest.raises(MeasureError):
        model_taps.worst_difference([0.5, 0.6], [0.5])


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def model_lines(count=15):
    return "\n".join(f"tap {index} {value:.9f}" for index, value in
                     enumerate(designed(0.65)[:count])) + "\n"


def test_model_lines_are_read_in_order():
    assert model_taps.parse_model_taps(model_lines()) == pytest.approx(designed(0.65))


@pytest.mark.parametrize("text", [
    model_lines(14),
    model_lines() + "tap 3 0.5\n",
    model_lines().replace("tap 7", "tap x"),
    model_lines() + "$finish called\n",
    "",
])
def test_missing_repeated_or_garbled_model_lines_fail(text):
    with pytest.raises(MeasureError):
        model_taps.parse_model_taps(text)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_the_model_gives_its_designed_ratios(tmp_path):
    taps = model_taps.model_taps(0.64, tmp_path)
    assert taps[0] == pytest.approx(0.64 * 51 / 65, abs=1e-9)
    assert taps[14] == pytest.approx(0.64, abs=1e-9)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert model_taps.main(["--start", "20e-9", "--stop", "24e-9",
                            "--file", str(tmp_path / "none.txt")]) == 1


def test_table_without_a_tap_fails(tmp_path):
    path = taps_table(tmp_path / "taps.txt")
    text = path.read_text().replace("v(xdut.xcore.tap_9)", "v(xdut.xcore.tap_x)")
    path.write_text(text)
    assert model_taps.main(["--start", "20e-9", "--stop", "24e-9", "--file", str(path)]) == 1


def test_garbled_table_fails(tmp_path):
    path = taps_table(tmp_path / "taps.txt")
    path.write_text(path.read_text() + " 2.5e-08 garbled\n")
    assert model_taps.main(["--start", "20e-9", "--stop", "24e-9", "--file", str(path)]) == 1


def test_whole_run_prints_the_moved_tap(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    taps_table(tmp_path / "taps.txt", 0, 11e-3)
    assert model_taps.main(["--start", "20e-9", "--stop", "24e-9"]) == 0
    printed = capsys.readouterr().out
    assert "worst_tap = 0" in printed
    assert "tap_error_mv = 11.0" in printed
