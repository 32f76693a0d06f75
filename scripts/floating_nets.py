#!/usr/bin/env python3
# Floating nets of an extracted netlist

import argparse
import sys

from netlist_text import fail, join_lines, read_netlist

TOOL = "floating_nets.py"


def read_cards(text):
    """Join continuation lines and drop comments and blank lines"""
    cards = (line.strip() for line in join_lines(text))
    return [card for card in cards if card and not card.startswith("*")]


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

    path, text = read_netlist(TOOL, args.netlist)
    try:
        found = floating_nets(text, args.cell)
    except ValueError as error:
        return fail(TOOL, path, error)
    print(f"{TOOL}: read {path}, cell {args.cell}")
    for net in found:
        print(f"{TOOL}: floating net {net}")
    print(f"{TOOL}: {len(found)} floating nets")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
