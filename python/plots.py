# ------------------------------------------------------------------------------
# plots.py  generates the datasheet PNGs in doc/ from sign-off runs
# ------------------------------------------------------------------------------
# Run by `make plots`. Every PNG names the run folders that it was drawn
# from in its footer and in its metadata.

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

from ache_gauge import MeasureError, read_table
from ache_gauge import measure
from ache_gauge.runs import figure_of, find_runs, read_run, spread
from ache_gauge.transfer import MONITOR_COLUMNS, THRESHOLDS, registered_outputs

GENERATOR     = "python/plots.py"
WIDTH_IN      = 8.0
HEIGHT_IN     = 5.0
DPI           = 100
SCHEMATIC_IN  = 16.0
SCHEMATIC_DPI = 200
SCHEMATIC_PX  = 4000
BO_CODE       = 4
ERROR_LIMIT   = 8.0
SLICE_NOMINAL = 1020.0
STEP_WINDOW   = (22e-9, 70e-9)
WAVES_NAME    = "waves.txt"
WAVE_COLUMNS  = ("time", "vpin", "xdut.xcore.vsense", "xdut.xcore.tap_2") + MONITOR_COLUMNS[2:]
CORNER_ORDER  = ("tt", "ss_cold", "ff_hot")


# Names the run in each footer in place of its folders, when given.
RUN_LABEL = None


def where(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(figure, png, sources, label=None, dpi=DPI):
    footer = f"{GENERATOR}, {label or 'run ' + ', '.join(sources)}"
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.savefig(png, dpi=dpi, metadata={"Software": GENERATOR, "Source": footer})
    plt.close(figure)
    size = Path(png).stat().st_size
    print(f"wrote {png} ({size // 1024} kB)")


def corner_key(run):
    rank = CORNER_ORDER.index(run.corner) if run.corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, run.corner


# ------------------------------------------------------------------------------
# Comparator schematic
# ------------------------------------------------------------------------------
# xschem writes SVG without a display, cairosvg renders it, and the blank
# margin that xschem leaves around the drawing is cut away.

def schematic(sch, png, rcfile):
    import cairosvg
    from PIL import Image, ImageOps

    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / "schematic.svg"
        raster = Path(scratch) / "schematic.png"
        command = ["xschem", "-q", "-x", "--rcfile", rcfile,
                   "--tcl", "set undo_type memory; set dark_colorscheme 0",
                   "--svg", "--plotfile", str(svg), str(sch)]
        Path(os.environ.get("HOME", scratch), ".xschem").mkdir(parents=True, exist_ok=True)
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if done.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
            raise MeasureError(f"xschem wrote no SVG of {sch}: {done.stderr.strip()}")
        cairosvg.svg2png(url=str(svg), write_to=str(raster), output_width=SCHEMATIC_PX,
                         background_color="white")
        image = Image.open(raster).convert("RGB")

    box = ImageOps.invert(image).getbbox()
    if box is None:
        raise MeasureError(f"the SVG of {sch} is blank")
    margin = 20
    box = (max(box[0] - margin, 0), max(box[1] - margin, 0),
           min(box[2] + margin, image.width), min(box[3] + margin, image.height))
    drawing = np.asarray(image.crop(box))

    # The drawing is about four times wider than high, so the figure takes
    # its aspect, twice the usual width and resolution so that every device
    # size can be read.
    drawing_height = SCHEMATIC_IN * 0.98 * drawing.shape[0] / drawing.shape[1]
    height = drawing_height + 0.6
    figure, axes = plt.subplots(figsize=(SCHEMATIC_IN, height), dpi=SCHEMATIC_DPI)
    axes.imshow(drawing, interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title("Comparator, schematic view (xschem)", fontsize=11)
    figure.subplots_adjust(left=0.01, right=0.99, top=1 - 0.35 / height, bottom=0.25 / height)
    save(figure, png, [where(sch)], dpi=SCHEMATIC_DPI)


# ------------------------------------------------------------------------------
# Threshold error on the ramp
# ------------------------------------------------------------------------------

def threshold_error(paths, png):
    runs = sorted((read_run(folder) for folder in find_runs(paths, "samples.txt")),
                  key=corner_key)
    index = np.arange(len(THRESHOLDS))

    figure, axes = new_figure()
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    views = set()
    for number, run in enumerate(runs):
        table = read_table(run.folder / "samples.txt", MONITOR_COLUMNS)
        details = measure.ramp(table, BO_CODE).details
        colour = colours[number % len(colours)]
        axes.plot(index, details["rising_error_mv"], "o-", color=colour,
                  label=f"{run.corner} rising")
        axes.plot(index, details["falling_error_mv"], "s--", color=colour,
                  markerfacecolor="none", label=f"{run.corner} falling")
        views.add(run.view)

    for limit in (-ERROR_LIMIT, ERROR_LIMIT):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle=":",
                     label="limit" if limit > 0 else None)
    labels = [f"{position}\n{1e3 * value:.0f}" for position, value in enumerate(THRESHOLDS)]
    axes.set_xticks(index, labels, fontsize=7)
    axes.set_xlabel("threshold, nominal rail (mV)")
    axes.set_ylabel("error at the rail (mV)")
    reach = max(ERROR_LIMIT, np.nanmax(np.abs(axes.get_ylim()))) + 2
    axes.set_ylim(-reach, reach)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    corners = ", ".join(run.corner for run in runs)
    axes.set_title(f"Threshold error on the 250 MS/s rail ramp at {corners}, "
                   f"{', '.join(sorted(views))} in the monitor", fontsize=10)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    save(figure, png, [where(run.folder) for run in runs], RUN_LABEL)


# ------------------------------------------------------------------------------
# Rail step
# ------------------------------------------------------------------------------

def step_response(path, png):
    runs = [read_run(folder) for folder in find_runs([path], WAVES_NAME)]
    if len(runs) != 1:
        raise MeasureError(f"{path} holds {len(runs)} step runs where one is expected")
    run = runs[0]
    waves = read_table(run.folder / WAVES_NAME, WAVE_COLUMNS)

    time = waves["time"]
    shown = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    if np.count_nonzero(shown) < 10:
        raise MeasureError(f"{run.folder / WAVES_NAME} has too few points "
                           f"between {STEP_WINDOW[0]:g} s and {STEP_WINDOW[1]:g} s")
    code, _ = registered_outputs(waves)

    nanoseconds = 1e9 * time[shown]
    figure, (rail_axes, sense_axes, code_axes) = new_figure(
        3, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1.2]})
    rail_axes.plot(nanoseconds, waves["vpin"][shown], color="C0")
    rail_axes.set_ylabel("VPIN (V)")
    sense_axes.plot(nanoseconds, waves["xdut.xcore.vsense"][shown], color="C1", label="VSENSE")
    sense_axes.plot(nanoseconds, waves["xdut.xcore.tap_2"][shown], color="C2", label="TAP_2")
    sense_axes.set_ylabel("VSENSE, TAP_2 (V)")
    sense_axes.legend(fontsize=7, loc="upper right")
    code_axes.step(nanoseconds, code[shown], where="post", color="C3")
    code_axes.set_ylabel("CODE")
    code_axes.yaxis.set_major_locator(MaxNLocator(integer=True, nbins=4))
    code_axes.set_xlabel("time (ns)")
    for axes in (rail_axes, sense_axes, code_axes):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    rail_axes.set_title(f"Rail step 1.20 V to 1.05 V and back, {run.corner}, "
                        f"{run.temp:g} C, {run.view} in the monitor", fontsize=10)
    figure.subplots_adjust(left=0.10, right=0.98, top=0.93, bottom=0.13, hspace=0.12)
    save(figure, png, [where(run.folder)], RUN_LABEL)


