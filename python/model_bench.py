#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model characterised at one corner against the analog core
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ache_gauge.model_fit import (charge, divider_response, first_crossing,
                                  fit_delay, largest_difference, recovery_time,
                                  sweep_lag, transitions, value_at)
from ache_gauge.table import MeasureError, column_key, read_table
from ache_gauge.transfer import THRESHOLDS, logic_high

ROOT      = Path(__file__).resolve().parent.parent
PERIOD    = 4e-9
COUNT     = 15
FOOT      = 50
UNITS     = 65
VREF      = 0.65
STEP      = 0.150
OVERDRIVE = (4e-3, 8e-3, 16e-3)
STDCELLS  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
UNIT_R    = "rppd w=20e-6 l=1e-6 m=1 b=0"
MODEL_SOURCES = ("model/ache_gauge_model_ramp.sv", "model/ache_gauge_model.sv",
                 "rtl/ache_gauge_encoder.sv")

# ------------------------------------------------------------------------------
# Rail of the analog core
# ------------------------------------------------------------------------------
# A 1.20 V to 1.05 V step gives the divider's response, then the ramp bench's
# rising ramp: 1.0 V for 3 cycles and 2 mV a cycle up to 1.32 V.
STEP_EDGE   = 6 * PERIOD
STEP_SETTLE = 14 * PERIOD
RAMP_START  = 17 * PERIOD
RAMP_STOP   = 177 * PERIOD
CORE_CYCLES = 178

CORE_VECTORS = (["v(vpin)", "v(xcore.vsense)", "v(xcore.tap_0)", "v(xcore.tap_7)", "v(vref)"]
                + [f"v(therm_{i})" for i in range(COUNT)])

CORE_PWL = ((0.0, 1.20), (STEP_EDGE, 1.20), (STEP_EDGE + 1e-9, 1.05),
            (STEP_SETTLE, 1.05), (STEP_SETTLE + 1e-9, 1.00),
            (RAMP_START, 1.00), (RAMP_STOP, 1.32), (CORE_CYCLES * PERIOD, 1.32))

# ------------------------------------------------------------------------------
# Sense rail of each characterisation cell
# ------------------------------------------------------------------------------
# Each comparator works at its own tap voltage, found by an operating point
# of the same cells first. Its supply sits at twice that voltage, the rail at
# which it decides. The sense rail (twice VSENSE) sweeps +-20 mV around it at
# 2 mV a cycle and back, then steps by 150 mV up to three overdrives. The
# trips on the sweep are taken back by the lag that the delay fit gives.
SWEEP_START = 3 * PERIOD
SWEEP_TURN  = 23 * PERIOD
SWEEP_STOP  = 43 * PERIOD
STEPS_START = 44 * PERIOD
STEP_CYCLES = 12
CHAR_CYCLES = 44 + STEP_CYCLES * len(OVERDRIVE)


def step_edge(index):
    return STEPS_START + (index * STEP_CYCLES + 5) * PERIOD


def sense_pwl(centre):
    points = [(0.0, centre - 0.02), (SWEEP_START, centre - 0.02),
              (SWEEP_TURN, centre + 0.02), (SWEEP_STOP, centre - 0.02)]
    for index, overdrive in enumerate(OVERDRIVE):
        high = centre + 2 * overdrive
        base = STEPS_START + index * STEP_CYCLES * PERIOD
        points += [(base, high - STEP), (step_edge(index), high - STEP),
                   (step_edge(index) + 1e-9, high), (base + 11 * PERIOD, high)]
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common_lines(header, netlist):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [f".include {header}", f".include {netlist}",
            f".include {pdk_root}/{STDCELLS}"]


