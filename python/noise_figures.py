# ------------------------------------------------------------------------------
# noise_figures.py  noise figures of the noise bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from ache_gauge import MeasureError
from ache_gauge.noise import noise_figures


def build_parser():
    parser = argparse.ArgumentParser(prog="noise_figures.py",
                                     description="noise figures of the noise bench")
    parser.add_argument("comparators", nargs="+", type=int,
                        help="comparators whose noise0.txt, noise14.txt ... the deck wrote")
    parser.add_argument("--folder", type=Path, help="run folder instead of $SIGNOFF_DIR")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("noise_figures.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    paths = {index: Path(folder) / f"noise{index}.txt" for index in arguments.comparators}
    try:
        figures = noise_figures(paths)
    except MeasureError as error:
        print(f"noise_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
