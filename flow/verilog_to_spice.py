#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# verilog_to_spice.py  Routed gate netlist as a SPICE subcircuit
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ("CLK", "RST_N", "GAIN_HI", "EN", "GAIN_Q", "EN_Q")
SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}
SCRIPT = "flow/verilog_to_spice.py"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
INSTANCE = re.compile(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\(((?:[^()]|\([^()]*\))*)\)\s*;")
CONNECTION = re.compile(r"\.(" + IDENTIFIER + r")\s*\(\s*(" + IDENTIFIER + r")?\s*\)")
ASSIGN = re.compile(r"^assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r")\s*$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\b")


class NetlistError(Exception):
    pass


# ===========================================================================
# Kit cells
# ===========================================================================

def read_cells(text):
    """Pin order of each subcircuit, and whether it holds any device."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("."):
            cells[name]["devices"] += 1
    return cells


# ===========================================================================
# Verilog
# ===========================================================================

def unescape(name):
    return name[1:] if name.startswith("\\") else name


def read_verilog(text, top):
    """Ports, aliases and (cell, instance, {pin: net}) of one flat module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = {unescape(match.group(1)): match for match in MODULE.finditer(text)}
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    match = modules[top]
    ports = [unescape(port.strip()) for port in match.group(2).split(",") if port.strip()]

    aliases = []
    instances = []
    for statement in split_statements(match.group(3)):
        if DECLARATION.match(statement):
            continue
        assign = ASSIGN.match(statement)
        if assign:
            aliases.append((unescape(assign.group(1)), unescape(assign.group(2))))
            continue
        instance = INSTANCE.fullmatch(statement + ";")
        if not instance:
            raise NetlistError(f"cannot read the statement '{statement[:60]}'")
        body = instance.group(3)
        pins = {unescape(pin): unescape(net) if net else None
                for pin, net in CONNECTION.findall(body)}
        if len(pins) != body.count("."):
            raise NetlistError(f"{unescape(instance.group(2))}: a connection is not a plain net")
        instances.append((instance.group(1), unescape(instance.group(2)), pins))
    return ports, aliases, instances


def split_statements(body):
    """Statements of a module body, split at semicolons outside escaped names."""
    statements, current, escaped = [], [], False
    for char in body:
        if char == "\\":
            escaped = True
        elif escaped and char.isspace():
            escaped = False
        if char == ";" and not escaped:
            statement = " ".join("".join(current).split())
            if statement:
                statements.append(statement)
            current = []
        else:
            current.append(char)
    if "".join(current).strip():
        raise NetlistError("the module body ends without a semicolon")
    return statements


# ===========================================================================
# SPICE
# ===========================================================================

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_aliases(aliases, ports):
    """Map each aliased net onto one name, a port where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if right in ports and left in ports:
            raise NetlistError(f"ports {left} and {right} are shorted")
        if right in ports:
            left, right = right, left
        parent[right] = left
    return find


def convert(verilog_text, cells_text, top="beilna_ctrl"):
    """SPICE text of the module, built from the kit's cell pin orders."""
    cells = read_cells(cells_text)
    ports, aliases, instances = read_verilog(verilog_text, top)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {' '.join(ports)} are not {' '.join(PORTS)}")
    find = resolve_aliases(aliases, set(ports))

    names = {}

    def net_name(net):
        name = spice_name(find(net))
        if names.setdefault(name, find(net)) != find(net):
            raise NetlistError(f"nets {names[name]} and {find(net)} both become {name}")
        return name

    lines = []
    left_out = {}
    for cell, instance, pins in sorted(instances, key=lambda item: item[1]):
        if cell not in cells or cells[cell]["devices"] == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(net_name(pins[pin]))
            else:
                nodes.append(net_name(f"{instance}_{pin}_open"))
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError(f"module {top} has no cell with a subcircuit")
    if len({line.split()[0] for line in lines}) != len(lines):
        raise NetlistError("two instances have the same SPICE name")

    header = [
        "* " + "-" * 75,
        f"* {top}.spice  Generated by {SCRIPT} from the routed netlist",
        "* " + "-" * 75,
        "* The cells are the kit's sg13g2_stdcell subcircuits, included at simulation time.",
        f"* {len(lines)} instances",
    ]
    if left_out:
        counted = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        header.append(f"* left out, no devices in the kit's SPICE: {counted}")
    else:
        header.append("* left out, no devices in the kit's SPICE: none")

    return "\n".join(header + [
        "",
        f".subckt {top} {' '.join(PORTS)} {' '.join(SUPPLIES.values())}",
        *lines,
        f".ends {top}",
        "",
    ])


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell SPICE cannot be found")
    path = Path(root) / CELLS
    if not path.is_file():
        raise NetlistError(f"{path}: the kit's cell SPICE is not there")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Type out a gate netlist as a SPICE subcircuit.")
    parser.add_argument("verilog", type=Path, help="routed netlist (6_final.v)")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--cells", type=Path, help="cell SPICE (default: the kit's)")
    parser.add_argument("--top", default="beilna_ctrl")
    options = parser.parse_args(arguments)

    try:
        cells = options.cells or kit_cells()
        text = convert(options.verilog.read_text(), cells.read_text(), options.top)
        options.output.parent.mkdir(parents=True, exist_ok=True)
        options.output.write_text(text)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