def core_deck(header, netlist):
    therm = " ".join(f"THERM_{i}" for i in range(COUNT))
    lines = [f"* model bench: analog core on the rising ramp"] + common_lines(header, netlist)
    lines += [f".include {ROOT}/spice/ache_gauge.spice",
              f".param period={PERIOD} supply_ramp=0",
              f".include {ROOT}/benches/supplies.inc",
              f"VRAIL RAIL 0 {pwl(CORE_PWL)}",
              f"XCORE VDDIP 0 VREF IBIAS CLK CLKS {therm} ache_gauge_core"]
    # One kit inverter on each latch output stands in for the encoder's input.
    lines += [f"XLOAD{i} LOAD{i} THERM_{i} VPIN 0 sg13g2_inv_1" for i in range(COUNT)]
    lines += [f".tran {PERIOD} {CORE_CYCLES * PERIOD}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata core.txt {' '.join(CORE_VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_node(cell, unit):
    if unit < 0:
        return f"F{cell}"
    return f"VREF{cell}" if unit == COUNT - 1 else f"T{cell}_{unit}"


def cell_lines(cell, centre):
    c = cell
    lines = [f"* cell {c}, threshold {THRESHOLDS[cell]:.2f} V",
             f"VRAIL{c} RAIL{c} 0 {centre:.5f}",
             f"RSRC{c} RAIL{c} VPIN{c} 0.5",
             f"CDEC{c} VPIN{c} 0 100p",
             f"VSENSESRC{c} SRAIL{c} 0 {pwl(sense_pwl(centre))}",
             f"RSENSE{c} SRAIL{c} SPIN{c} 0.5",
             f"CSENSE{c} SPIN{c} 0 100p",
             f"XDIV{c} SPIN{c} 0 SENSE{c} sense_divider",
             f"IB{c} 0 IBIAS{c} 10u",
             f"RIB{c} IBIAS{c} 0 1meg",
             f"CIB{c} IBIAS{c} 0 1p",
             f"XBIAS{c} VPIN{c} 0 IBIAS{c} VBN{c} VBP{c} VBC{c} bias_mirror",
             f"VREFSRC{c} VREFS{c} 0 {VREF}",
             f"RREF{c} VREFS{c} VREF{c} 1",
             f"XCREF{c} VREF{c} 0 cap_cmim w=40e-6 l=40e-6 m=1",
             f"XFOOT{c} F{c} 0 ladder_foot",
             f"VCLK{c} CLKIN{c} 0 PULSE(0 {centre:.5f} {PERIOD / 2} 50p 50p "
             f"{PERIOD / 2 - 50e-12:.6g} {PERIOD})",
             f"XCLKBUF{c} CLKS{c} CLKIN{c} VPIN{c} 0 sg13g2_buf_4",
             f"XLOAD{c} LOAD{c} THERM{c} VPIN{c} 0 sg13g2_inv_1"]
    for unit in range(COUNT):
        upper, lower = tap_node(c, unit), tap_node(c, unit - 1)
        if unit != c:
            lines.append(f"XU{c}_{unit} {upper} {lower} 0 {UNIT_R}")
            continue
        lines += [f"VMT{c} {upper} TP{c} 0",
                  f"VMD{c} {lower} DN{c} 0",
                  f"XS{c} VPIN{c} 0 SENSE{c} DN{c} TP{c} VBN{c} VBP{c} VBC{c} "
                  f"CLKS{c} THERM{c} slice"]
    return lines


def characterisation_deck(header, netlist, centres=None):
    """The fifteen cells in transient, or at their operating point with the
    rail at each threshold when no centres are given."""
    lines = ["* model bench: fifteen comparators on their own ladders"]
    lines += common_lines(header, netlist)
    for cell in range(COUNT):
        lines += cell_lines(cell, THRESHOLDS[cell] if centres is None else centres[cell])
    if centres is None:
        taps = " ".join(f"v({tap_node(c, c)})" for c in range(COUNT))
        lines += [".control", "op", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata taps.txt {taps}",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [f".tran {PERIOD} {CHAR_CYCLES * PERIOD}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata characterise.txt {' '.join(characterisation_vectors())}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterisation_vectors():
    vectors = []
    for c in range(COUNT):
        vectors += [f"v(vpin{c})", f"v(sense{c})", f"v({tap_node(c, c)})",
                    f"v(xs{c}.dec)", f"i(vmt{c})", f"i(vmd{c})"]
    return vectors + ["v(vref7)", "i(vrefsrc7)"]


def read_vectors(path, vectors):
    return read_table(path, ["time"] + [column_key(vector) for vector in vectors])


def tap_centres(folder):
    taps = read_table(folder / "taps.txt", [tap_node(c, c).lower() for c in range(COUNT)])
    return [2 * float(taps[tap_node(c, c).lower()][0]) for c in range(COUNT)]


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines
              if line.lstrip().lower().startswith("error") or "too small" in line]
    if status.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck_name} (exit {status.returncode}): "
                           + " | ".join(errors[:5]))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def comparator_parameters(table, cell):
    time = table["time"]
    vpin = table[f"vpin{cell}"]
    sense = table[f"sense{cell}"]
    tap = table[tap_node(cell, cell).lower()]
    decision = table[f"xs{cell}.dec"]
    difference = sense - tap

    # The decision leaves its starting level on the way up, and comes back on
    # the way down.
    level = 0.5 * vpin
    starts_high = value_at(time, decision, SWEEP_START) > value_at(time, level, SWEEP_START)
    rising_out = not starts_high
    swing = decision - level

    up = first_crossing(time, swing, 0.0, SWEEP_START, SWEEP_TURN, rising_out)
    down = first_crossing(time, swing, 0.0, SWEEP_TURN, SWEEP_STOP, not rising_out)
    trip_up = value_at(time, difference, up)
    trip_down = value_at(time, difference, down)
    slope_up = (value_at(time, sense, SWEEP_TURN) - value_at(time, sense, SWEEP_START)) / (SWEEP_TURN - SWEEP_START)
    slope_down = (value_at(time, sense, SWEEP_STOP) - value_at(time, sense, SWEEP_TURN)) / (SWEEP_STOP - SWEEP_TURN)

    # The sweep's trips lie one lag beyond the static ones, and the lag
    # depends on the delay fit, which needs the static offset: three passes.
    delay_fixed, delay_regen = 0.0, 0.0
    for _ in range(3):
        rise = trip_up - slope_up * sweep_lag(slope_up, delay_fixed, delay_regen)
        fall = trip_down - slope_down * sweep_lag(slope_down, delay_fixed, delay_regen)
        overdrives, delays = [], []
        for index in range(len(OVERDRIVE)):
            edge = step_edge(index)
            settled = edge + 6 * PERIOD
            entered = first_crossing(time, difference, rise, edge - PERIOD, settled, True)
            switched = first_crossing(time, swing, 0.0, edge - PERIOD, settled, rising_out)
            overdrives.append(value_at(time, difference, settled) - rise)
            delays.append(switched - entered)
        delay_fixed, delay_regen = fit_delay(overdrives, delays)

    # Charge that the comparator puts into its tap on the largest step, and
    # the tap's recovery on the cell's own ladder.
    edge = step_edge(len(OVERDRIVE) - 1)
    current = table[f"i(vmt{cell})"] + table[f"i(vmd{cell})"]
    injected = -charge(time, current, edge - 0.5e-9, edge + 3 * PERIOD,
                       edge - 2 * PERIOD, edge - 0.5e-9)

    return {"offset": (rise + fall) / 2, "hysteresis": rise - fall,
            "delay_fixed": delay_fixed, "delay_regen": delay_regen,
            "charge": injected, "overdrives": overdrives, "delays": delays}


