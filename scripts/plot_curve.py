#!/usr/bin/env python3
# Curve plot of one wrdata column

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import waves  # noqa: E402
import plotting  # noqa: E402

TOOL = "plot_curve.py"


def parse_args(argv):
    parser = argparse.ArgumentParser(prog=TOOL, description="Plot one column of a wrdata table against its "
                                     "scale and write a PNG of 640 x 400 pixels.")
    parser.add_argument("--file", required=True, help="wrdata table")
    parser.add_argument("--column", required=True, help="column to plot")
    parser.add_argument("--scale", type=waves.positive_float, default=1.0,
                        help="factor on the column, e.g. 1e9 for nV (default: %(default)s)")
    parser.add_argument("--x-scale", type=waves.positive_float, default=1.0,
                        help="factor on the scale, e.g. 1e6 for us (default: %(default)s)")
    parser.add_argument("--xlabel", required=True, help="label of the x axis")
    parser.add_argument("--ylabel", required=True, help="label of the y axis")
    parser.add_argument("--log", action="store_true", help="log axes on both sides")
    parser.add_argument("--mark", type=float, action="append", default=[],
                        help="x value to mark with a dashed line, in the scaled unit")
    parser.add_argument("--title", help="plot title")
    parser.add_argument("--out", required=True, help="PNG to write")
    return parser.parse_args(argv)


def draw(args):
    plot = plotting.pyplot()

    # Read the curve
    table = waves.read_table(args.file)
    if args.column not in table.names:
        raise waves.WaveError(f"{args.file}: no column {args.column}")
    x = table.scale * args.x_scale
    y = table[args.column] * args.scale
    waves.note(TOOL, f"read {len(table)} points from {args.file}")

    # Draw it
    figure, axes = plotting.new_figure(plot)
    if args.log:
        axes.loglog(x, y)
    else:
        axes.plot(x, y)
    for value in args.mark:
        axes.axvline(value, linestyle="--", linewidth=0.8, color="gray")
    axes.set_xlabel(args.xlabel)
    axes.set_ylabel(args.ylabel)
    plotting.finish(plot, figure, axes, args.title, args.out, TOOL)
    return []


def main(argv=None):
    return waves.run(TOOL, draw, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
