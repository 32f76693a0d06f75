#!/usr/bin/env python3
# Wake-up time after enable

import argparse
import math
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

A window of one period of 1/F0 slides over the record after T_ENABLE in
steps of STEP (default 10 ns), and the last window is the last whole period.
Each window has an amplitude, (max - min)/2 of vdiff, and a common mode, the
mean of vcm. The settled amplitude and settled common mode are the means of
the same two values over the last SETTLED_CYCLES whole periods after
T_ENABLE. A window is good when its amplitude is within AMP_TOL (relative) of
the settled amplitude and its common mode is within CM_TOL volts of the
settled common mode. The wake time is the end of the first window from which
that window and every later one are good, minus T_ENABLE, in microseconds. It
is never shorter than one period, and it is resolved to STEP.

If no window qualifies, or the settled amplitude is below {MIN_AMPLITUDE * 1e3:g} mV, the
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
    parser.add_argument("--step", type=waves.positive_float, default=10e-9,
                        help="step of the sliding window in s, at most one period (default: %(default)s)")
    parser.add_argument("--name", type=waves.figure_name, default="t_us",
                        help="figure name (default: %(default)s)")
    waves.add_dir_argument(parser)
    args = parser.parse_args(argv)
    if args.step * args.f0 > 1 + waves.PERIOD_SLACK:
        parser.error(f"--step {args.step:g} s is longer than one period of {args.f0:g} Hz")
    return args


def window_starts(t_enable, f0, count, step):
    """Window starts from the enable edge, with the last window on the last whole period."""
    last = (count - 1) / f0
    offsets = step * np.arange(int(math.floor(last / step + waves.PERIOD_SLACK)) + 1)
    if last - offsets[-1] > waves.PERIOD_SLACK / f0:
        offsets = np.append(offsets, last)
    return t_enable + offsets


def measure(args):
    folder = waves.run_dir(args.dir)
    table = waves.read_table(folder / args.file)
    time = table["time"]
    diff = table["vdiff"]
    level = table["vcm"]
    waves.note(TOOL, f"read {len(table)} rows from {table.path}")

    # Check the record after enable
    if not time[0] <= args.t_enable < time[-1]:
        raise waves.WaveError(f"{table.path}: enable at {args.t_enable:g} s is outside the record "
                              f"({time[0]:g} s to {time[-1]:g} s)")
    count = waves.whole_periods(time, args.t_enable, args.f0)
    if count <= args.settled_cycles:
        raise waves.WaveError(f"{table.path}: {count} whole periods after enable, "
                              f"more than {args.settled_cycles} are needed")

    # Take the settled values from the last whole periods
    diff_periods = waves.periods(time, diff, args.t_enable, args.f0, count, table.path)
    cm_periods = waves.periods(time, level, args.t_enable, args.f0, count, table.path)
    period_amplitude = (diff_periods.max(axis=1) - diff_periods.min(axis=1)) / 2
    settled_amplitude = period_amplitude[-args.settled_cycles:].mean()
    settled_cm = cm_periods.mean(axis=1)[-args.settled_cycles:].mean()
    waves.note(TOOL, f"{count} periods, settled amplitude {settled_amplitude * 1e3:.4g} mV, "
                     f"settled cm {settled_cm:.4f} V")
    if settled_amplitude < MIN_AMPLITUDE:
        waves.note(TOOL, f"no tone after enable, printing {NOT_SETTLED_US:g}")
        return [(args.name, NOT_SETTLED_US)]

    # Slide the one-period window
    starts = window_starts(args.t_enable, args.f0, count, args.step)
    diff_windows = waves.windows(time, diff, starts, args.f0)
    amplitude = (diff_windows.max(axis=1) - diff_windows.min(axis=1)) / 2
    cm = waves.windows(time, level, starts, args.f0).mean(axis=1)
    waves.note(TOOL, f"{starts.size} windows in steps of {args.step * 1e9:.4g} ns")

    # Mark the good windows
    good = ((np.abs(amplitude / settled_amplitude - 1) <= args.amp_tol)
            & (np.abs(cm - settled_cm) <= args.cm_tol))
    if not good[-1]:
        waves.note(TOOL, f"last window is not settled, printing {NOT_SETTLED_US:g}")
        return [(args.name, NOT_SETTLED_US)]

    # Find the first window of the final good run
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    offset = starts - args.t_enable
    if bad.size:
        waves.note(TOOL, f"last bad window from {offset[first - 1] * 1e9:.1f} ns: amplitude "
                         f"{amplitude[first - 1] * 1e3:.4g} mV, cm {cm[first - 1]:.4f} V")
    waves.note(TOOL, f"first good window from {offset[first] * 1e9:.1f} ns: amplitude "
                     f"{amplitude[first] * 1e3:.4g} mV, cm {cm[first]:.4f} V")
    if offset[first] > (count - args.settled_cycles) / args.f0:
        waves.note(TOOL, "settling ends inside the settled window, lengthen the run")
    return [(args.name, (offset[first] + 1 / args.f0) * 1e6)]


def main(argv=None):
    return waves.run(TOOL, measure, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
