#!/usr/bin/env python3
"""Control logic gate netlist to SPICE"""

import argparse
import os
import re
import sys
from pathlib import Path

SCRIPT = "scripts/ctrl_spice.py"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = [
    "EN", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4",
    "D0", "D1", "D2", "D3", "D4",
    "DB0", "DB1", "DB2", "DB3", "DB4",
    "PD", "PDB",
]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET_RE = re.compile(rf"^({IDENT})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE_RE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$")
MODULE_RE = re.compile(rf"^module\s+({IDENT})\s*(?:\((.*)\))?$")
DECLARATION_RE = re.compile(r"^(input|output|inout|wire)\b\s*(.*)$")
ASSIGN_RE = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
INSTANCE_RE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$")
PIN_RE = re.compile(rf"^\.({IDENT})\s*\((.*)\)$")


class NetlistError(Exception):
    pass


def statements(text):
    """Yield each statement on one line, with the line number where it starts."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    line = 1
    for chunk in text.split(";"):
        body = chunk.strip()
        if body:
            yield line + chunk[: chunk.index(body[0])].count("\n"), " ".join(body.split())
        line += chunk.count("\n")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.removeprefix("\\"))


class Module:
    def __init__(self, name):
        self.name = name
        self.widths = {}
        self.ports = []
        self.instances = []
        self.aliases = []

    def declare(self, kind, rest, line):
        width = None
        match = RANGE_RE.match(rest)
        if match:
            width = sorted((int(match.group(1)), int(match.group(2))))
            rest = match.group(3)
        for name in (part.strip() for part in rest.split(",")):
            if not re.fullmatch(IDENT, name):
                raise NetlistError(f"line {line}: cannot read the declaration of '{name}'")
            if self.widths.get(name, width) != width:
                raise NetlistError(f"line {line}: '{name}' is declared with two widths")
            self.widths[name] = width
            if kind != "wire" and name not in self.ports:
                self.ports.append(name)

    def bits(self, name):
        width = self.widths[name]
        if width is None:
            return [spice_name(name)]
        return [f"{spice_name(name)}{index}" for index in range(width[0], width[1] + 1)]

    def bit(self, text, line):
        match = NET_RE.match(text)
        if not match:
            raise NetlistError(f"line {line}: cannot read net '{text}'")
        name, index = match.group(1), match.group(2)
        if name not in self.widths:
            raise NetlistError(f"line {line}: net '{name}' is not declared")
        width = self.widths[name]
        if width is None and index is not None:
            raise NetlistError(f"line {line}: '{name}' is not a bus")
        if width is None:
            return spice_name(name)
        if index is None:
            raise NetlistError(f"line {line}: bus '{name}' where one bit is expected")
        if not width[0] <= int(index) <= width[1]:
            raise NetlistError(f"line {line}: bit {index} is outside '{name}'")
        return f"{spice_name(name)}{int(index)}"


def read_verilog(path):
    modules = []
    module = None
    for line, text in statements(path.read_text()):
        if text == "endmodule" and module is not None:
            modules.append(module)
            module = None
            continue

        match = MODULE_RE.match(text)
        if match and module is not None:
            raise NetlistError(f"line {line}: module inside module {module.name}")
        if match:
            module = Module(spice_name(match.group(1)))
            continue
        if module is None:
            raise NetlistError(f"line {line}: cannot read '{text}' outside a module")

        match = DECLARATION_RE.match(text)
        if match:
            module.declare(match.group(1), match.group(2), line)
            continue

        match = ASSIGN_RE.match(text)
        if match:
            module.aliases.append((module.bit(match.group(1), line), module.bit(match.group(2), line), line))
            continue

        match = INSTANCE_RE.match(text)
        if match:
            cell, instance = match.group(1), match.group(2)
            pins = {}
            for part in match.group(3).split(","):
                pin = PIN_RE.match(part.strip())
                if not pin:
                    raise NetlistError(f"line {line}: cannot read connection '{part.strip()}' of {instance}")
                if not pin.group(2).strip():
                    raise NetlistError(f"line {line}: pin {pin.group(1)} of {instance} is left open")
                pins[pin.group(1)] = module.bit(pin.group(2).strip(), line)
            module.instances.append((cell, spice_name(instance), pins, line))
            continue

        raise NetlistError(f"line {line}: cannot read '{text}'")

    if module is not None:
        raise NetlistError(f"module '{module.name}' has no endmodule")
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def read_kit(path):
    cells = {}
    name = None
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            name, ports, lines, header = words[1], words[2:], [raw], True
        elif name is not None:
            lines.append(raw)
            if header and raw.startswith("+"):
                ports += raw[1:].split()
                continue
            header = False
            if words and words[0].lower() == ".ends":
                cells[name] = (ports, "\n".join(lines))
                name = None
    return cells


def net_finder(module):
    """Merge the nets that assign statements join, keeping port names."""
    ports = {bit for name in module.ports for bit in module.bits(name)}
    parent = {}

    def find(net):
        while net in parent:
            net = parent[net]
        return net

    for left, right, line in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"line {line}: assign joins ports {left} and {right}, which needs a buffer")
        if left in ports:
            parent[right] = left
        else:
            parent[left] = right
    return find


def convert(verilog, kit_path, output):
    module = read_verilog(verilog)
    print(f"ctrl_spice: read {module.name} with {len(module.instances)} instances from {verilog}")

    # Check the ports and the flattened net names
    names = [bit for name in module.widths for bit in module.bits(name)]
    repeated = sorted({name for name in names if names.count(name) > 1} | ({"VDD", "VSS"} & set(names)))
    if repeated:
        raise NetlistError(f"net names clash after flattening: {', '.join(repeated)}")
    ports = [bit for name in module.ports for bit in module.bits(name)]
    if sorted(ports) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(ports))
        extra = sorted(set(ports) - set(PORTS))
        raise NetlistError(f"ports differ from the subcircuit: missing {missing}, extra {extra}")
    find = net_finder(module)

    kit = read_kit(kit_path)
    print(f"ctrl_spice: read {len(kit)} cells from {kit_path}")

    # Map each instance onto the port order of its kit cell
    lines = []
    for cell, instance, pins, line in module.instances:
        if cell not in kit:
            raise NetlistError(f"line {line}: unknown cell {cell} (instance {instance})")
        kit_ports = kit[cell][0]
        extra = sorted(set(pins) - set(kit_ports) - set(SUPPLIES))
        if extra:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(extra)}")
        nodes = []
        for port in kit_ports:
            if port in SUPPLIES and port in pins:
                raise NetlistError(f"line {line}: supply pin {port} of {instance} is connected in the netlist")
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins:
                nodes.append(find(pins[port]))
            else:
                raise NetlistError(f"line {line}: pin {port} of {instance} is not connected")
        lines.append(" ".join([f"X{instance}", *nodes, cell]))

    instances = [line.split()[0] for line in lines]
    if len(set(instances)) != len(instances):
        raise NetlistError("instance names clash after flattening")

    # Write the subcircuit and the kit cells it uses
    text = [
        f"* Generated by {SCRIPT} from {verilog}; do not edit",
        "",
        f".subckt {module.name} {' '.join(PORTS)} VDD VSS",
        *lines,
        f".ends {module.name}",
        "",
        "* Cells of the sky130_fd_sc_hd library",
    ]
    used = sorted({cell for cell, _, _, _ in module.instances})
    for cell in used:
        text += ["", kit[cell][1]]

    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(text) + "\n")
    partial.replace(output)
    print(f"ctrl_spice: wrote {output} with {len(lines)} instances of {len(used)} cells")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", nargs="?", default="build/ctrl/pf_ctrl.v", type=Path)
    parser.add_argument("output", nargs="?", default="build/ctrl/pf_ctrl.spice", type=Path)
    args = parser.parse_args()

    # Find the inputs
    if not os.environ.get("PDK_ROOT"):
        sys.exit("ctrl_spice: error: PDK_ROOT is not set")
    kit_spice = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    for path in (args.verilog, kit_spice):
        if not path.is_file():
            sys.exit(f"ctrl_spice: error: {path} not found")

    try:
        convert(args.verilog, kit_spice, args.output)
    except NetlistError as error:
        sys.exit(f"ctrl_spice: error: {args.verilog}: {error}")


if __name__ == "__main__":
    main()
