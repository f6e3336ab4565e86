# ------------------------------------------------------------------------------
# test_verilog_to_spice.py  gate netlist conversion
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import verilog_to_spice as converter

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
KIT   = CASES / "kit_cells.spice"


def convert(text):
    return converter.to_spice(text, converter.read_kit_ports(KIT))


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines() if line.startswith("X")}


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_pins_follow_the_kit_order():
    lines = instance_lines(convert((CASES / "gates.v").read_text()))
    assert lines["X_1_"] == ["n1", "a", "b", "VDD", "VSS", "sg13g2_nand2_1"]
    assert lines["X_3_"] == ["q", "clk", "y", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1"]


def test_assigned_net_takes_the_port_name():
    lines = instance_lines(convert((CASES / "gates.v").read_text()))
    assert lines["X_2_"][:2] == ["y", "n1"]


def test_supplies_lead_the_port_list():
    spice = convert((CASES / "gates.v").read_text())
    header = spice.split(".subckt", 1)[1].split("X_", 1)[0].replace("+", " ").split()
    assert header == ["tiny", "VDD", "VSS", "clk", "rst_n", "a", "b", "y", "q"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_cell_fails():
    text = (CASES / "gates.v").read_text().replace("sg13g2_inv_1", "nokit_inv_1")
    with pytest.raises(ValueError, match="not in the kit"):
        convert(text)


def test_unknown_pin_fails():
    text = (CASES / "gates.v").read_text().replace(".A(n1)", ".Z(n1)")
    with pytest.raises(ValueError, match="not on"):
        convert(text)


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        convert("module tiny(a); input a; garbage ( ; endmodule")


def test_missing_input_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "python" / "verilog_to_spice.py"),
                             str(tmp_path / "absent.v"), str(tmp_path / "out.spice"),
                             "--kit", str(KIT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
