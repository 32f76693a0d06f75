#!/usr/bin/env python3
# Curve plot of one wrdata column

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import waves  # noqa: E402

TOOL = "plot_curve.py"
WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DPI = 100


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
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError as error:
        raise waves.WaveError(f"matplotlib is needed for the plot ({error})") from None

    # Read the curve
    table = waves.read_table(args.file)
    if args.column not in table.names:
        raise waves.WaveError(f"{args.file}: no column {args.column}")
    x = table.scale * args.x_scale
    y = table[args.column] * args.scale
    waves.note(TOOL, f"read {len(table)} points from {args.file}")

    # Draw it
    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    if args.log:
        axes.loglog(x, y)
    else:
        axes.plot(x, y)
    for value in args.mark:
        axes.axvline(value, linestyle="--", linewidth=0.8, color="gray")
    axes.set_xlabel(args.xlabel)
    axes.set_ylabel(args.ylabel)
    axes.grid(True, which="both", linewidth=0.5, alpha=0.6)
    if args.title:
        axes.set_title(args.title)
    figure.tight_layout()

    # Write the PNG
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)
    waves.note(TOOL, f"wrote {out}")
    return []


def main(argv=None):
    return waves.run(TOOL, draw, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