def ladder_parameters(characterisation, core):
    # Unit resistance from the ladder current of one cell. The time constant
    # is tap 7's recovery from the kicks of the rail step in the analog core,
    # and the tap capacitance follows from the slowest mode of the line,
    # about 0.4 R C.
    time = characterisation["time"]
    vref = value_at(time, characterisation["vref7"], SWEEP_START)
    current = abs(value_at(time, characterisation["i(vrefsrc7)"], SWEEP_START))
    unit = vref / current / UNITS
    before = value_at(core["time"], core["xcore.tap_7"], STEP_EDGE)
    recovery, _ = recovery_time(core["time"], core["xcore.tap_7"], before,
                                STEP_EDGE, STEP_SETTLE)
    return {"unit": unit, "vref": vref, "ladder_tau": recovery,
            "tap_capacitance": recovery / (0.4 * COUNT * unit)}


# ------------------------------------------------------------------------------
# Model and transistors on the ramp
# ------------------------------------------------------------------------------

def sampled_core(table):
    time = table["time"]
    cycles = np.arange(int(RAMP_START / PERIOD), int(RAMP_STOP / PERIOD) + 1)
    rail = np.interp(cycles * PERIOD, time, table["vpin"])
    read = (cycles + 0.4) * PERIOD
    supply = np.interp(read, time, table["vpin"])
    bits = np.column_stack([logic_high(np.interp(read, time, table[f"therm_{i}"]), supply)
                            for i in range(COUNT)]).astype(int)
    return rail, bits


