# ------------------------------------------------------------------------------
# test_table.py  reading, decoding and command-line failures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure_bench
from ache_gauge import MeasureError, check_grid, ideal_code, read_pairs, read_table
from ache_gauge.transfer import registered_outputs
from synthetic import (monitor_columns, nominal_thresholds, register, thermometer_codes,
                       write_table)

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "measure_bench.py"


def run_script(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def assert_fails(completed, fragment):
    assert completed.returncode != 0
    assert completed.stdout == ""
    lines = completed.stderr.strip().splitlines()
    assert len(lines) == 1
    assert fragment in lines[0]


def hold_table(folder, rows=40):
    rail = np.full(rows, 1.21)
    code = np.full(rows, 10)
    return write_table(folder / "samples.txt",
                       monitor_columns(np.arange(rows) * 4e-9, rail, code, code < 4))


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
# slice_wrdata.txt was written by ngspice 45 (wrdata after linearize, with
# wr_singlescale and wr_vecnames) from a rail ramp and a behavioural comparator.

def wrdata_text(rows):
    # wrdata pads each name to 16 columns and ends each value with one space.
    lines = [" time            v(vpin)         v(therm)       "]
    for row in range(rows):
        rail = 0.9805 + 1e-3 * row
        values = (4e-9 * row, rail, rail if rail > 1.02 else 0.0)
        lines.append(" " + "  ".join(f"{value:.8e}" for value in values) + " ")
    return "\n".join(lines) + "\n"


def test_wrdata_output_is_read(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text(wrdata_text(81))
    table = read_table(path, ("time", "vpin", "therm"))
    assert sorted(table) == ["therm", "time", "vpin"]
    assert len(table["time"]) == 81
    assert table["time"][1] == pytest.approx(4e-9)
    assert table["vpin"][0] == pytest.approx(0.9805)
    assert table["therm"][40] == pytest.approx(1.0205)
    check_grid(table["time"], 4e-9)


def test_names_match_without_case_or_wrapper(tmp_path):
    path = tmp_path / "names.txt"
    path.write_text(" time  V(VPIN)  therm  v(extra)\n"
                    " 0.0  1.0  0.0  5.0\n 4e-9  1.1  1.1  5.0\n")
    table = read_table(path, ("time", "vpin", "therm"))
    assert list(table["vpin"]) == [1.0, 1.1]
    assert list(table["therm"]) == [0.0, 1.1]


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, fragment", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (" time v(vpin) v(therm)\n", "no data rows"),
    (" 0.0 1.0 0.0\n 4e-9 1.0 0.0\n", "no header"),
    (" time v(vpin) v(therm)\n 0.0 1.0 0.0\n 4e-9 nan 0.0\n", "not finite"),
    (" time v(vpin) v(therm)\n 0.0 1.0 0.0\n 4e-9 1.0\n", "2 fields"),
    (" time v(vpin) v(therm)\n 0.0 1.0 0.0\n 4e-9 1.0 0.0 0.0\n", "4 fields"),
    (" time v(vpin) vpin v(therm)\n 0.0 1.0 1.0 0.0\n", "more than once"),
    (" time v(vpin)\n 0.0 1.0\n", "lacks column v(therm)"),
])
def test_bad_table_fails(tmp_path, text, fragment):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(fragment)):
        read_table(path, ("time", "vpin", "therm"))


def test_grid_off_the_period_fails():
    with pytest.raises(MeasureError, match="not one clock period"):
        check_grid(np.arange(10) * 2e-9, 4e-9)
    with pytest.raises(MeasureError, match="not one clock period"):
        check_grid(np.array([0.0, 4e-9, 8e-9, 16e-9]), 4e-9)


