#!/usr/bin/env python3
"""Copy a cell of the ASAP7 library netlist into a form that BSIM-CMG through OSDI accepts."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pavdrive import kit  # noqa: E402

# Junction estimate per fin, the same as the project's own cell symbols use
JUNCTION_AREA_PER_FIN = 1.2e-15
JUNCTION_PERIMETER_PER_FIN = 88e-9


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


def junction_words(fins, scale=1.0, perimeters=True):
    area = f"{fins * JUNCTION_AREA_PER_FIN * scale:.6g}"
    perimeter = f"{fins * JUNCTION_PERIMETER_PER_FIN * (scale if perimeters else 1.0):.6g}"
    return [f"asej={area}", f"adej={area}", f"psej={perimeter}", f"pdej={perimeter}"]


def fin_count(words, line):
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
    if len(values) != 1:
        raise KitCellError(f"transistor without one nfin: {line}")
    try:
        fins = float(values[0])
    except ValueError:
        raise KitCellError(f"nfin is not a number: {line}") from None
    if fins <= 0 or fins != int(fins):
        raise KitCellError(f"nfin is not a positive whole number: {line}")
    return int(fins)


def raised_resistor(words, floor, line):
    try:
        ohms = float(words[3])
    except (IndexError, ValueError):
        raise KitCellError(f"resistor without a plain value: {line}") from None
    if ohms < floor:
        words = words[:3] + [f"{floor:g}"] + words[4:]
    return words


def convert_line(line, junctions=False, resistor_floor=None, junction_scale=1.0, perimeters=True):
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
            if junctions and key in ("asej", "adej", "psej", "pdej"):
                raise KitCellError(f"transistor already carries junctions: {line}")
            device.append(word.lower() if key in ("l", "nfin") else word)
        if junctions:
            device += junction_words(fin_count(device[6:], line), junction_scale, perimeters)
        return " ".join(device)
    if letter == "X":
        return " ".join(plain_name(word) for word in words)
    if words[0].lower() in (".subckt", ".ends"):
        return " ".join(plain_name(word) for word in words)
    if letter == "R" and resistor_floor is not None:
        return " ".join(raised_resistor(words, resistor_floor, line))
    if letter in "RC":
        return " ".join(words)
    raise KitCellError(f"unexpected element in kit cell: {line}")


def check_junction_scale(scale):
    """The factor on the junction areas: a positive, finite number."""
    try:
        value = float(scale)
    except (TypeError, ValueError):
        raise KitCellError(f"junction scale is not a number: {scale!r}") from None
    if not value > 0 or value == float("inf"):
        raise KitCellError(f"junction scale must be positive and finite, not {scale!r}")
    return value


def convert(cell, netlist=None, junctions=True, resistor_floor=None, junction_scale=1.0,
            perimeters=True):
    """SPICE text of CELL and of every subcircuit that it calls, children first.

    By default every transistor gets the junction areas that the project's own cells carry,
    which the kit's netlist leaves out. junction_scale multiplies that estimate, areas and
    perimeters, or with perimeters=False the areas alone; it needs junctions.
    """
    junction_scale = check_junction_scale(junction_scale)
    if not junctions and junction_scale != 1.0:
        raise KitCellError("a junction scale needs the junction areas (not --bare)")
    if netlist is None:
        try:
            netlist = kit.cell_netlist("R")
        except kit.KitError as error:
            raise KitCellError(str(error)) from None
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
        blocks.append("\n".join(convert_line(line, junctions, resistor_floor, junction_scale, perimeters)
                                for line in subckts[name]))
    title = f"* {cell} from {Path(netlist).name}, M lines as N instances"
    if junctions:
        perimeter = JUNCTION_PERIMETER_PER_FIN * (junction_scale if perimeters else 1.0)
        title += f", junctions of {JUNCTION_AREA_PER_FIN * junction_scale:g} m2 and {perimeter:g} m a fin"
        if junction_scale != 1.0:
            title += f" ({'areas and perimeters' if perimeters else 'areas alone'} x{junction_scale:g})"
    if resistor_floor is not None:
        title += f", resistors below {resistor_floor:g} ohm raised to it"
    return title + "\n" + "\n\n".join(blocks) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="for example DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("-o", "--output", type=Path, help="default: standard output")
    parser.add_argument("--netlist", type=Path, help="default: the kit's R netlist under $PDK_ROOT")
    parser.add_argument("--bare", action="store_true", help="no junction areas, as the kit has it")
    parser.add_argument("--resistor-floor", type=float, help="raise smaller resistors to this, ohm")
    parser.add_argument("--junction-scale", default="1",
                        help="factor on the junction estimate per fin, areas and perimeters (default 1)")
    parser.add_argument("--areas-only", action="store_true", help="the junction scale leaves the perimeters")
    args = parser.parse_args()
    try:
        text = convert(args.cell, args.netlist, junctions=not args.bare, resistor_floor=args.resistor_floor,
                       junction_scale=args.junction_scale, perimeters=not args.areas_only)
    except KitCellError as error:
        sys.exit(f"kitcell: {error}")
    if args.output:
        # written beside the target and renamed, so a parallel build never reads half a file
        args.output.parent.mkdir(parents=True, exist_ok=True)
        partial = args.output.with_name(f".{args.output.name}.{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, args.output)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
