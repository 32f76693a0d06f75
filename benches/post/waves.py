# Waveform tables from ngspice wrdata

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

POINTS_PER_PERIOD = 256
MIN_SAMPLES_PER_PERIOD = 24
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# Whole periods are counted with this slack (in periods) to absorb rounding of the stop time.
PERIOD_SLACK = 1e-6


class WaveError(Exception):
    pass


class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            found = ", ".join(self.columns)
            raise WaveError(f"{self.path}: no column {name!r} (found: {found})")
        return self.columns[name]

    def __len__(self):
        return len(next(iter(self.columns.values())))

    @property
    def names(self):
        return list(self.columns)

    @property
    def scale(self):
        return next(iter(self.columns.values()))


# Argument types
def _finite_float(text, allow_zero):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        rule = "must not be negative" if allow_zero else "must be a positive number"
        raise argparse.ArgumentTypeError(f"{rule}: {text}")
    return value


def positive_float(text):
    return _finite_float(text, allow_zero=False)


def non_negative_float(text):
    return _finite_float(text, allow_zero=True)


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text}")
    return value


def figure_name(text):
    if not NAME_PATTERN.match(text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text}")
    return text


def add_dir_argument(parser):
    parser.add_argument("--dir", help="folder holding the deck's files (default: $SIGNOFF_DIR)")


def run_dir(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no run folder: set SIGNOFF_DIR or pass --dir")
    path = Path(folder)
    if not path.is_dir():
        raise WaveError(f"run folder {path} is not a directory")
    return path


# Output
def note(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def format_figures(figures):
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise WaveError(f"figure {name} is not a finite number ({value})")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run(tool, measure, args):
    """Run measure(args), print its figures and turn a WaveError into exit status 2."""
    try:
        lines = format_figures(measure(args))
    except WaveError as error:
        print(f"{tool}: error: {error}", file=sys.stderr, flush=True)
        return 2
    for line in lines:
        print(line, flush=True)
    return 0


# Reading
def _column_names(fields, path):
    names = []
    for field in fields:
        # ngspice writes a complex vector as two columns under the same name.
        if names and field == names[-1]:
            names.append(f"im({field})")
        elif field in names:
            raise WaveError(f"{path}:1: column {field!r} appears twice")
        else:
            names.append(field)
    return names


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read: {error}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveError(f"{path}:1: empty file or blank header line")
    header = lines[0].split()
    if all(_is_number(field) for field in header):
        raise WaveError(f"{path}:1: first line holds numbers, not column names "
                        "(the deck must set wr_vecnames)")
    names = _column_names(header, path)

    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        line = numbers[backwards[0] + 1]
        raise WaveError(f"{path}:{line}: {names[0]} goes backwards "
                        "(several runs in one file?)")
    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


# Periods
def whole_periods(time, start, f0):
    return int(math.floor((time[-1] - start) * f0 + PERIOD_SLACK))


def last_periods_start(time, f0, cycles, path):
    start = time[-1] - cycles / f0
    if start < time[0] - PERIOD_SLACK / f0:
        held = (time[-1] - time[0]) * f0
        raise WaveError(f"{path}: record holds {held:.3g} periods of {f0:g} Hz, "
                        f"{cycles} are needed")
    return max(start, time[0])


def resample(time, values, start, stop, count):
    """Cubic Hermite resampling onto count uniform points from start, stop excluded."""
    return interpolate(time, values, start + (stop - start) * np.arange(count) / count)


def interpolate(time, values, grid):
    """Cubic Hermite interpolation of the samples at the times in grid."""
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    values = values[keep]
    if time.size < 3:
        raise WaveError(f"{time.size} distinct time points, at least 3 are needed")
    grid = np.clip(grid, time[0], time[-1])

    step = np.diff(time)
    slope = np.diff(values) / step
    # Estimate the derivative from the neighbouring slopes, exact for a parabola.
    derivative = np.empty_like(values)
    derivative[1:-1] = (step[:-1] * slope[1:] + step[1:] * slope[:-1]) / (step[:-1] + step[1:])
    derivative[0] = slope[0]
    derivative[-1] = slope[-1]

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, step.size - 1)
    h = step[index]
    u = (grid - time[index]) / h
    return ((1 + 2 * u) * (1 - u) ** 2 * values[index]
            + u * (1 - u) ** 2 * h * derivative[index]
            + u * u * (3 - 2 * u) * values[index + 1]
            + u * u * (u - 1) * h * derivative[index + 1])


def periods(time, values, start, f0, cycles, path, points=POINTS_PER_PERIOD):
    """Return cycles whole periods from start as rows of points uniform samples."""
    stop = start + cycles / f0
    if start < time[0] - PERIOD_SLACK / f0 or stop > time[-1] + PERIOD_SLACK / f0:
        raise WaveError(f"{path}: {cycles} periods from {start:.6g} s do not fit the record "
                        f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    found = int(np.count_nonzero((time >= start) & (time <= stop)))
    needed = MIN_SAMPLES_PER_PERIOD * cycles
    if found < needed:
        raise WaveError(f"{path}: {found} samples in {cycles} periods, at least {needed} are "
                        "needed (lower the deck's maximum time step)")
    return resample(time, values, start, stop, cycles * points).reshape(cycles, points)


def windows(time, values, starts, f0, points=POINTS_PER_PERIOD):
    """Return one period from each start as rows of points uniform samples."""
    starts = np.asarray(starts, dtype=float)
    grid = starts[:, None] + np.arange(points) / (points * f0)
    return interpolate(time, values, grid.ravel()).reshape(starts.size, points)
