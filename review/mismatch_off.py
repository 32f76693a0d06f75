#!/usr/bin/env python3
# Mismatch switched off by device group

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

TOOL = "mismatch_off.py"
ROOT = Path(__file__).resolve().parents[1]
SWITCH = ".param MC_MM_SWITCH=0"
INNER = "xdevice"

# pins and sizes of each kit device
MOS = ("d g s b", {"w", "l", "nf", "ad", "as", "pd", "ps"})
KIT = {
    "sky130_fd_pr__nfet_01v8": MOS,
    "sky130_fd_pr__nfet_01v8_lvt": MOS,
    "sky130_fd_pr__pfet_01v8": MOS,
    "sky130_fd_pr__pfet_01v8_lvt": MOS,
    "sky130_fd_pr__pfet_01v8_hvt": MOS,
    "sky130_fd_pr__res_high_po": ("r0 r1 b", {"w", "l"}),
    "sky130_fd_pr__cap_mim_m3_1": ("c0 c1", {"w", "l"}),
}
LITERAL = re.compile(r"[-+.0-9][\w.+-]*")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
WRITES = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
DEVICE_PATH = re.compile(r"@m\.([^\s\[\]]+)", re.IGNORECASE)


class MismatchError(Exception):
    pass


# Groups

class Group:
    def __init__(self, name, cells=(), devices=(), keep=False):
        self.name = name
        self.cells = {cell.lower() for cell in cells}
        self.devices = {(cell.lower(), device.lower()) for cell, device in devices}
        self.keep = keep
        if not self.cells and not self.devices:
            raise MismatchError(f"group {name} names no cell and no device")


def group_from_items(text, keep=False):
    """Group from NAME=CELL,CELL:DEVICE,..."""
    name, _, items = text.partition("=")
    if not name or not items:
        raise MismatchError(f"group '{text}' is not NAME=ITEM,ITEM")
    cells, devices = [], []
    for item in items.split(","):
        cell, _, device = item.strip().partition(":")
        if device:
            devices.append((cell, device))
        else:
            cells.append(cell)
    return Group(name, cells, devices, keep)


def groups_from_toml(path):
    if not path.is_file():
        raise MismatchError(f"no group file at {path}")
    groups = []
    for entry in tomllib.loads(path.read_text()).get("group", []):
        if "name" not in entry:
            raise MismatchError(f"{path}: a [[group]] has no name")
        devices = [(cell, device) for cell, names in entry.get("devices", {}).items() for device in names]
        groups.append(Group(entry["name"], entry.get("cells", []), devices, entry.get("keep_mismatch", False)))
    if not groups:
        raise MismatchError(f"{path} holds no [[group]]")
    return groups


# Netlist edits

def model_of(words):
    """Index of the model of an instance card, the last word that is not a parameter"""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[-1]


def wrapper(cell, words, index, keep):
    """Wrapper of one device card with the card's own sizes written in"""
    device, model = words[0], words[index].lower()
    if model not in KIT:
        raise MismatchError(f"{device} in {cell} is a {words[index]}, which has no wrapper")
    pins, sizes = KIT[model]
    if index - 1 != len(pins.split()):
        raise MismatchError(f"{device} in {cell} has {index - 1} nodes, {words[index]} has {len(pins.split())}")
    for word in words[index + 1:]:
        name, _, value = word.partition("=")
        if name.lower() not in sizes or not LITERAL.fullmatch(value):
            raise MismatchError(f"{device} in {cell} carries {word}, which the wrapper can't copy")
    name = f"mismatch_{'on' if keep else 'off'}_{cell}_{device}".lower()
    lines = [f".subckt {name} {pins}"] + ([] if keep else [SWITCH])
    lines += [f"{INNER} {pins} {' '.join(words[index:])}", f".ends {name}"]
    return name, "\n".join(lines) + "\n"


def switch_off(text, group):
    """Text with the group's mismatch off, the cells and devices found, and their wrappers"""
    lines = text.splitlines(keepends=True)
    out, found, wrappers = [], set(), []
    cell, pending = None, False
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""

        # Put the switch after the .subckt card and its continuations
        if pending and not head.startswith("+"):
            out.append(SWITCH + "\n")
            pending = False

        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            if cell in group.cells:
                found.add(cell)
                pending = True
        elif head == ".ends":
            cell = None
        elif cell and (cell, head) in group.devices:
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise MismatchError(f"{words[0]} in {cell} continues on a + line, which the wrapper can't copy")

            # Pass the sizes as numbers, never as parameters of the wrapper.
            # A size given as a parameter or an expression redraws the mismatch of every later device.
            index = model_of(words)
            name, card = wrapper(cell, words, index, group.keep)
            line = line[:len(line) - len(line.lstrip())] + " ".join(words[:index] + [name]) + "\n"
            found.add((cell, head))
            wrappers.append(card)
        out.append(line)
    if pending:
        out.append(SWITCH + "\n")
    return "".join(out), found, wrappers


