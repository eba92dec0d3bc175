#!/usr/bin/env python3
"""Copy a cell of the ASAP7 library netlist into a form that BSIM-CMG through OSDI accepts."""

import argparse
import re
import sys
from pathlib import Path

KIT_NETLIST = Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")


class KitCellError(Exception):
    pass


def logical_lines(text):
    """Join + continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitCellError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    """Map of every .subckt name in the file to its logical lines, header and .ends included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitCellError(f"cannot read {path}: {error}") from error
    subckts = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise KitCellError(f"{current[0]} has no .ends")
            current = (line.split()[1], [line])
        elif word == ".ends":
            if current is None:
                raise KitCellError(".ends without .subckt")
            current[1].append(".ends")
            subckts[current[0]] = current[1]
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise KitCellError(f"{current[0]} has no .ends")
    return subckts


def plain_name(name):
    # The parasitic subcircuits are named CELL%NET; the % is kept out of ngspice's way.
    return name.replace("%", "_")


def convert_line(line):
    """One element line: M becomes N without W, and the extractor's $ annotations go."""
    words = [word for word in line.split() if not word.startswith("$")]
    letter = words[0][0].upper()
    if letter == "M":
        if len(words) < 6:
            raise KitCellError(f"short transistor line: {line}")
        device = ["N" + words[0][1:]] + words[1:6]
        for word in words[6:]:
            key = word.split("=", 1)[0].lower()
            if key == "w":
                continue
            device.append(word.lower() if key in ("l", "nfin") else word)
        return " ".join(device)
    if letter == "X":
        return " ".join(plain_name(word) for word in words)
    if words[0].lower() in (".subckt", ".ends"):
        return " ".join(plain_name(word) for word in words)
    if letter in "RC":
        return " ".join(words)
    raise KitCellError(f"unexpected element in kit cell: {line}")


def convert(cell, netlist=KIT_NETLIST):
    """SPICE text of CELL and of every subcircuit that it calls, children first."""
    subckts = read_subckts(netlist)
    if cell not in subckts:
        raise KitCellError(f"{cell} is not in {netlist}")
    order = []

    def visit(name, stack):
        if name in order:
            return
        if name in stack:
            raise KitCellError(f"recursive subcircuit {name}")
        if name not in subckts:
            raise KitCellError(f"{name}, called from {stack[-1]}, is not in {netlist}")
        for line in subckts[name][1:-1]:
            words = line.split()
            if words[0][0].upper() == "X":
                child = [word for word in words[1:] if "=" not in word and not word.startswith("$")][-1]
                visit(child, stack + [name])
        order.append(name)

    visit(cell, [])
    blocks = []
    for name in order:
        blocks.append("\n".join(convert_line(line) for line in subckts[name]))
    return f"* {cell} from {Path(netlist).name}, M lines as N instances\n" + "\n\n".join(blocks) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="for example DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("-o", "--output", type=Path, help="default: standard output")
    parser.add_argument("--netlist", type=Path, default=KIT_NETLIST)
    args = parser.parse_args()
    try:
        text = convert(args.cell, args.netlist)
    except KitCellError as error:
        sys.exit(f"kitcell: {error}")
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
