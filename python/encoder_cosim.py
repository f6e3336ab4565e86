#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# encoder_cosim.py  gate netlist as an Icarus view for ngspice
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import textwrap
from dataclasses import dataclass, field

import liberty
import verilog_to_spice as gates

KIT_CELLS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Volts and nanoseconds. The 0.1 ns edge at every input stands in for the
# latch outputs and the clock buffer, whose slews the Liberty cannot know.
RAIL        = 1.2
THRESHOLD   = 0.6
INPUT_SLEW  = 0.1
BRIDGE_EDGE = 0.05
LEAST_DELAY = 0.001
STAGE_CELL  = "sg13g2_inv_1"
LOAD_CELL   = "sg13g2_inv_1"

# cap_cmim at typical in fF/um2 and fF/um, and the MIM layer's least width
CMIM_AREA   = 1.5
CMIM_EDGE   = 0.04
CMIM_WIDTH  = 1.14

DATA_ARCS   = {"combinational", "combinational_rise", "combinational_fall"}
CLOCK_ARCS  = {"rising_edge", "falling_edge"}


@dataclass
class Input:
    name:  str
    pins:  list = field(default_factory=list)
    load:  float = 0.0
    rise:  float = LEAST_DELAY
    fall:  float = LEAST_DELAY
    first: str = ""


@dataclass
class Output:
    name:     str
    driver:   str
    rise:     float
    fall:     float
    stage:    tuple
    delay:    float


@dataclass
class View:
    module:  str
    ports:   list
    inputs:  list
    outputs: list
    delay:   float
    load:    float


# ------------------------------------------------------------------------------
# Timing from the Liberty
# ------------------------------------------------------------------------------

def _edge_delays(library, timing, slew, load):
    rise = library.table(timing, "cell_rise", slew, load)
    fall = library.table(timing, "cell_fall", slew, load)
    sense = timing.attributes.get("timing_sense", "non_unate")
    if sense == "positive_unate":
        return rise, fall
    if sense == "negative_unate":
        return fall, rise
    worst = max(value for value in (rise, fall) if value is not None)
    return worst, worst


def analyse(text, library, output_load=None):
    """Input loads, first-cell delays and the registers' output delay."""
    module, ports, directions, aliases, instances = gates.parse_module(text)
    find = gates.merge_aliases(ports, aliases)
    if output_load is None:
        output_load = library.capacitance(LOAD_CELL, "A")

    connections = []
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if net:
                connections.append((instance, cell, pin, find(gates.net_name(net)),
                                    library.direction(cell, pin)))

    def net_load(net):
        load = sum(library.capacitance(cell, pin)
                   for _, cell, pin, other, direction in connections
                   if other == net and direction == "input")
        return load + (output_load if directions.get(net) == "output" else 0.0)

    def driven(instance, cell):
        return [(pin, net) for name, kind, pin, net, direction in connections
                if name == instance and kind == cell and direction == "output"]

    inputs = []
    for port in (p for p in ports if directions[p] == "input"):
        entry = Input(port)
        for instance, cell, pin, net, direction in connections:
            if net != port or direction != "input":
                continue
            entry.pins.append(f"{cell}.{pin}")
            entry.load += library.capacitance(cell, pin)
            for output, output_net in driven(instance, cell):
                for timing in library.arcs(cell, output, pin):
                    if timing.attributes.get("timing_type", "combinational") not in DATA_ARCS:
                        continue
                    rise, fall = _edge_delays(library, timing, INPUT_SLEW, net_load(output_net))
                    if max(rise, fall) > max(entry.rise, entry.fall):
                        entry.first = f"{cell}.{pin} to {output}"
                    entry.rise, entry.fall = max(entry.rise, rise), max(entry.fall, fall)
        if not entry.pins:
            raise ValueError(f"input {port} drives no cell")
        inputs.append(entry)

    # The bridge ramps rail to rail, so its 20 to 80 % edge is 0.6 of its ramp.
    stage = library.arcs(STAGE_CELL, "Y", "A")
    if not stage:
        raise ValueError(f"{STAGE_CELL} has no arc from A to Y")
    stage_rise = library.table(stage[0], "cell_rise", 0.6 * BRIDGE_EDGE, output_load)
    stage_fall = library.table(stage[0], "cell_fall", 0.6 * BRIDGE_EDGE, output_load)

    outputs = []
    for port in (p for p in ports if directions[p] == "output"):
        drivers = [(instance, cell, pin) for instance, cell, pin, net, direction in connections
                   if net == port and direction == "output"]
        if len(drivers) != 1:
            raise ValueError(f"output {port} has {len(drivers)} drivers")
        instance, cell, pin = drivers[0]
        clocked = [timing for timing in library.pin(cell, pin).children("timing")
                   if timing.attributes.get("timing_type") in CLOCK_ARCS]
        if not clocked:
            raise ValueError(f"output {port} comes from {cell}, which is not a register")
        rise = library.table(clocked[0], "cell_rise", INPUT_SLEW, net_load(port))
        fall = library.table(clocked[0], "cell_fall", INPUT_SLEW, net_load(port))
        # Output high means the stage's input falls, so its output rises.
        delay = max(rise - stage_rise, fall - stage_fall) - 0.5 * BRIDGE_EDGE
        outputs.append(Output(port, cell, rise, fall, (stage_rise, stage_fall), delay))

    delay = max(output.delay for output in outputs) if outputs else 0.0
    if not outputs or delay < LEAST_DELAY:
        raise ValueError("the registers leave no delay for the cosimulation to add")
    return View(module, ports, inputs, outputs, delay, output_load)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def cmim_side(load_ff):
    """Side in um of a square cap_cmim of the given capacitance."""
    side = (-4 * CMIM_EDGE + math.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * load_ff)) / (2 * CMIM_AREA)
    return max(round(side, 2), CMIM_WIDTH)