def instances(texts):
    """Model or subcircuit of every X card, by cell (None at the top level)"""
    cells = {None: {}}
    for text in texts:
        cell, control = None, False
        for line in text.splitlines():
            words = line.split()
            head = words[0].lower() if words else ""
            if head in (".control", ".endc"):
                control = head == ".control"
            elif control:
                continue
            elif head == ".subckt" and len(words) > 1:
                cell = words[1].lower()
                cells.setdefault(cell, {})
            elif head == ".ends":
                cell = None
            elif head.startswith("x"):
                cells.setdefault(cell, {})[head] = words[model_of(words)].lower()
    return cells


def reroute(deck, cells, group):
    """Deck with the @m paths of wrapped devices led through the wrapper"""
    def walk(match):
        steps = match.group(1).split(".")
        cell = None
        for step in steps[:-2]:
            cell = cells.get(cell, {}).get(step.lower())
            if cell is None:
                return match.group(0)
        if (cell, steps[-2].lower()) not in group.devices:
            return match.group(0)
        return "@m." + ".".join(steps[:-1] + [INNER, steps[-1]])
    return DEVICE_PATH.sub(walk, deck)


# Runs

def read_figures(folder, names):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if log == "post.log" and not (folder / "post.log.cmd").is_file():
            continue
        if not path.is_file():
            raise MismatchError(f"{path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MismatchError(f"{path}: unreadable figure in '{line.strip()}'")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MismatchError(f"{folder}: no {', '.join(missing)}")
    return figures


def sample_folders(bench_dir, corner):
    if not bench_dir.is_dir():
        raise MismatchError(f"no bench folder {bench_dir}")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    folders = {int(match.group(1)): path for path in bench_dir.iterdir()
               if path.is_dir() and (match := pattern.match(path.name))}
    if not folders:
        raise MismatchError(f"no sample of corner {corner} in {bench_dir}")
    return dict(sorted(folders.items()))


def prepare(sample, target, group, spiceinit):
    for name in ("run.sp", "cells.spice", "run.log.cmd"):
        if not (sample / name).is_file():
            raise MismatchError(f"{sample / name} is missing")

    # Copy the sample, then drop its logs and the tables its deck writes
    # A run that stops early would otherwise leave the sample's own table for the post.
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(sample, target)
    shutil.copy(spiceinit, target / ".spiceinit")
    deck = (target / "run.sp").read_text()
    for name in ["run.log", "post.log"] + WRITES.findall(deck):
        path = (target / name).resolve()
        if path.is_relative_to(target.resolve()):
            path.unlink(missing_ok=True)

    # Switch the mismatch off in the copy
    cells_text = (target / "cells.spice").read_text()
    hierarchy = instances([cells_text, deck])
    cells_text, found_cells, wrappers = switch_off(cells_text, group)
    deck, found_deck, wrappers_deck = switch_off(deck, group)
    missing = sorted(f"{item[0]}:{item[1]}" if isinstance(item, tuple) else item
                     for item in (group.cells | group.devices) - found_cells - found_deck)
    if missing:
        raise MismatchError(f"group {group.name}: {', '.join(missing)} not found in {sample.name}")

    # Add the wrappers and lead the deck's device readings through them
    cells_text += "".join(wrappers + wrappers_deck)
    (target / "cells.spice").write_text(cells_text)
    (target / "run.sp").write_text(reroute(deck, hierarchy, group))


def run(sample, target, timeout):
    env = dict(os.environ, SIGNOFF_DIR=str(target), OMP_NUM_THREADS="1")
    steps = [("run.log", (sample / "run.log.cmd").read_text().strip())]
    if (sample / "post.log.cmd").is_file():
        steps.append(("post.log", (sample / "post.log.cmd").read_text().strip()))
    for log, command in steps:
        command = command.replace(str(sample.resolve()), str(target.resolve()))
        if str(sample.resolve()) in command:
            raise MismatchError(f"{target}: {log} command still names {sample}")
        with open(target / log, "w") as output:
            try:
                status = subprocess.run(["bash", "-c", command], stdout=output, stderr=subprocess.STDOUT,
                                        env=env, timeout=timeout).returncode
            except subprocess.TimeoutExpired:
                raise MismatchError(f"{target}: {log} timed out after {timeout} s")
        if status:
            raise MismatchError(f"{target}: {log} command exited with {status}")
        errors = [line.strip() for line in (target / log).read_text(errors="replace").splitlines()
                  if ERROR.match(line)]
        if errors:
            raise MismatchError(f"{target / log}: {errors[0]}")


# Table

def print_table(figure, samples, groups, results):
    names = ["base"] + [group.name for group in groups]
    width = max(10, *(len(name) + 1 for name in names))
    values = np.array([[results[number][name][figure] for name in names] for number in samples])
    change = np.abs(values - values[:, :1])
    print(f"\n{figure}")
    print(f"{'sample':>14}" + "".join(f"{name:>{width}}" for name in names))
    for row, number in enumerate(samples):
        print(f"{number:>14}" + "".join(f"{value:>{width}.2f}" for value in values[row]))
    print(f"{'mean':>14}" + "".join(f"{value:>{width}.2f}" for value in values.mean(axis=0)))
    if len(samples) > 1:
        print(f"{'std':>14}" + "".join(f"{value:>{width}.2f}" for value in values.std(axis=0, ddof=1)))
    print(f"{'max change':>14}" + "".join(f"{value:>{width}.2f}" for value in change.max(axis=0)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=TOOL, description="Rerun the samples of a signoff sim run with the mismatch of device groups switched off.")
    parser.add_argument("base", type=Path, help="--out folder of a signoff sim run with samples")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--groups", type=Path, default=ROOT / "review" / "mismatch_groups.toml",
                        help="TOML file of [[group]] tables (default: %(default)s)")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=ITEMS",
                        help="group of CELL or CELL:DEVICE items, with commas; replaces the file's groups")
    parser.add_argument("--control", action="append", default=[], metavar="NAME=ITEMS",
                        help="devices wrapped with their mismatch kept; replaces the file's groups")
    parser.add_argument("--figure", action="append", metavar="NAMES",
                        help="figures to tabulate, with commas (default: thd_dbc)")
    parser.add_argument("--samples", help="sample numbers, with commas (default: all)")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "mismatch_off",
                        help="folder of the reruns (default: %(default)s)")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds a run may take (default: %(default)s)")
    parser.add_argument("-j", type=int, default=1, help="runs at a time, one ngspice thread each")
    args = parser.parse_args(argv)
    figures = [name for text in (args.figure or ["thd_dbc"]) for name in text.split(",") if name]
    start = time.monotonic()

    try:
        # Read the groups and the base run
        if args.group or args.control:
            groups = ([group_from_items(text) for text in args.group]
                      + [group_from_items(text, keep=True) for text in args.control])
        else:
            groups = groups_from_toml(args.groups)
        if len({group.name for group in groups}) < len(groups) or any(g.name == "base" for g in groups):
            raise MismatchError("group names must be unique and not base")
        spiceinit = args.base / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise MismatchError(f"{spiceinit} is missing")
        folders = sample_folders(args.base / "spec" / args.bench, args.corner)
        if args.samples:
            chosen = [int(text) for text in args.samples.split(",")]
            absent = [number for number in chosen if number not in folders]
            if absent:
                raise MismatchError(f"no sample {', '.join(map(str, absent))} of {args.corner}")
            folders = {number: folders[number] for number in chosen}
        results = {number: {"base": read_figures(folder, figures)} for number, folder in folders.items()}

        # Prepare every copy before any run, so that a wrong name stops the review at once
        jobs = []
        for number, folder in folders.items():
            for group in groups:
                target = args.scratch / args.bench / group.name / folder.name
                prepare(folder, target, group, spiceinit)
                jobs.append((number, group, folder, target))
        print(f"{TOOL}: {len(jobs)} runs of {len(folders)} samples and {len(groups)} groups, {args.j} at a time",
              file=sys.stderr)
    except (MismatchError, ValueError, OSError) as error:
        print(f"{TOOL}: {error}", file=sys.stderr)
        return 1

    # Run the copies
    failures = []

    def rerun(job):
        number, group, folder, target = job
        begun = time.monotonic()
        run(folder, target, args.timeout)
        results[number][group.name] = read_figures(target, figures)
        return time.monotonic() - begun

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {pool.submit(rerun, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            number, group = futures[future][:2]
            try:
                seconds = future.result()
                print(f"{TOOL}: sample {number}, {group.name}: done in {seconds:.0f} s", file=sys.stderr)
            except (MismatchError, OSError) as error:
                failures.append(str(error))
                print(f"{TOOL}: sample {number}, {group.name}: {error}", file=sys.stderr)

    if failures:
        print(f"{TOOL}: {len(failures)} of {len(jobs)} runs failed", file=sys.stderr)
        return 1

    # Print one table a figure
    for figure in figures:
        print_table(figure, list(folders), groups, results)
    print(f"\nwall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
