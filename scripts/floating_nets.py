#!/usr/bin/env python3
# Floating nets of an extracted netlist

import argparse
import sys
from pathlib import Path

TOOL = "floating_nets.py"


def read_cards(text):
    """Join continuation lines and drop comments and blank lines"""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError("continuation line before any card")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def floating_nets(text, cell):
    """Return the nets of CELL that reach only capacitors, which leaves them with no DC path"""
    ports, others, capacitor_nets = None, set(), set()
    inside = False
    for card in read_cards(text):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports, inside = set(fields[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(fields) < 4:
                raise ValueError(f"capacitor card with too few fields: {card}")
            capacitor_nets.update(fields[1:3])
        elif inside and keyword[0] in "xmrdq":
            for field in fields[1:]:
                if "=" in field:
                    break
                others.add(field)
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    return sorted(capacitor_nets - others - ports)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=TOOL, description="Fail when a net of the cell reaches only capacitors.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--cell", required=True, help="subcircuit to check")
    args = parser.parse_args(argv)

    path = Path(args.netlist)
    if not path.is_file():
        print(f"{TOOL}: no netlist at {path}", file=sys.stderr)
        return 2
    try:
        found = floating_nets(path.read_text(), args.cell)
    except ValueError as error:
        print(f"{TOOL}: {path}: {error}", file=sys.stderr)
        return 2
    print(f"{TOOL}: read {path}, cell {args.cell}")
    for net in found:
        print(f"{TOOL}: floating net {net}")
    print(f"{TOOL}: {len(found)} floating nets")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
