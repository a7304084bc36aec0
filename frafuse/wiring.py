# ==============================================================================
# wiring.py: wire capacitance of named nets in an extracted cell
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from .units import spice_number


def value(text):
    try:
        return spice_number(text)
    except ValueError:
        raise ValueError(f"not a capacitance: {text}") from None


def subcircuit(lines, name):
    """The lines of one subcircuit, continuation lines joined."""
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return body
        elif inside and words[0].startswith("+") and body:
            body[-1] += " " + line.strip()[1:]
        elif inside:
            body.append(line.strip())
    raise ValueError(f"no subcircuit {name}")


def net_capacitance(lines, cell, nets):
    """Sum in fF of the capacitors of a cell with a terminal on each net."""
    totals = dict.fromkeys(nets, 0.0)
    found = dict.fromkeys(nets, False)
    for line in subcircuit(lines, cell):
        words = line.split()
        if words[0][0] in "Xx" or words[0][0] in "Mm":
            for net in nets:
                found[net] |= net in words[1:-1]
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable capacitor: {line}")
        farads = value(words[3])
        for net in nets:
            if net in words[1:3]:
                found[net] = True
                if words[1] != words[2]:
                    totals[net] += farads * 1e15
    if missing := [net for net in nets if not found[net]]:
        raise ValueError(f"{cell} has no net {', '.join(missing)}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frafuse.wiring")
    parser.add_argument("--cells", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "."), "cells.spice"))
    parser.add_argument("--cell", default="sense_column")
    args = parser.parse_args(argv)
    lines = args.cells.read_text().split("\n")
    totals = net_capacitance(lines, args.cell, ["bl", "ref"])
    print(f"bitline_wire_ff = {totals['bl']:.4g}")
    print(f"reference_wire_ff = {totals['ref']:.4g}")
    print(f"wire_mismatch_ff = {abs(totals['bl'] - totals['ref']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
