#!/usr/bin/env python3
# Start from either rail against a normal wake-up

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

TOOL = "startup.py"
NO_TONE_PCT = 100.0
MIN_AMPLITUDE = 1e-3

DESCRIPTION = f"""\
Compare two starts of the filter, with its outputs held at the low and at the
high rail, with a normal wake-up. Every file is a wrdata table with the columns
time, vdiff and vcm over the same run length. Over the last CYCLES whole periods
of F0 each run gives its mean common mode and its mean per-period amplitude,
(max - min)/2 of vdiff.

cm_err_mv is the larger |cm - cm_normal| of the two starts in mV and
gain_err_pct is the larger |amp/amp_normal - 1| of the two in percent.
If the normal run has less than {MIN_AMPLITUDE * 1e3:g} mV of tone, the gain error cannot be
formed and is printed as {NO_TONE_PCT:g} %, which fails any gain limit."""


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog=TOOL, description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--normal", default="wake_normal.txt",
                        help="normal wake-up table (default: %(default)s)")
    parser.add_argument("--from-low", default="start_low.txt",
                        help="start from the low rail (default: %(default)s)")
    parser.add_argument("--from-high", default="start_high.txt",
                        help="start from the high rail (default: %(default)s)")
    parser.add_argument("--f0", type=waves.positive_float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=waves.positive_int, default=4,
                        help="whole periods analysed at the end of each record (default: %(default)s)")
    waves.add_dir_argument(parser)
    return parser.parse_args(argv)


def settled(path, f0, cycles):
    """Mean common mode, mean amplitude and end time over the last cycles periods."""
    table = waves.read_table(path)
    time = table["time"]
    diff = table["vdiff"]
    level = table["vcm"]
    start = waves.last_periods_start(time, f0, cycles, table.path)
    diff_periods = waves.periods(time, diff, start, f0, cycles, table.path)
    cm_periods = waves.periods(time, level, start, f0, cycles, table.path)
    amplitude = np.mean((diff_periods.max(axis=1) - diff_periods.min(axis=1)) / 2)
    cm = cm_periods.mean()
    waves.note(TOOL, f"{table.path}: {len(table)} rows, amplitude {amplitude * 1e3:.4g} mV, "
                     f"cm {cm:.4f} V")
    return cm, amplitude, time[-1]


def measure(args):
    folder = waves.run_dir(args.dir)
    normal_cm, normal_amplitude, normal_end = settled(folder / args.normal, args.f0, args.cycles)
    starts = [settled(folder / name, args.f0, args.cycles) for name in (args.from_low, args.from_high)]

    # Check that the runs end together
    for name, (_, _, end) in zip((args.from_low, args.from_high), starts):
        if abs(end - normal_end) > 0.01 / args.f0:
            raise waves.WaveError(f"{name} ends at {end:.6g} s, the normal run at {normal_end:.6g} s")

    # Take the worse of the two starts
    cm_error = max(abs(cm - normal_cm) for cm, _, _ in starts)
    if normal_amplitude < MIN_AMPLITUDE:
        waves.note(TOOL, f"no tone in the normal run, printing gain_err_pct = {NO_TONE_PCT:g}")
        gain_error = NO_TONE_PCT
    else:
        gain_error = max(abs(amplitude / normal_amplitude - 1) for _, amplitude, _ in starts) * 100
    return [("cm_err_mv", cm_error * 1e3), ("gain_err_pct", gain_error)]


def main(argv=None):
    return waves.run(TOOL, measure, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