def read_model_samples(path):
    """Cycle, rail, latch bits and registered code of each line that the
    model's ramp testbench writes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model's samples {path}: {error}") from None
    if data.shape[1] != 4 + COUNT:
        raise MeasureError(f"{path}: {data.shape[1]} columns where {4 + COUNT} are expected")
    return (data[:, 0].astype(int), data[:, 1], data[:, 2:2 + COUNT].astype(int),
            data[:, 2 + COUNT].astype(int))


def run_quietly(command, what):
    # vvp reports a failed $fscanf or a string case as an error and goes on,
    # so its messages count as much as its exit code.
    status = subprocess.run(command, capture_output=True, text=True)
    output = status.stdout + status.stderr
    if status.returncode != 0 or "ERROR" in output.upper() or "FATAL" in output.upper():
        raise MeasureError(f"{what} failed: {output.strip()[:300]}")


def model_command(binary, parameters, pwl_path, samples, cycles, vref):
    return ["vvp", "-n", str(binary), f"+model_params={parameters}",
            f"+rail_pwl={pwl_path}", f"+samples={samples}", f"+cycles={cycles}",
            f"+period={PERIOD}", f"+vref={vref:.7f}"]


def write_pwl(path, points):
    path.write_text("".join(f"{time:.9g} {volts:.6g}\n" for time, volts in points))


def run_model(folder, parameters_path, vref):
    pwl_path = folder / "rail_pwl.txt"
    write_pwl(pwl_path, CORE_PWL)
    binary = folder / "model_ramp.vvp"
    run_quietly(["iverilog", "-g2012", "-o", str(binary)]
                + [str(ROOT / source) for source in MODEL_SOURCES], "iverilog")
    samples = folder / "model_samples.txt"
    run_quietly(model_command(binary, parameters_path, pwl_path, samples, CORE_CYCLES, vref),
                "the model")
    cycles, rail, bits, _ = read_model_samples(samples)
    keep = (cycles >= int(RAMP_START / PERIOD)) & (cycles <= int(RAMP_STOP / PERIOD))
    return rail[keep], bits[keep]


def write_parameters(path, divider, ladder, comparators):
    lines = [f"divider_ratio 0 {divider.ratio:.7g}",
             f"divider_step 0 {divider.step:.7g}",
             f"divider_tau 0 {max(divider.tau, 1e-12):.7g}",
             f"ladder_tau 0 {ladder['ladder_tau']:.7g}"]
    for index, values in enumerate(comparators):
        kick = values["charge"] / ladder["tap_capacitance"]
        lines += [f"offset {index} {values['offset']:.7g}",
                  f"hysteresis {index} {values['hysteresis']:.7g}",
                  f"delay_fixed {index} {values['delay_fixed']:.7g}",
                  f"delay_regen {index} {values['delay_regen']:.7g}",
                  f"kick {index} {kick:.7g}"]
    path.write_text("\n".join(lines) + "\n")


def print_parameters(divider, ladder, comparators):
    print(f"divider_ratio = {divider.ratio:.6f}")
    print(f"divider_step = {divider.step:.6f}")
    print(f"divider_tau_ns = {divider.tau * 1e9:.4f}")
    print(f"ladder_unit_ohm = {ladder['unit']:.4f}")
    print(f"vref_pin_mv = {ladder['vref'] * 1e3:.4f}")
    print(f"tap_capacitance_pf = {ladder['tap_capacitance'] * 1e12:.4f}")
    print(f"ladder_tau_ns = {ladder['ladder_tau'] * 1e9:.4f}")
    for index, values in enumerate(comparators):
        print(f"offset_mv_{index} = {values['offset'] * 1e3:.4f}")
        print(f"hysteresis_mv_{index} = {values['hysteresis'] * 1e3:.4f}")
        print(f"delay_fixed_ns_{index} = {values['delay_fixed'] * 1e9:.4f}")
        print(f"delay_regen_ns_{index} = {values['delay_regen'] * 1e9:.4f}")
        print(f"kick_charge_fc_{index} = {values['charge'] * 1e15:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("model bench: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 2
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()

    try:
        write_spiceinit(folder)
        run_ngspice(folder, "taps.sp", characterisation_deck(header, netlist))
        centres = tap_centres(folder)
        run_ngspice(folder, "characterise.sp", characterisation_deck(header, netlist, centres))
        run_ngspice(folder, "core.sp", core_deck(header, netlist))

        characterisation = read_vectors(folder / "characterise.txt",
                                        characterisation_vectors())
        comparators = [comparator_parameters(characterisation, c) for c in range(COUNT)]
        core = read_vectors(folder / "core.txt", CORE_VECTORS)
        ladder = ladder_parameters(characterisation, core)
        divider = divider_response(core["time"], core["vpin"], core["xcore.vsense"],
                                   STEP_EDGE, STEP_EDGE + 1e-9, STEP_SETTLE)

        parameters_path = folder / "model_params.txt"
        write_parameters(parameters_path, divider, ladder, comparators)
        model_rail, model_bits = run_model(folder, parameters_path, ladder["vref"])
        model, model_outside = transitions(model_rail, model_bits)
        circuit, circuit_outside = transitions(*sampled_core(core))

        # The model's taps are the designed ratios, so this is where a ladder
        # that is not what was designed shows.
        vref = value_at(core["time"], core["vref"], RAMP_START)
        tap_error = value_at(core["time"], core["xcore.tap_0"], RAMP_START) - vref * (FOOT + 1) / UNITS
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print_parameters(divider, ladder, comparators)
    print(f"core_tap_0_error_mv = {tap_error * 1e3:.4f}")
    for index in range(COUNT):
        print(f"transition_circuit_mv_{index} = {circuit[index] * 1e3:.3f}")
        print(f"transition_model_mv_{index} = {model[index] * 1e3:.3f}")
    for name, outside in (("model", model_outside), ("circuit", circuit_outside)):
        for index in outside:
            print(f"note: threshold {index} of the {name} lies outside the ramp, "
                  f"so its transition is a bound and the error at least the figure")
    worst, index = largest_difference(model, circuit)
    print(f"worst_threshold = {index}")
    print(f"transition_error_mv = {worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
