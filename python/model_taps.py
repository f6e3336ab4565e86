#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_taps.py  ladder taps of the transistors against the model's
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ache_gauge.table import MeasureError, read_table

ROOT        = Path(__file__).resolve().parent.parent
TAPS_NAME   = "taps.txt"
MODEL_TAPS  = 15
SOURCES     = ("model/ache_gauge_model_taps.sv", "model/ache_gauge_model.sv",
               "rtl/ache_gauge_encoder.sv")

# Tap 14 is VREF itself, so the deck writes taps 0 to 13.
CIRCUIT_TAPS = [f"xdut.xcore.tap_{index}" for index in range(MODEL_TAPS - 1)]


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def window_average(time, signal, start, stop):
    """Mean of a piecewise-linear signal over [start, stop]."""
    if not start < stop:
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s lies outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def circuit_taps(path, start, stop):
    table = read_table(path, ["time", "vref"] + CIRCUIT_TAPS)
    time = table["time"]
    vref = window_average(time, table["vref"], start, stop)
    taps = [window_average(time, table[key], start, stop) for key in CIRCUIT_TAPS]
    return vref, taps


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def parse_model_taps(text):
    taps = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] != "tap":
            raise MeasureError(f"unexpected line from the model: {line.strip()!r}")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"unreadable tap line from the model: {line.strip()!r}") from None
        if index in taps or not 0 <= index < MODEL_TAPS:
            raise MeasureError(f"tap {index} from the model is repeated or out of range")
        taps[index] = value
    if sorted(taps) != list(range(MODEL_TAPS)):
        raise MeasureError(f"the model gave {len(taps)} taps where {MODEL_TAPS} are expected")
    return [taps[index] for index in range(MODEL_TAPS)]


def model_taps(vref, work):
    binary = Path(work) / "model_taps.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                              + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+vref={vref:.9f}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout.upper() + run.stderr.upper():
        raise MeasureError(f"the model failed: {(run.stdout + run.stderr).strip()[:300]}")
    return parse_model_taps(run.stdout)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_difference(circuit, model):
    """Largest |circuit - model| over the circuit's taps, and its index."""
    if len(model) < len(circuit):
        raise MeasureError(f"{len(model)} model taps for {len(circuit)} circuit taps")
    differences = [abs(ours - theirs) for ours, theirs in zip(circuit, model)]
    index = int(np.argmax(differences))
    return differences[index], index


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder taps against the model's")
    parser.add_argument("--start", type=float, required=True, help="window start in seconds")
    parser.add_argument("--stop", type=float, required=True, help="window stop in seconds")
    parser.add_argument("--file", type=Path, help="table to read instead of $SIGNOFF_DIR/taps.txt")
    arguments = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = arguments.file or work / TAPS_NAME

    try:
        vref, circuit = circuit_taps(path, arguments.start, arguments.stop)
        model = model_taps(vref, work)
        error, index = worst_difference(circuit, model)
    except MeasureError as problem:
        print(f"model_taps: {problem}", file=sys.stderr)
        return 1

    print(f"vref_mv = {vref * 1e3:.4f}")
    print(f"worst_tap = {index}")
    print(f"tap_error_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
