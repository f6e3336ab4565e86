# ------------------------------------------------------------------------------
# test_run_logic.py  figures and failures of the logic command bench
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "model" / "run_logic.sh"
CASES  = ROOT / "tests" / "cases" / "logic"


# ------------------------------------------------------------------------------
# Project of stand-ins
# ------------------------------------------------------------------------------

def project(tmp_path, bench="bench_three.sv", reset="reset_two.sv"):
    places = {"encoder.sv":       "rtl/ache_gauge_encoder.sv",
              "model.sv":         "model/ache_gauge_model.sv",
              bench:              "model/ache_gauge_model_tb.sv",
              reset:              "model/ache_gauge_reset_tb.sv",
              "encoder_gates.v":  "build/rtl/ache_gauge_encoder.v"}
    for case, place in places.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / case, target)

    # The netlist must be newer than the RTL.
    rtl = tmp_path / "rtl" / "ache_gauge_encoder.sv"
    stamp = rtl.stat().st_mtime
    os.utime(tmp_path / "build" / "rtl" / "ache_gauge_encoder.v", (stamp + 10, stamp + 10))
    return tmp_path


def run(root):
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "run"))
    return subprocess.run(["bash", str(SCRIPT)], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_prints_both_counts_in_order(tmp_path):
    result = run(project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["bench_failures = 3", "reset_unknowns = 2"]
    assert "FAIL stand-in" in result.stdout


def test_gate_netlist_is_renamed_for_the_reset_test(tmp_path):
    root = project(tmp_path)
    assert run(root).returncode == 0
    text = (root / "run" / "ache_gauge_encoder_gates.v").read_text()
    assert "module ache_gauge_encoder_gates(clk);" in text
    assert "module ache_gauge_encoder(" not in text


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, message", [
    ("bench_garbled.sv", "printed 0 lines of bench_failures"),
    ("bench_silent.sv",  "printed 0 lines of bench_failures"),
    ("bench_twice.sv",   "printed 2 lines of bench_failures"),
    ("bench_fatal.sv",   "ache_gauge_model_tb stopped with an error"),
])
def test_bad_bench_output_fails(tmp_path, bench, message):
    result = run(project(tmp_path, bench=bench))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_model_fails(tmp_path):
    root = project(tmp_path)
    (root / "model" / "ache_gauge_model.sv").unlink()
    result = run(root)
    assert result.returncode != 0
    assert "model/ache_gauge_model.sv is missing" in result.stderr


def test_stale_netlist_fails(tmp_path):
    root = project(tmp_path)
    netlist = root / "build" / "rtl" / "ache_gauge_encoder.v"
    stamp = (root / "rtl" / "ache_gauge_encoder.sv").stat().st_mtime
    os.utime(netlist, (stamp - 10, stamp - 10))
    result = run(root)
    assert result.returncode != 0
    assert "is older than rtl/ache_gauge_encoder.sv" in result.stderr


def test_netlist_without_the_encoder_fails(tmp_path):
    root = project(tmp_path)
    netlist = root / "build" / "rtl" / "ache_gauge_encoder.v"
    stamp = netlist.stat().st_mtime
    netlist.write_text(netlist.read_text().replace("ache_gauge_encoder(", "other_encoder("))
    os.utime(netlist, (stamp, stamp))
    result = run(root)
    assert result.returncode != 0
    assert "no module ache_gauge_encoder" in result.stderr


def test_compile_error_fails(tmp_path):
    root = project(tmp_path)
    with open(root / "model" / "ache_gauge_model_tb.sv", "a") as handle:
        handle.write("module unfinished(\n")
    result = run(root)
    assert result.returncode != 0
    assert "ache_gauge_model_tb does not compile" in result.stderr
