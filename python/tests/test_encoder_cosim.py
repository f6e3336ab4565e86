# ------------------------------------------------------------------------------
# test_encoder_cosim.py  Liberty reader and cosimulated encoder view
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import encoder_cosim
import liberty
import verilog_to_spice

ROOT    = Path(__file__).resolve().parents[2]
CASES   = ROOT / "tests" / "cases"
SCRIPT  = ROOT / "python" / "encoder_cosim.py"
LIBERTY = CASES / "cells_typ.lib"
KIT     = CASES / "kit_cells.spice"


def library(text=None):
    return liberty.parse(text if text is not None else LIBERTY.read_text())


def view(netlist=None, text=None):
    netlist = netlist if netlist is not None else (CASES / "registered.v").read_text()
    return encoder_cosim.analyse(netlist, library(text))


def inputs(result):
    return {port.name: port for port in result.inputs}


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
# The case tables are linear in slew and load, so interpolation is exact:
# nand2 A to Y rises in 0.020 + 0.2 slew + 3 load and falls in 0.030 + 0.2
# slew + 4 load (ns, pF).

def test_pin_capacitance_and_direction():
    cells = library()
    assert cells.capacitance("sg13g2_nand2_1", "B") == pytest.approx(0.004)
    assert cells.direction("sg13g2_nand2_1", "Y") == "output"


def test_table_between_grid_points():
    cells = library()
    timing = cells.arcs("sg13g2_nand2_1", "Y", "A")[0]
    assert cells.table(timing, "cell_rise", 0.1, 0.0035) == pytest.approx(0.0505)
    assert cells.table(timing, "cell_fall", 0.1, 0.0035) == pytest.approx(0.064)


def test_table_outside_its_grid_fails():
    cells = library()
    timing = cells.arcs("sg13g2_nand2_1", "Y", "A")[0]
    with pytest.raises(ValueError, match="load 0.05 lies outside"):
        cells.table(timing, "cell_rise", 0.1, 0.05)


@pytest.mark.parametrize("text, fragment", [
    ("cell (x) { }", "not a Liberty library"),
    ("library (x) { cell (y) { pin (A) { ", "ends inside a group"),
])
def test_garbled_liberty_fails(text, fragment):
    with pytest.raises(ValueError, match=fragment):
        library(text)


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="nokit_inv_1 is not in the Liberty"):
        library().capacitance("nokit_inv_1", "A")


# ------------------------------------------------------------------------------
# Loads and delays
# ------------------------------------------------------------------------------
# Input a drives nand2 A, whose output carries inv A (2 fF) and one D pin
# (1.5 fF). The registers see a 0.1 ns clock edge and one inv_1 input.

def test_input_loads_are_the_pin_capacitances():
    ports = inputs(view())
    assert {name: round(port.load * 1e3, 6) for name, port in ports.items()} == {
        "clk": 5.0, "rst_n": 10.0, "a": 3.0, "b": 4.0}


def test_first_cell_delay_follows_its_sense():
    ports = inputs(view())
    assert (ports["a"].rise, ports["a"].fall) == pytest.approx((0.064, 0.0505))
    assert (ports["b"].rise, ports["b"].fall) == pytest.approx((0.074, 0.0555))
    assert ports["a"].first == "sg13g2_nand2_1.A to Y"


def test_register_pins_get_the_least_delay():
    ports = inputs(view())
    assert ports["clk"].rise == ports["clk"].fall == encoder_cosim.LEAST_DELAY
    assert ports["rst_n"].rise == encoder_cosim.LEAST_DELAY


def test_output_delay_is_clock_to_output_less_the_stage():
    # Falling output: 0.178 ns less a 0.014 ns stage and half the 0.05 ns edge.
    assert view().delay == pytest.approx(0.139)


def swap_register_edges(text):
    start = text.index("cell (sg13g2_dfrbpq_1)")
    end = text.index('related_pin : "RESET_B"', start)
    arc = (text[start:end].replace("cell_rise (", "cell_swap (")
           .replace("cell_fall (", "cell_rise (").replace("cell_swap (", "cell_fall ("))
    return text[:start] + arc + text[end:]


