#!/usr/bin/env python3
# Harmonic distortion of a steady tone

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

TOOL = "thd.py"
NO_TONE_DBC = 99.0
MIN_TONE = 1e-3

# Keep a floor under the harmonic power so that an ideal tone gives a number, not -inf.
FLOOR_RATIO = 1e-30

DESCRIPTION = f"""\
Measure the total harmonic distortion of the tone in one column of a wrdata
table. The last CYCLES whole periods of F0 before the end of the record are
resampled uniformly, the mean is removed and the exact DFT bins of that
coherent record (rectangular window) give the fundamental and harmonics
2 to HARMONICS. THD is 10*log10(harmonic power / fundamental power) in dBc.
HD2 and HD3 are the second and third harmonics against the fundamental in dBc
and the amplitude is
the fundamental's peak in mV.

If the fundamental is below {MIN_TONE * 1e3:g} mV peak, no tone was found and THD and
HD3 are printed as {NO_TONE_DBC:g} dBc, which fails any distortion limit."""


def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog=TOOL, description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", default="thd.txt", help="table in the run folder (default: %(default)s)")
    parser.add_argument("--column", default="vdiff", help="signal column (default: %(default)s)")
    parser.add_argument("--f0", type=waves.positive_float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=waves.positive_int, default=4,
                        help="whole periods analysed at the end of the record (default: %(default)s)")
    parser.add_argument("--harmonics", type=waves.positive_int, default=9,
                        help="highest harmonic counted (default: %(default)s)")
    parser.add_argument("--name", type=waves.figure_name, default="thd_dbc",
                        help="figure name for THD (default: %(default)s)")
    parser.add_argument("--hd2-name", type=waves.figure_name, help="also print HD2 in dBc under this name")
    parser.add_argument("--hd3-name", type=waves.figure_name, help="also print HD3 in dBc under this name")
    parser.add_argument("--amp-name", type=waves.figure_name,
                        help="also print the fundamental peak amplitude in mV under this name")
    waves.add_dir_argument(parser)
    args = parser.parse_args(argv)
    if args.harmonics < 2:
        parser.error("--harmonics must be at least 2")
    return args


def spectrum(record, cycles, harmonics):
    """Peak amplitude of harmonics 1 to harmonics of a record holding cycles periods."""
    record = record - record.mean()
    bins = np.fft.rfft(record) / record.size
    return 2 * np.abs(bins[cycles * np.arange(1, harmonics + 1)])


def measure(args):
    folder = waves.run_dir(args.dir)
    table = waves.read_table(folder / args.file)
    time = table["time"]
    signal = table[args.column]
    waves.note(TOOL, f"read {len(table)} rows from {table.path}")

    # Check that the highest harmonic stays below Nyquist
    points = waves.POINTS_PER_PERIOD
    if 2 * args.harmonics >= points:
        raise waves.WaveError(f"harmonic {args.harmonics} is above the resampled Nyquist frequency")

    # Resample the last whole periods
    start = waves.last_periods_start(time, args.f0, args.cycles, table.path)
    record = waves.periods(time, signal, start, args.f0, args.cycles, table.path).ravel()
    waves.note(TOOL, f"{args.cycles} periods from {start:.6g} s, {record.size} points")

    # Compare the harmonics with the fundamental
    amplitude = spectrum(record, args.cycles, max(args.harmonics, 3))
    fundamental = amplitude[0]
    waves.note(TOOL, f"fundamental {fundamental * 1e3:.4g} mV peak")
    if fundamental < MIN_TONE:
        waves.note(TOOL, f"no tone at {args.f0:g} Hz, printing {NO_TONE_DBC:g} dBc")
        thd = hd2 = hd3 = NO_TONE_DBC
    else:
        harmonic_power = np.sum(amplitude[1:args.harmonics] ** 2)
        thd = 10 * math.log10(max(harmonic_power / fundamental ** 2, FLOOR_RATIO))
        hd2 = 10 * math.log10(max((amplitude[1] / fundamental) ** 2, FLOOR_RATIO))
        hd3 = 10 * math.log10(max((amplitude[2] / fundamental) ** 2, FLOOR_RATIO))
        for order, value in enumerate(amplitude[1:args.harmonics], start=2):
            waves.note(TOOL, f"HD{order} {value * 1e3:.4g} mV")

    figures = [(args.name, thd)]
    if args.hd2_name:
        figures.append((args.hd2_name, hd2))
    if args.hd3_name:
        figures.append((args.hd3_name, hd3))
    if args.amp_name:
        figures.append((args.amp_name, fundamental * 1e3))
    return figures


def main(argv=None):
    return waves.run(TOOL, measure, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
