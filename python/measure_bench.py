# ------------------------------------------------------------------------------
# measure_bench.py  figures from the monitor benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from ache_gauge import MeasureError, check_grid, read_pairs, read_table
from ache_gauge import measure
from ache_gauge.transfer import MONITOR_COLUMNS

SAMPLES_NAME  = "samples.txt"
WAVES_NAME    = "decision.txt"
SLICE_COLUMNS = ("time", "vpin", "therm")
DECISION_COLUMNS = ("time", "vpin", "clks")


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):

    def error(self, message):
        raise UsageError(message)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def positive_float(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def brownout_code(text):
    value = int(text)
    if not 0 <= value <= 15:
        raise argparse.ArgumentTypeError(f"{text} is not a 4-bit code")
    return value


def level_cycles(text):
    value = int(text)
    if value < 3:
        raise argparse.ArgumentTypeError(f"{text} cycles are too few to judge a level")
    return value


def time_list(text):
    times = [float(word) for word in text.split(",") if word.strip()]
    if not times:
        raise argparse.ArgumentTypeError("no step times given")
    return times


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("--period", type=positive_float, required=True,
                        help="clock period in seconds")
    common.add_argument("--file", type=Path,
                        help="table to read instead of $SIGNOFF_DIR/samples.txt")

    coded = Parser(add_help=False)
    coded.add_argument("--bo-code", type=brownout_code, required=True,
                       help="brown-out code set on the BO_CODE pins")

    parser = Parser(prog="measure_bench.py", description="figures from the monitor benches")
    benches = parser.add_subparsers(dest="bench", required=True)

    convert = benches.add_parser("convert", parents=[common, coded],
                                 help="rail held at the sixteen code centres")
    convert.add_argument("--level-cycles", type=level_cycles, default=measure.LEVEL_CYCLES,
                         help="clock cycles that each level is held")
    benches.add_parser("ramp", parents=[common, coded],
                       help="slow rail ramp up and back down")
    step = benches.add_parser("step", parents=[common, coded],
                              help="rail steps from 1.20 V to 1.05 V")
    step.add_argument("--steps", type=time_list, required=True,
                      help="comma-separated times of the down-steps in seconds")
    step.add_argument("--up-steps", type=time_list, default=[],
                      help="comma-separated times of the up-steps in seconds")
    decision = benches.add_parser("decision", parents=[common, coded],
                                  help="decision margin of one rail step down")
    decision.add_argument("--step", type=float, required=True,
                          help="time of the step in seconds")
    decision.add_argument("--waves", type=Path,
                          help="waveforms to read instead of $SIGNOFF_DIR/decision.txt")
    decision.add_argument("--from-latches", action="store_true",
                          help="read the registered code from the latch outputs in the "
                               "waveforms, for a bench without the encoder")
    startup = benches.add_parser("startup", parents=[common, coded],
                                 help="rail ramps up from 0 V")
    startup.add_argument("--level-time", type=float, required=True,
                         help="time at which the rail reaches its level")
    startup.add_argument("--step-time", type=float,
                         help="time at which the rail may step to its final level")
    startup.add_argument("--bias", type=Path,
                         help="self-bias nodes at the end against a reference run")
    slice_bench = benches.add_parser("slice", parents=[common],
                                     help="one slice across its threshold")
    slice_bench.add_argument("--shift", type=int, choices=(0, 1), default=0,
                             help="rows between a sample and its latch output")
    slice_bench.add_argument("--nominal", type=positive_float, default=measure.SLICE_NOMINAL,
                             help="nominal threshold of the slice in volts")
    return parser


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def samples_path(arguments):
    return arguments.file if arguments.file else run_folder() / SAMPLES_NAME


def bias_path(path):
    return path if path.is_absolute() else run_folder() / path


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def measure_bench(arguments):
    if arguments.bench == "decision":
        waves_path = arguments.waves if arguments.waves else run_folder() / WAVES_NAME
        waves = read_table(waves_path, DECISION_COLUMNS)
        if arguments.from_latches:
            table = measure.latched_samples(waves, arguments.period, arguments.bo_code)
        else:
            table = read_table(samples_path(arguments), MONITOR_COLUMNS)
            check_grid(table["time"], arguments.period)
        return measure.decision(waves, table, arguments.bo_code, arguments.period,
                                arguments.step)

    required = SLICE_COLUMNS if arguments.bench == "slice" else MONITOR_COLUMNS
    table = read_table(samples_path(arguments), required)
    check_grid(table["time"], arguments.period)

    if arguments.bench == "convert":
        return measure.convert(table, arguments.bo_code, arguments.level_cycles)
    if arguments.bench == "ramp":
        return measure.ramp(table, arguments.bo_code)
    if arguments.bench == "step":
        return measure.step(table, arguments.bo_code, arguments.period, arguments.steps,
                            arguments.up_steps)
    if arguments.bench == "slice":
        return measure.slice_threshold(table, arguments.shift, arguments.nominal)

    result = measure.startup(table, arguments.bo_code, arguments.period,
                             arguments.level_time, arguments.step_time)
    if arguments.bias:
        bias = measure.bias(read_pairs(bias_path(arguments.bias)))
        result.figures.update(bias.figures)
        result.notes.extend(bias.notes)
        result.failure = bias.failure
    return result


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{round(value, 4) + 0.0:.4f}"


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
    except UsageError as error:
        print(f"measure_bench.py: {error}", file=sys.stderr)
        return 2

    try:
        result = measure_bench(arguments)
    except MeasureError as error:
        print(f"measure_bench.py {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for note in result.notes:
        print(note, file=sys.stderr)
    for name, value in result.figures.items():
        print(f"{name} = {format_value(value)}")
    if result.failure:
        print(f"measure_bench.py {arguments.bench}: {result.failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
