#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_spice.py  Yosys JSON gate netlist to SPICE of kit cells
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

USAGE = "usage: python3 scripts/ctrl_spice.py NETLIST OUT"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
RULE = "* " + "-" * 76


class NetlistError(Exception):
    pass


# kit cells

def read_kit_cells(path):
    """Map each .subckt of the kit's cell netlist to its pin order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell netlist {path}: {error.strerror}")

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
    return Path(root) / KIT_SPICE


# netlist reading

def load_top(path):
    try:
        netlist = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}")

    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no 'modules' object, so it is not a Yosys JSON netlist")

    designs = {name: module for name, module in modules.items()
               if isinstance(module, dict)
               and not _flag(module.get("attributes", {}).get("blackbox"))}
    tops = [name for name, module in designs.items()
            if _flag(module.get("attributes", {}).get("top"))]
    if len(tops) == 1:
        name = tops[0]
    elif len(designs) == 1:
        name = next(iter(designs))
    else:
        raise NetlistError(f"{path} has {len(designs)} modules and no single top module")

    module = designs[name]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: '{key}' of module {name} is not an object")
    return name, module


def _flag(value):
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def _bits(owner, value):
    if not isinstance(value, list) or not value:
        raise NetlistError(f"{owner} has no list of bits")
    for bit in value:
        if isinstance(bit, str):
            raise NetlistError(f"{owner} is tied to the constant '{bit}'; "
                               "map constants onto tie cells with hilomap")
        if not isinstance(bit, int) or isinstance(bit, bool):
            raise NetlistError(f"{owner} has an unreadable bit {bit!r}")
    return value


# net names

def _spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def name_nets(module_name, module):
    """Give every bit one SPICE net name, ports first."""
    names = {}
    taken = {supply for supply in SUPPLIES.values()}
    ports = []

    for port, body in module.get("ports", {}).items():
        if not isinstance(body, dict):
            raise NetlistError(f"port {port} of {module_name} is not an object")
        bits = _bits(f"port {port}", body.get("bits"))
        offset = body.get("offset", 0)
        for index, bit in enumerate(bits):
            net = _spice_name(port) if len(bits) == 1 else f"{_spice_name(port)}{offset + index}"
            if net.lower() in taken:
                raise NetlistError(f"port net {net} of {module_name} clashes with another port or a supply")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {net} are one net (an assign between ports); "
                                   "a subcircuit cannot rename a port")
            names[bit] = net
            taken.add(net.lower())
            ports.append(net)

    for netname, body in sorted(module.get("netnames", {}).items()):
        if not isinstance(body, dict) or not isinstance(body.get("bits"), list):
            raise NetlistError(f"net {netname} of {module_name} has no list of bits")
        if _flag(body.get("hide_name", 0)):
            continue
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = _spice_name(netname) if len(bits) == 1 else f"{_spice_name(netname)}_{index}"
            # net<digits> is kept for unnamed bits
            if net.lower() in taken or re.fullmatch(r"net\d+", net.lower()):
                continue
            names[bit] = net
            taken.add(net.lower())

    return ports, names


# instances

def instances(module_name, module, kit, names):
    lines = []
    used = set()
    unnamed = 0

    for cell_name, cell in module.get("cells", {}).items():
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {cell_name} of {module_name} has no connections")
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"unknown cell {kind} (instance {cell_name}); "
                               "it is not a .subckt of the kit's cell netlist")

        if _flag(cell.get("hide_name", 0)):
            unnamed += 1
            instance = f"x{unnamed}"
        else:
            instance = "x" + _spice_name(cell_name)
        if instance.lower() in used:
            raise NetlistError(f"instance name {instance} is used twice")
        used.add(instance.lower())

        connections = cell["connections"]
        pins = kit[kind]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"instance {cell_name} ({kind}) connects pin {pin}, "
                                   f"which the kit's .subckt {kind} does not have")
            if pin in SUPPLIES:
                raise NetlistError(f"instance {cell_name} ({kind}) connects supply pin {pin} "
                                   "in the netlist; supplies are added by this script")

        nets = []
        for pin in pins:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"instance {cell_name} ({kind}) leaves pin {pin} unconnected")
            bits = _bits(f"pin {pin} of instance {cell_name}", connections[pin])
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of instance {cell_name} has {len(bits)} bits, not one")
            nets.append(names.get(bits[0], f"net{bits[0]}"))

        lines.append((instance, nets, kind))

    if not lines:
        raise NetlistError(f"module {module_name} has no cells")
    return lines


# output

def write_spice(netlist_path, out_path):
    kit = read_kit_cells(kit_spice_path())
    module_name, module = load_top(netlist_path)
    ports, names = name_nets(module_name, module)
    if not ports:
        raise NetlistError(f"module {module_name} has no ports")
    cells = instances(module_name, module, kit, names)

    width = max(len(instance) for instance, _, _ in cells) + 1
    text = [
        RULE,
        f"* {Path(out_path).name}  generated gate netlist of {module_name}",
        "* generated by scripts/ctrl_spice.py, do not edit, rebuild with",
        f"*   python3 scripts/ctrl_spice.py {netlist_path} {out_path}",
        RULE,
        "",
        f".subckt {module_name} {' '.join(ports + list(SUPPLIES.values()))}",
        "",
    ]
    for instance, nets, kind in cells:
        text.append(f"{instance:<{width}}{' '.join(nets)} {kind}")
    text += ["", f".ends {module_name}", ""]

    Path(out_path).write_text("\n".join(text))


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        write_spice(argv[1], argv[2])
    except NetlistError as error:
        print(f"ctrl_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
