#!/usr/bin/env python3
"""Table of the spread bench over its samples, from the run folders that signoff sim leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# figures of the table, in column order
COLUMNS = ["code", "thd_dbc", "cm1_mv", "cm4_mv", "cm3_mv", "os1_mv", "os4_mv", "os3_mv",
           "vb_a_mv", "vb_b_mv", "vb_c_mv", "vb_d_mv",
           "ov_a_mv", "ov_b_mv", "ov_c_mv", "ov_d_mv",
           "least_ov_a_mv", "least_ov_b_mv", "least_ov_c_mv", "least_ov_d_mv"]


class SummaryError(Exception):
    pass


def read_figures(folder):
    """Figures printed as 'name = number' in a run folder's run.log and post.log."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise SummaryError(f"{path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise SummaryError(f"{path}: unreadable figure in '{line.strip()}'") from error
    missing = [column for column in COLUMNS if column not in figures]
    if missing:
        raise SummaryError(f"{folder}: no {', '.join(missing)}")
    return figures


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else 0


def collect(bench_dir, corner):
    folders = [path for path in bench_dir.iterdir()
               if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_sample_"))]
    if not folders:
        raise SummaryError(f"no run of corner {corner} in {bench_dir}")
    return [(sample_number(path), read_figures(path)) for path in sorted(folders, key=sample_number)]


def summarise(runs, window_mv):
    """Worst figures over the mismatch samples, and how many break the limits."""
    samples = [figures for number, figures in runs if number > 0]
    if not samples:
        return {}
    cm = [max(abs(figures[name]) for name in ("cm1_mv", "cm4_mv", "cm3_mv")) for figures in samples]
    least_ov = [min(figures[f"least_ov_{s}_mv"] for s in "abcd") for figures in samples]
    thd = [figures["thd_dbc"] for figures in samples]
    return {
        "samples": len(samples),
        "worst_cm_mv": max(cm),
        "cm_outside": sum(value > window_mv for value in cm),
        "least_ov_mv": min(least_ov),
        "worst_thd_dbc": max(thd),
        "thd_outside": sum(value > -40 for value in thd),
        "cm_sigma_mv": sigma([figures[name] for figures in samples for name in ("cm1_mv", "cm4_mv", "cm3_mv")]),
    }


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_dir", type=Path, help="spec/spread folder of a signoff sim run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--window-mv", type=float, default=15.0, help="node common-mode window (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        runs = collect(args.bench_dir, args.corner)
    except SummaryError as error:
        print(f"spread_summary.py: {error}", file=sys.stderr)
        return 1

    # Print one row a run
    print("sample " + " ".join(f"{column:>13}" for column in COLUMNS))
    for number, figures in runs:
        print(f"{number:6d} " + " ".join(f"{figures[column]:13.2f}" for column in COLUMNS))

    # Print the worst of the samples
    for name, value in summarise(runs, args.window_mv).items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
