#!/usr/bin/env python3
# Netlist reading shared by the extraction scripts

import sys
from pathlib import Path


def join_lines(text):
    """Join each continuation line onto the line it continues"""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any card")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(tool, name):
    """Return the text of a netlist file, or stop with status 2 when it is missing"""
    path = Path(name)
    if not path.is_file():
        print(f"{tool}: no netlist at {path}", file=sys.stderr)
        sys.exit(2)
    return path, path.read_text()


def fail(tool, path, error):
    """Report an unreadable netlist and return the status for it"""
    print(f"{tool}: {path}: {error}", file=sys.stderr)
    return 2