def test_bad_pairs_fail(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("0.6 0.6 0.6\n")
    with pytest.raises(MeasureError, match="3 fields"):
        read_pairs(path)
    path.write_text("# comment only\n")
    with pytest.raises(MeasureError, match="no data rows"):
        read_pairs(path)
    assert read_pairs(CASES / "bias_rows.txt").shape == (3, 2)


# ------------------------------------------------------------------------------
# Ideal transfer and logic levels
# ------------------------------------------------------------------------------

def test_ideal_code_edges():
    rails = [0.0, 1.0199, 1.02, 1.0201, 1.0599, 1.0601, 1.2999, 1.30, 1.32]
    assert list(ideal_code(rails)) == [0, 0, 1, 1, 2, 3, 14, 15, 15]


def test_bits_compare_with_half_of_their_own_row():
    table = {"vpin": np.array([1.0, 1.2]), "brownout": np.array([0.55, 0.55])}
    for key in ("code0", "code1", "code2", "code3"):
        table[key] = np.array([0.0, 0.0])
    table["code2"] = np.array([0.9, 0.65])
    table["code3"] = np.array([0.45, 0.7])
    code, flag = registered_outputs(table)
    assert list(code) == [4, 12]
    assert list(flag) == [True, False]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, fragment", [
    ("missing.txt", "does not exist"),
    ("empty.txt", "is empty"),
    ("monitor_garbled.txt", "line 4: not a row of numbers"),
    ("monitor_truncated.txt", "line 7: 3 fields"),
    ("monitor_no_code2.txt", "lacks column v(code2)"),
])
def test_bad_input_exits_non_zero(name, fragment):
    completed = run_script("convert", "--period", "4e-9", "--bo-code", "4",
                          "--file", str(CASES / name))
    assert completed.returncode == 1
    assert_fails(completed, fragment)


def test_missing_run_folder_fails(tmp_path):
    assert_fails(run_script("convert", "--period", "4e-9", "--bo-code", "4"),
                 "SIGNOFF_DIR is not set")
    assert_fails(run_script("convert", "--period", "4e-9", "--bo-code", "4",
                           folder=tmp_path), "does not exist")


def test_bad_arguments_exit_non_zero():
    completed = run_script("convert", "--period", "4e-9", "--bo-code", "16",
                          "--file", str(CASES / "empty.txt"))
    assert completed.returncode == 2
    assert_fails(completed, "4-bit code")
    assert_fails(run_script("ramp", "--bo-code", "4"), "--period")


def test_samples_read_from_run_folder(tmp_path):
    path = hold_table(tmp_path)
    assert_fails(run_script("slice", "--period", "4e-9", folder=tmp_path),
                 f"{path} lacks column v(therm)")


def test_figures_printed_as_name_and_number(tmp_path, monkeypatch, capsys):
    rail = np.repeat(np.round(1.01 + 0.02 * np.arange(16), 6), 8)
    rail = np.concatenate((rail, rail[-2:]))
    code = register(thermometer_codes(rail, nominal_thresholds()))
    write_table(tmp_path / "samples.txt",
                monitor_columns(np.arange(130) * 4e-9, rail, code, code < 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure_bench.main(["convert", "--period", "4e-9", "--bo-code", "4"]) == 0
    assert capsys.readouterr().out == "wrong_codes = 0\njudged_samples = 113\n"

    completed = run_script("convert", "--period", "4e-9", "--bo-code", "4", folder=tmp_path)
    assert completed.returncode == 0
    assert completed.stdout == "wrong_codes = 0\njudged_samples = 113\n"


def test_level_cycles_reach_the_convert_figures(tmp_path, monkeypatch, capsys):
    rail = np.repeat(np.round(1.01 + 0.02 * np.arange(16), 6), 5)
    code = register(thermometer_codes(rail, nominal_thresholds()))
    write_table(tmp_path / "samples.txt",
                monitor_columns(np.arange(80) * 4e-9, rail, code, code < 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure_bench.main(["convert", "--period", "4e-9", "--bo-code", "4",
                               "--level-cycles", "5"]) == 0
    assert capsys.readouterr().out == "wrong_codes = 0\njudged_samples = 63\n"

    completed = run_script("convert", "--period", "4e-9", "--bo-code", "4", folder=tmp_path)
    assert_fails(completed, "fewer than 6 settled rows")


@pytest.mark.parametrize("cycles", ["2", "five"])
def test_bad_level_cycles_exit_non_zero(cycles):
    completed = run_script("convert", "--period", "4e-9", "--bo-code", "4",
                           "--level-cycles", cycles, "--file", str(CASES / "empty.txt"))
    assert completed.returncode == 2
    assert_fails(completed, "--level-cycles")
