#!/usr/bin/env python3
# Frequency response plot

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import waves  # noqa: E402
import plotting  # noqa: E402

TOOL = "plot_ac.py"


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog=TOOL,
        description="Plot the gain in dB of one or more wrdata tables of an ac run against "
                    "frequency on a log axis and write a PNG of 640 x 400 pixels.")
    parser.add_argument("--file", action="append", required=True,
                        help="ac table; give it again to overlay curves")
    parser.add_argument("--label", action="append", default=[],
                        help="legend entry, one for every --file")
    parser.add_argument("--column", default="gain_db", help="gain column in dB (default: %(default)s)")
    parser.add_argument("--out", default="doc/response.png", help="PNG to write (default: %(default)s)")
    parser.add_argument("--title", help="plot title")
    parser.add_argument("--dir", help="folder holding the tables (default: the current folder)")
    args = parser.parse_args(argv)
    if args.label and len(args.label) != len(args.file):
        parser.error(f"{len(args.label)} labels for {len(args.file)} files")
    return args


def load_curve(path, column):
    table = waves.read_table(path)
    frequency = table["frequency"] if "frequency" in table.names else table.scale
    if frequency[0] <= 0:
        raise waves.WaveError(f"{path}: frequency must be positive for a log axis")
    waves.note(TOOL, f"read {len(table)} points from {path}")
    return frequency, table[column]


def draw(args):
    plot = plotting.pyplot()
    from matplotlib.ticker import EngFormatter

    # Read every curve before drawing
    folder = Path(args.dir) if args.dir else Path.cwd()
    curves = [load_curve(folder / name, args.column) for name in args.file]

    # Draw the curves
    figure, axes = plotting.new_figure(plot)
    labels = args.label or [None] * len(curves)
    for (frequency, gain), label in zip(curves, labels):
        axes.semilogx(frequency, gain, label=label)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlabel("Frequency")
    axes.set_ylabel("Gain (dB)")
    if args.label:
        axes.legend()
    plotting.finish(plot, figure, axes, args.title, args.out, TOOL)
    return []


def main(argv=None):
    return waves.run(TOOL, draw, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
