# ------------------------------------------------------------------------------
# test_runs.py  run folders, printed figures and their spread
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ache_gauge import MeasureError
from ache_gauge.runs import (figure_of, find_runs, netlist_view, read_figures,
                             read_run, spread)

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def make_run(folder, first_line="* run at tt, 1.2 V, 27 C", cells="* slice, extracted by the project\n",
             post=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(first_line + "\n.end\n")
    (folder / "cells.spice").write_text("* The cells of bench slice\n" + cells)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_corner_supply_and_temperature(tmp_path):
    run = read_run(make_run(tmp_path / "ss_cold", "* run at ss, 1.0 V, -40 C, res wcs, cap wcs, hbt wcs"))
    assert (run.corner, run.vdd, run.temp, run.sample) == ("ss_cold", 1.0, -40.0, None)
    assert run.view == "extracted slice"


def test_sample_number_from_folder(tmp_path):
    run = read_run(make_run(tmp_path / "tt_sample_17"))
    assert (run.corner, run.sample) == ("tt", 17)


def test_schematic_slice(tmp_path):
    folder = make_run(tmp_path / "tt", cells="* slice\n.subckt slice VDD VSS\n.ends\n")
    assert netlist_view(folder) == "schematic slice"


def test_no_slice_at_all(tmp_path):
    folder = make_run(tmp_path / "tt", cells="* comparator\n.subckt comparator A B\n.ends\n")
    assert netlist_view(folder) == "schematic"


def test_deck_without_corner_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="names no corner"):
        read_run(make_run(tmp_path / "tt", "* slice: threshold of slice 0"))


def test_missing_deck_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="does not exist"):
        read_run(tmp_path / "tt")


def test_runs_found_below_a_parent(tmp_path):
    for name in ("tt_sample_2", "tt_sample_1"):
        make_run(tmp_path / "spec" / "slice" / name, post="threshold_mv = 1020\n")
    found = find_runs([tmp_path], "post.log")
    assert [folder.name for folder in found] == ["tt_sample_1", "tt_sample_2"]


def test_run_given_twice_counts_once(tmp_path):
    folder = make_run(tmp_path / "tt", post="threshold_mv = 1020\n")
    assert len(find_runs([folder, tmp_path], "post.log")) == 1


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no post.log"):
        find_runs([tmp_path], "post.log")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="is not a folder"):
        find_runs([tmp_path / "absent"], "post.log")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_of_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("rising 1022.80 mV  falling 1017.83 mV\nthreshold_mv = 1020.3135\n"
                   "hysteresis_mv = -4.9681\nthreshold_mv = 1021.5\n")
    assert read_figures(log) == pytest.approx({"threshold_mv": 1021.5, "hysteresis_mv": -4.9681})


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="line 2"):
        read_figures(CASES / "post_garbled.log")


def test_absent_figure_fails(tmp_path):
    folder = make_run(tmp_path / "tt", post="hysteresis_mv = 5\n")
    with pytest.raises(MeasureError, match="prints no threshold_mv"):
        figure_of(folder, "threshold_mv")


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path / "tt")
    with pytest.raises(MeasureError, match="does not exist"):
        figure_of(folder, "threshold_mv")


def test_empty_log_has_no_figure():
    assert read_figures(CASES / "empty.txt") == {}


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def test_sample_sigma():
    assert spread([1016.0, 1020.0, 1024.0]) == pytest.approx((1020.0, 4.0))


def test_sigma_independent_of_order():
    assert spread([1024.0, 1016.0, 1020.0]) == pytest.approx((1020.0, 4.0))


def test_one_sample_is_too_few():
    with pytest.raises(MeasureError, match="too few"):
        spread([1020.0])