@pytest.mark.parametrize("swapped, delay", [(False, 0.139), (True, 0.136)])
def test_slower_output_edge_sets_the_delay(swapped, delay):
    # Swapped, the rising output takes 0.178 ns less a 0.017 ns stage.
    text = LIBERTY.read_text()
    assert view(text=swap_register_edges(text) if swapped else text).delay == pytest.approx(delay)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_first_cell_wins_in_either_order(order):
    lines = (CASES / "registered.v").read_text().replace(".A(n1), .Y(n2)", ".A(a), .Y(n2)")
    lines = lines.split("\n")
    gates = [index for index, line in enumerate(lines) if "sg13g2_nand2_1" in line
             or "sg13g2_inv_1" in line]
    swapped = list(lines)
    swapped[gates[0]], swapped[gates[1]] = lines[gates[order[0]]], lines[gates[order[1]]]
    port = inputs(view("\n".join(swapped)))["a"]
    assert (port.rise, port.fall) == pytest.approx((0.056, 0.0445))
    assert port.load == pytest.approx(0.005)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def spice():
    return encoder_cosim.view_spice(view(), "$ROOT/build/x.vvp",
                                    verilog_to_spice.read_kit_ports(KIT), "registered.v")


def test_first_port_is_the_top_bit_of_each_vector():
    text = encoder_cosim.wrapper_verilog(view(), "pair_cosim", "registered.v")
    assert "`timescale 1ps/1ps" in text
    assert "input  [3:0] inputs;" in text and "output [1:0] outputs_n;" in text
    assert ".clk(inputs[3])" in text and ".b(inputs[0])" in text
    assert ".q0(outputs[1])" in text and ".q1(outputs[0])" in text


def test_spice_view_keeps_the_ports_and_orders_the_vectors():
    text = spice()
    assert ".subckt pair VDD VSS clk rst_n a b q0 q1" in text
    assert "AGATES [clk_d rst_n_d a_d b_d] [q0_n q1_n] gates" in text
    assert 'sim_args=["$ROOT/build/x.vvp"] delay=139.0p' in text
    assert "rise_delay=64.0p fall_delay=50.5p" in text
    assert "XO_q1    q1 q1_b VDD VSS sg13g2_inv_1" in text


def test_load_capacitor_matches_the_pins():
    line = next(line for line in spice().splitlines() if line.startswith("XC_rst_n"))
    side = float(line.split("w=")[1].split("u")[0])
    area = encoder_cosim.CMIM_AREA * side ** 2 + encoder_cosim.CMIM_EDGE * 4 * side
    assert area == pytest.approx(10.0, abs=0.05)
    assert "$ 2 pins, 10.00 fF" in line


@pytest.mark.parametrize("load, side", [(13.85, 2.99), (2.0, 1.14), (0.5, 1.14)])
def test_capacitor_side(load, side):
    assert encoder_cosim.cmim_side(load) == pytest.approx(side)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_combinational_output_fails():
    with pytest.raises(ValueError, match="output y comes from sg13g2_inv_1"):
        view((CASES / "gates.v").read_text())


def test_input_that_drives_nothing_fails():
    text = (CASES / "registered.v").read_text()
    text = text.replace("module pair(clk,", "module pair(spare, clk,").replace(
        "  input clk;", "  input spare;\n  input clk;")
    with pytest.raises(ValueError, match="input spare drives no cell"):
        view(text)


def run_script(netlist, folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--liberty", str(LIBERTY),
         "--kit", str(KIT), "--spice", str(folder / "view.spice"),
         "--verilog", str(folder / "pair_cosim.v"), "--vvp", "$ROOT/x.vvp"],
        capture_output=True, text=True)


def test_command_writes_both_views(tmp_path):
    completed = run_script(CASES / "registered.v", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "module pair_cosim (inputs, outputs_n);" in (tmp_path / "pair_cosim.v").read_text()
    assert ".ends pair" in (tmp_path / "view.spice").read_text()


def test_command_fails_on_a_missing_netlist(tmp_path):
    completed = run_script(tmp_path / "missing.v", tmp_path)
    assert completed.returncode == 1
    assert "missing.v" in completed.stderr
    assert not (tmp_path / "view.spice").exists()