# ------------------------------------------------------------------------------
# Threshold spread over seeds
# ------------------------------------------------------------------------------

def threshold_histogram(paths, png, corner):
    runs = [read_run(folder) for folder in find_runs(paths, "post.log")]
    runs = [run for run in runs if run.sample is not None and run.corner == corner]
    if not runs:
        raise MeasureError(f"no mismatch samples at {corner} under {', '.join(map(str, paths))}")
    values = np.array([figure_of(run.folder, "threshold_mv") for run in runs])
    mean, sigma = spread(values)

    figure, axes = new_figure()
    axes.hist(values, bins=np.arange(np.floor(values.min()) - 1, np.ceil(values.max()) + 2, 1.0),
              color="C0", edgecolor="white")
    axes.axvline(SLICE_NOMINAL, color="0.3", linestyle=":", label="nominal 1020 mV")
    axes.axvline(mean, color="C3", label=f"mean {mean:.2f} mV")
    axes.set_xlabel("threshold of slice 0 at the rail (mV)")
    axes.set_ylabel("seeds")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    views = sorted({run.view for run in runs})
    axes.set_title(f"Slice 0 threshold, {len(values)} seeds at {corner}, sigma {sigma:.2f} mV, "
                   f"{', '.join(views)} with divider, bias and ladder", fontsize=10)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.14)
    common = os.path.commonpath([str(run.folder) for run in runs])
    save(figure, png, [where(common)], RUN_LABEL)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="plots.py", description="datasheet PNGs from sign-off runs")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--schematic", type=Path, help="xschem schematic of the comparator")
    parser.add_argument("--rcfile", default=os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"))
    parser.add_argument("--ramp", nargs="+", type=Path, default=[],
                        help="ramp run folders, or folders above them")
    parser.add_argument("--step", type=Path, help="step run folder at typical")
    parser.add_argument("--slice", nargs="+", type=Path, default=[],
                        help="folders of the slice mismatch run")
    parser.add_argument("--corner", default="tt", help="corner of the slice samples")
    parser.add_argument("--label", help="the run as the footers name it, in place of its folders")
    return parser


def main(argv=None):
    global RUN_LABEL
    arguments = build_parser().parse_args(argv)
    RUN_LABEL = arguments.label
    arguments.doc.mkdir(parents=True, exist_ok=True)
    jobs = []
    if arguments.schematic:
        jobs.append(lambda: schematic(arguments.schematic,
                                      arguments.doc / "comparator_schematic.png",
                                      arguments.rcfile))
    if arguments.ramp:
        jobs.append(lambda: threshold_error(arguments.ramp, arguments.doc / "threshold_error.png"))
    if arguments.step:
        jobs.append(lambda: step_response(arguments.step, arguments.doc / "step_response.png"))
    if arguments.slice:
        jobs.append(lambda: threshold_histogram(arguments.slice,
                                                arguments.doc / "threshold_histogram.png",
                                                arguments.corner))
    if not jobs:
        print("plots.py: nothing to draw", file=sys.stderr)
        return 2

    failed = 0
    for job in jobs:
        try:
            job()
        except MeasureError as error:
            print(f"plots.py: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