def wrapper_verilog(view, name, source):
    inputs = [port.name for port in view.inputs]
    outputs = [port.name for port in view.outputs]
    width_in, width_out = len(inputs), len(outputs)
    lines = ["// " + "=" * 76,
             f"// {name}.v  encoder gates behind two vector ports",
             "// " + "=" * 76,
             f"// Generated by python/encoder_cosim.py from {source}. Do not edit.",
             "",
             "`timescale 1ps/1ps",
             "",
             f"module {name} (inputs, outputs_n);",
             "",
             f"  input  [{width_in - 1}:0] inputs;",
             f"  output [{width_out - 1}:0] outputs_n;",
             f"  wire   [{width_out - 1}:0] outputs;",
             "",
             "  // The output stage in SPICE is an inverter.",
             "  assign outputs_n = ~outputs;",
             "",
             "  // ngspice hands the first node of each vector to its top bit.",
             f"  {view.module} gates ("]
    connections = [f"    .{port}(inputs[{width_in - 1 - index}])" for index, port in enumerate(inputs)]
    connections += [f"    .{port}(outputs[{width_out - 1 - index}])" for index, port in enumerate(outputs)]
    lines.append(",\n".join(connections))
    lines += ["  );", "", "endmodule", ""]
    return "\n".join(lines)


def _comment(text):
    return ["* " + line for line in textwrap.wrap(text, 76)]


def _vector(names):
    names = list(names)
    return [f"[{names[0]}", *names[1:-1], f"{names[-1]}]"] if len(names) > 1 else [f"[{names[0]}]"]


def _ps(value):
    return f"{value * 1e3:.1f}p"


