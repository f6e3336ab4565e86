# ------------------------------------------------------------------------------
# test_noise.py  noise totals by block and the worst comparator
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

import noise_figures
from ache_gauge import MeasureError
from ache_gauge.noise import blocks, device_totals, noise_figures as figures_of, read_totals

CASES  = Path(__file__).resolve().parents[2] / "tests" / "cases"
TOTALS = CASES / "noise_totals.txt"


def scaled(tmp_path, name, factor, total=None):
    """The case file with every value times factor, or a changed total."""
    lines = []
    for line in TOTALS.read_text().splitlines():
        key, value = line.rsplit(" = ", 1)
        value = float(value) * factor
        if key == "inoise_total" and total is not None:
            value = total
        lines.append(f"{key} = {value:.10e}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# The case holds devices of 3 and 4 uV in the divider, 5 and 12 uV in the
# ladder, 100 uV in comparator 0, 20 uV in comparator 14 and 1 uV in rref.
# Their sources carry wrong values on purpose, as ngspice 45 prints them.

def test_blocks_of_comparator_0():
    total, devices = device_totals(read_totals(TOTALS))
    assert total == pytest.approx(102.932e-6, rel=1e-5)
    assert len(devices) == 7
    shares = blocks(devices, "xc0")
    assert shares == pytest.approx({"divider": 5e-6, "ladder": 13e-6, "comparator": 100e-6,
                                    "other": math.sqrt(401) * 1e-6})


def test_blocks_of_comparator_14():
    _, devices = device_totals(read_totals(TOTALS))
    shares = blocks(devices, "xc14")
    assert shares["comparator"] == pytest.approx(20e-6)
    assert shares["other"] == pytest.approx(math.sqrt(10001) * 1e-6)


def test_figures_in_microvolts(tmp_path):
    result = figures_of({0: TOTALS})
    assert result["input_noise0_uv"] == pytest.approx(102.932, rel=1e-5)
    assert result["divider_noise0_uv"] == pytest.approx(5.0)
    assert result["ladder_noise0_uv"] == pytest.approx(13.0)
    assert result["input_noise_uv"] == pytest.approx(102.932, rel=1e-5)
    assert result["rail_noise_uv"] == pytest.approx(205.864, rel=1e-5)


@pytest.mark.parametrize("order", [(0, 14), (14, 0)])
def test_worst_comparator_in_either_order(tmp_path, order):
    louder = scaled(tmp_path, "louder.txt", 1.5)
    paths = {0: TOTALS, 14: louder}
    result = figures_of({index: paths[index] for index in order})
    assert result["input_noise14_uv"] == pytest.approx(154.398, rel=1e-5)
    assert result["input_noise_uv"] == pytest.approx(154.398, rel=1e-5)
    assert result["rail_noise_uv"] == pytest.approx(308.796, rel=1e-5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_devices_that_miss_the_total_fail(tmp_path):
    path = scaled(tmp_path, "short.txt", 1.0, total=205e-6)
    with pytest.raises(MeasureError, match="add up to"):
        device_totals(read_totals(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_totals(tmp_path / "noise0.txt")


def test_empty_file_fails():
    with pytest.raises(MeasureError, match="is empty"):
        read_totals(CASES / "empty.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "noise0.txt"
    path.write_text(TOTALS.read_text().replace("inoise_total_rref = ", "inoise_total_rref "))
    with pytest.raises(MeasureError, match="line 17"):
        read_totals(path)


def test_negative_noise_fails(tmp_path):
    path = scaled(tmp_path, "negative.txt", -1.0)
    with pytest.raises(MeasureError, match="no rms noise"):
        read_totals(path)


def test_totals_without_devices_fail(tmp_path):
    path = tmp_path / "noise0.txt"
    path.write_text("inoise_total = 1.5e-04\nonoise_total = 7.7e-04\n")
    with pytest.raises(MeasureError, match="list no device"):
        device_totals(read_totals(path))


def test_missing_block_fails(tmp_path):
    _, devices = device_totals(read_totals(TOTALS))
    without = {name: value for name, value in devices.items() if ".xdiv." not in name}
    with pytest.raises(MeasureError, match="divider"):
        blocks(without, "xc0")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    (tmp_path / "noise0.txt").write_text(TOTALS.read_text())
    assert noise_figures.main(["0", "--folder", str(tmp_path)]) == 0
    assert "rail_noise_uv = 205.864" in capsys.readouterr().out


def test_command_fails_without_file(tmp_path, capsys):
    (tmp_path / "noise0.txt").write_text(TOTALS.read_text())
    assert noise_figures.main(["0", "14", "--folder", str(tmp_path)]) == 1
    assert "noise14.txt does not exist" in capsys.readouterr().err


def test_command_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_figures.main(["0"]) == 2
