#!/usr/bin/env python3
# Wake-up time after enable

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

TOOL = "wake.py"
NOT_SETTLED_US = 99.0
MIN_AMPLITUDE = 1e-3

DESCRIPTION = f"""\
Measure the wake-up time of the filter from a wrdata table with the columns
time, vdiff (differential output) and vcm (output common mode).

The record after T_ENABLE is cut into whole periods of 1/F0 that start at
T_ENABLE. Each period has an amplitude, (max - min)/2 of vdiff, and a common
mode, the mean of vcm. The settled amplitude and settled common mode are the
means over the last SETTLED_CYCLES periods. A period is good when its amplitude
is within AMP_TOL (relative) of the settled amplitude and its common mode is
within CM_TOL volts of the settled common mode. The wake time is the end of the
first period from which that period and every later one are good, minus
T_ENABLE, in microseconds. It is therefore never shorter than one period.

If no period qualifies, or the settled amplitude is below {MIN_AMPLITUDE * 1e3:g} mV, the
figure is printed as {NOT_SETTLED_US:g} us, which fails any wake-up limit, and the exit
status is 0."""


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog=TOOL, description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", default="wake.txt", help="table in the run folder (default: %(default)s)")
    parser.add_argument("--t-enable", type=waves.non_negative_float, required=True,
                        help="time of the enable edge in s")
    parser.add_argument("--f0", type=waves.positive_float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cm-tol", type=waves.positive_float, default=0.02,
                        help="common-mode window in V (default: %(default)s)")
    parser.add_argument("--amp-tol", type=waves.positive_float, default=0.05,
                        help="relative amplitude window (default: %(default)s)")
    parser.add_argument("--settled-cycles", type=waves.positive_int, default=4,
                        help="periods at the end that define the settled values (default: %(default)s)")
    parser.add_argument("--name", type=waves.figure_name, default="t_us",
                        help="figure name (default: %(default)s)")
    waves.add_dir_argument(parser)
    return parser.parse_args(argv)


def measure(args):
    folder = waves.run_dir(args.dir)
    table = waves.read_table(folder / args.file)
    time = table["time"]
    diff = table["vdiff"]
    level = table["vcm"]
    waves.note(TOOL, f"read {len(table)} rows from {table.path}")

    # Cut the record after enable into periods
    if not time[0] <= args.t_enable < time[-1]:
        raise waves.WaveError(f"{table.path}: enable at {args.t_enable:g} s is outside the record "
                              f"({time[0]:g} s to {time[-1]:g} s)")
    count = waves.whole_periods(time, args.t_enable, args.f0)
    if count <= args.settled_cycles:
        raise waves.WaveError(f"{table.path}: {count} whole periods after enable, "
                              f"more than {args.settled_cycles} are needed")
    diff_periods = waves.periods(time, diff, args.t_enable, args.f0, count, table.path)
    cm_periods = waves.periods(time, level, args.t_enable, args.f0, count, table.path)
    amplitude = (diff_periods.max(axis=1) - diff_periods.min(axis=1)) / 2
    cm = cm_periods.mean(axis=1)

    # Take the settled values from the last periods
    settled_amplitude = amplitude[-args.settled_cycles:].mean()
    settled_cm = cm[-args.settled_cycles:].mean()
    waves.note(TOOL, f"{count} periods, settled amplitude {settled_amplitude * 1e3:.4g} mV, "
                     f"settled cm {settled_cm:.4f} V")
    if settled_amplitude < MIN_AMPLITUDE:
        waves.note(TOOL, f"no tone after enable, printing {NOT_SETTLED_US:g}")
        return [(args.name, NOT_SETTLED_US)]

    # Mark the good periods
    good = ((np.abs(amplitude / settled_amplitude - 1) <= args.amp_tol)
            & (np.abs(cm - settled_cm) <= args.cm_tol))
    for index in range(count):
        waves.note(TOOL, f"period {index}: amplitude {amplitude[index] * 1e3:.4g} mV, "
                         f"cm {cm[index]:.4f} V, {'good' if good[index] else 'bad'}")
    if not good[-1]:
        waves.note(TOOL, f"last period is out of the window, printing {NOT_SETTLED_US:g}")
        return [(args.name, NOT_SETTLED_US)]

    # Find the first period of the final good run
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if first > count - args.settled_cycles:
        waves.note(TOOL, "settling ends inside the settled window, lengthen the run")
    return [(args.name, (first + 1) / args.f0 * 1e6)]


def main(argv=None):
    return waves.run(TOOL, measure, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
