#!/usr/bin/env python3
"""Mismatch population of one row over several draws, from the values.csv that signoff sim leaves."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class PopulationError(Exception):
    pass


def read_values(path, row):
    """Samples of one row in one values.csv, as (corner, sample, value, netlist)."""
    if not path.is_file():
        raise PopulationError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise PopulationError(f"{path}: the header is not {','.join(HEADER)}")
    samples = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise PopulationError(f"{path}:{number}: {len(line)} fields in place of {len(HEADER)}")
        if line[0] != row:
            continue
        match = WHERE.match(line[1])
        if not match:
            continue
        try:
            value = float(line[2])
        except ValueError as error:
            raise PopulationError(f"{path}:{number}: unreadable value '{line[2]}'") from error
        if not math.isfinite(value):
            raise PopulationError(f"{path}:{number}: value {line[2]} is not finite")
        samples.append((match.group(1), int(match.group(2)), value, line[4]))
    if not samples:
        raise PopulationError(f"{path}: no sample of row {row}")
    return samples


def collect(paths, row, per_draw):
    """Every sample of every draw, grouped by corner; each draw must hold per_draw samples a corner."""
    corners = {}
    seen = set()
    for path in paths:
        counts = {}
        for corner, sample, value, netlist in read_values(path, row):
            if (corner, sample) in seen:
                raise PopulationError(f"{path}: {corner} sample {sample} is in two draws")
            seen.add((corner, sample))
            counts[corner] = counts.get(corner, 0) + 1
            corners.setdefault(corner, []).append((sample, value, netlist))
        short = [f"{corner} {count}" for corner, count in counts.items() if count != per_draw]
        if short:
            raise PopulationError(f"{path}: expected {per_draw} samples a corner, found {', '.join(short)}")
    return corners


def summarise(samples, limit, near, upper=True):
    """Mean, standard deviation and the samples beyond the limit and the near line."""
    values = [value for _, value, _ in samples]
    if len(values) < 2:
        raise PopulationError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    sign = 1 if upper else -1
    worst = max(samples, key=lambda item: sign * item[1])
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "bound": mean + 3 * sigma * sign,
        "outside": sum(1 for value in values if sign * (value - limit) > 0),
        "near": sum(1 for value in values if sign * (value - near) > 0),
        "worst": worst[1],
        "worst_sample": worst[0],
        "netlists": sorted({netlist for _, _, netlist in samples}),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="output folders of signoff sim, one a draw")
    parser.add_argument("--row", required=True)
    parser.add_argument("--limit", type=float, required=True)
    parser.add_argument("--near", type=float, required=True, help="a tighter line whose crossings are counted")
    parser.add_argument("--lower", action="store_true", help="the limit is a least value")
    parser.add_argument("--per-draw", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        paths = [run / "spec" / "values.csv" for run in args.runs]
        print(f"population.py: reading {len(paths)} draws of row {args.row}", flush=True)
        corners = collect(paths, args.row, args.per_draw)
        rows = {corner: summarise(samples, args.limit, args.near, not args.lower)
                for corner, samples in corners.items()}
    except PopulationError as error:
        print(f"population.py: {error}", file=sys.stderr)
        return 1

    # Print one line a corner, then the whole population
    side = "below" if args.lower else "above"
    print(f"| corner | samples | mean | sigma | mean {'-' if args.lower else '+'} 3 sigma "
          f"| {side} {args.limit:g} | {side} {args.near:g} | worst (sample) | netlist |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, row in rows.items():
        print(f"| {corner} | {row['count']} | {row['mean']:.2f} | {row['sigma']:.2f} | {row['bound']:.2f} "
              f"| {row['outside']} | {row['near']} | {row['worst']:.2f} ({row['worst_sample']}) "
              f"| {', '.join(row['netlists'])} |")
    total = sum(row["count"] for row in rows.values())
    print(f"samples = {total}")
    print(f"outside = {sum(row['outside'] for row in rows.values())}")
    print(f"near = {sum(row['near'] for row in rows.values())}")
    print(f"worst_bound = {(min if args.lower else max)(row['bound'] for row in rows.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