def view_spice(view, vvp, kit_ports, sources):
    inputs = [port.name for port in view.inputs]
    outputs = [port.name for port in view.outputs]
    width = max(len(name) for name in inputs + outputs)
    rule = "* " + "-" * 78
    lines = [rule,
             f"* {view.module}_cosim.spice  encoder gate netlist run in Icarus",
             rule,
             *_comment(f"Generated by python/encoder_cosim.py from {sources}. Do not edit."),
             "",
             gates.wrap([".subckt", view.module, "VDD", "VSS", *view.ports]),
             "",
             rule,
             "* Input loads, Liberty pin capacitance as cap_cmim",
             rule,
             "* The kit's own capacitor stands in for the gates, because the encoder",
             "* has no transistors here to load the latches and the clock buffer."]
    for port in view.inputs:
        side = cmim_side(port.load * 1e3)
        lines.append(f"XC_{port.name:<{width}} {port.name:<{width}} VSS cap_cmim "
                     f"w={side:.2f}u l={side:.2f}u  $ {len(port.pins)} "
                     f"pin{'s' if len(port.pins) > 1 else ''}, "
                     f"{port.load * 1e3:.2f} fF")

    lines += ["", rule, "* Input bridges, delay of the first cell", rule]
    for port in view.inputs:
        source = f"{port.first}" if port.first else "register pins only"
        lines.append(f"AI_{port.name:<{width}} [{port.name}] [{port.name}_d] bridge_{port.name}"
                     f"  $ {source}")
    for port in view.inputs:
        lines.append(f".model bridge_{port.name:<{width}} adc_bridge in_low={THRESHOLD} "
                     f"in_high={THRESHOLD} rise_delay={_ps(port.rise)} fall_delay={_ps(port.fall)}")

    worst = max(view.outputs, key=lambda output: output.delay)
    lines += ["", rule, "* Gate netlist", rule,
              *_comment(f"Register clock to output {max(worst.rise, worst.fall) * 1e3:.1f} ps "
                        f"({worst.driver}), less the output stage and half the bridge edge."),
              gates.wrap(["AGATES", *_vector(f"{name}_d" for name in inputs),
                          *_vector(f"{name}_n" for name in outputs), "gates"]),
              f'.model gates d_cosim simulation="ivlng" sim_args=["{vvp}"] '
              f"delay={_ps(view.delay)}"]

    lines += ["", rule, "* Output stage, kit inverters on the rail", rule,
              gates.wrap(["AO", *_vector(f"{name}_n" for name in outputs),
                          *_vector(f"{name}_b" for name in outputs), "bridge_out"]),
              f".model bridge_out dac_bridge out_low=0 out_high={RAIL} out_undef={THRESHOLD} "
              f"t_rise={_ps(BRIDGE_EDGE)} t_fall={_ps(BRIDGE_EDGE)}"]
    order = kit_ports.get(STAGE_CELL)
    if order is None:
        raise ValueError(f"{STAGE_CELL} is not in the kit netlist")
    for name in outputs:
        nodes = {"Y": name, "A": f"{name}_b", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"XO_{name:<{width}} " + " ".join(nodes[pin] for pin in order) + f" {STAGE_CELL}")
    lines += ["", f".ends {view.module}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def kit_path(given, relative, parser):
    if given:
        return given
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set and no kit file is given")
    return os.path.join(os.environ["PDK_ROOT"], relative)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate netlist as an Icarus view for ngspice")
    parser.add_argument("netlist", help="flat gate-level netlist from Yosys")
    parser.add_argument("--spice", required=True, help="SPICE view to write")
    parser.add_argument("--verilog", required=True, help="wrapper module to write")
    parser.add_argument("--vvp", required=True, help="compiled wrapper as the deck names it")
    parser.add_argument("--liberty", help="typical Liberty (default: under $PDK_ROOT)")
    parser.add_argument("--kit", help="kit standard-cell SPICE netlist (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    library = liberty.read(kit_path(args.liberty, KIT_LIBERTY, parser))
    kit_ports = gates.read_kit_ports(kit_path(args.kit, KIT_CELLS, parser))
    with open(args.netlist) as handle:
        view = analyse(handle.read(), library)

    name = os.path.splitext(os.path.basename(args.verilog))[0]
    source = os.path.basename(args.netlist)
    sources = f"{source} and the typical Liberty"
    with open(args.verilog, "w") as handle:
        handle.write(wrapper_verilog(view, name, source))
    with open(args.spice, "w") as handle:
        handle.write(view_spice(view, args.vvp, kit_ports, sources))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"encoder_cosim: {error}", file=sys.stderr)
        sys.exit(1)
