# ==============================================================================
# netlist_writer.py: yosys JSON to a SPICE subcircuit of kit cells
# ==============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = ("vvdd", "vss")
POWER = {"VPWR": "vvdd", "VPB": "vvdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1": "vvdd", "0": "vss"}


class NetlistError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --library was given")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_library(path):
    """Pin order of every subcircuit in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read the cell library: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path} defines no subcircuit")
    return pins


def read_module(path, top):
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        missing = [key for key in ("ports", "cells", "netnames") if key not in module]
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path} is not a yosys JSON netlist of {top}: {error!r}") from error
    if missing:
        raise NetlistError(f"{path} is not a yosys JSON netlist: {top} has no {', '.join(missing)}")
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict) or "type" not in cell or "connections" not in cell:
            raise NetlistError(f"{path}: cell {name} has no type or no connections")
    return module


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def port_bits(module):
    """(name, bit) of every port bit, in port order and least significant bit first."""
    result = []
    for port, body in module["ports"].items():
        bits = body["bits"]
        if len(bits) == 1:
            result.append((port.lower(), bits[0]))
            continue
        offset = body.get("offset", 0)
        for index, bit in enumerate(bits):
            number = offset + (len(bits) - 1 - index if body.get("upto") else index)
            result.append((f"{port.lower()}{number}", bit))
    return result


def net_names(module):
    names, taken = {}, {name for name in SUPPLIES}
    for name, bit in port_bits(module):
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is the constant {bit!r}, which can't be tied inside")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        if name in taken:
            raise NetlistError(f"port {name} collides with a supply or another port")
        names[bit] = name
        taken.add(name)

    # public names first, so that internal nets read like the source
    netnames = sorted(module["netnames"].items(),
                      key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, body in netnames:
        if body.get("hide_name", 0):
            continue
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = re.sub(r"[^a-z0-9_]", "_", name.lower()).strip("_") or "net"
            label = f"{base}_{index}" if len(bits) > 1 else base
            while label in taken:
                label += "_"
            names[bit] = label
            taken.add(label)

    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if not isinstance(bit, str) and bit not in names:
                    label = f"n{bit}"
                    while label in taken:
                        label += "_"
                    names[bit] = label
                    taken.add(label)
    return names


def net(bit, names, where):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"{where} is the undefined constant {bit!r}, which can't be tied")
        return CONSTANTS[bit]
    return names[bit]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def write_spice(module, library, top, source, ports=None):
    names = net_names(module)
    header = [name for name, _ in port_bits(module)] + list(SUPPLIES)
    if ports is not None and header != list(ports):
        raise NetlistError(f"port order {' '.join(header)} differs from {' '.join(ports)}")
    lines = [
        f"* Generated by frafuse/netlist_writer.py from the synthesised {top} ({source}).",
        "",
        wrap([".subckt", top] + header),
    ]
    for number, (cell, body) in enumerate(module["cells"].items(), start=1):
        kind = body["type"]
        if not kind.startswith(PREFIX) or kind not in library:
            raise NetlistError(f"cell {cell} is a {kind}, which the kit library doesn't define")
        connections = dict(body["connections"])
        nodes = []
        for pin in library[kind]:
            if pin in POWER:
                if pin in connections:
                    raise NetlistError(f"cell {cell} connects its supply pin {pin} itself")
                nodes.append(POWER[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell} ({kind}) leaves pin {pin} unconnected")
            bits = connections.pop(pin)
            if len(bits) != 1:
                raise NetlistError(f"cell {cell} pin {pin} carries {len(bits)} bits")
            nodes.append(net(bits[0], names, f"pin {pin} of cell {cell}"))
        if connections:
            raise NetlistError(f"cell {cell} ({kind}) has pins {sorted(connections)}, "
                               "which the library lacks")
        lines.append(wrap([f"X{number}"] + nodes + [kind]))
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def wrap(words, width=100):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return "\n".join(lines + [line])


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Write a yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--library", help="kit SPICE library (default: from PDK_ROOT)")
    parser.add_argument("--ports", help="expected subcircuit ports, supplies included")
    options = parser.parse_args(arguments)
    try:
        library = read_library(options.library or default_library())
        module = read_module(options.json, options.top)
        ports = options.ports.split() if options.ports else None
        text = write_spice(module, library, options.top, options.json, ports)
    except NetlistError as error:
        sys.exit(f"netlist_writer: {error}")
    Path(options.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(options.spice).write_text(text)


if __name__ == "__main__":
    main()
