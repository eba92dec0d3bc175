#!/usr/bin/env python3
"""Netlist the xschem leaf cells into build/cells, each net loaded with its wire estimate."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "vanode", "0", "gnd"}
WIRE_LOAD = "{0.15f*wire_scale}"
WIRE_LOAD_EACH = "{0.15f*wire_scale*mult}"
SYMBOL_DIRS = [ROOT / "cells" / "symbols"]
XSCHEM_TIMEOUT = 120
# symbol types that netlist to no element line
NOT_DEVICES = {"ipin", "opin", "iopin", "label", "noconn", "logo", "title", "launcher"}
XSCHEM_PROBLEM = re.compile(r"IS MISSING|\berror\b|not found|cannot|can't|unable", re.I)


class NetlistError(Exception):
    pass


def xschem_devices_dir():
    """The devices library of the installed xschem, for pins and labels."""
    xschem = shutil.which("xschem")
    if not xschem:
        raise NetlistError("xschem is not on PATH")
    share = Path(xschem).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    if not share.is_dir():
        raise NetlistError(f"no xschem devices library at {share}")
    return share


def symbol_type(name, folders):
    for folder in folders:
        path = folder / name
        if path.is_file():
            match = re.search(r"(?m)^K \{.*?\btype=(\S+)", path.read_text(), re.S)
            if not match:
                raise NetlistError(f"symbol {path} has no type")
            return match[1]
    raise NetlistError(f"symbol {name} is not in {', '.join(str(folder) for folder in folders)}")


def schematic_devices(schematic, folders):
    """Instances of the schematic that must each become one element line."""
    count = 0
    for line in schematic.read_text().splitlines():
        match = re.match(r"C \{([^}]+)\}", line)
        if match and symbol_type(match[1], folders) not in NOT_DEVICES:
            count += 1
    return count


def netlist_devices(text):
    count = 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] not in "*.+":
            count += 1
    return count


def run_xschem(schematic, out_dir):
    """One xschem call with a home and rc file of its own; any complaint fails the cell."""
    with tempfile.TemporaryDirectory(prefix="xschem_") as scratch:
        home = Path(scratch)
        rcfile = home / "xschemrc"
        rcfile.write_text(
            "set XSCHEM_LIBRARY_PATH {}\n"
            + "".join(f"append XSCHEM_LIBRARY_PATH :{folder}\n" for folder in SYMBOL_DIRS)
            + "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
        )
        (home / ".xschem").mkdir()
        name = schematic.stem + ".raw.spice"
        command = [
            "xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", str(home), "--netlist_filename", name, str(schematic),
        ]
        try:
            result = subprocess.run(command, env=dict(os.environ, HOME=str(home)), capture_output=True,
                                    text=True, timeout=XSCHEM_TIMEOUT, check=False)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"xschem timed out on {schematic}") from None
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise NetlistError(f"xschem exit code {result.returncode} on {schematic}: {output.strip()[:400]}")
        problems = [line for line in output.splitlines() if XSCHEM_PROBLEM.search(line)]
        if problems:
            raise NetlistError(f"xschem on {schematic}: {problems[0].strip()}")
        path = home / name
        if not path.exists():
            raise NetlistError(f"xschem wrote no netlist for {schematic}")
        text = path.read_text()
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{schematic}: {missing[0].strip()}")
    if ".ends" not in text:
        raise NetlistError(f"{schematic}: netlist has no .ends")
    return text


def add_wire_loads(text, cell):
    """One ideal capacitor to ground on every signal net of the leaf."""
    head = re.search(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not head or head[1] != cell:
        raise NetlistError(f"{cell} has no .subckt {cell}")
    nets = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        letter = words[0][0].upper()
        count = {"N": 4, "R": 2, "C": 2, "D": 2, "V": 2, "I": 2, "E": 4, "G": 4, "L": 2}.get(letter)
        if letter == "X":
            count = len([w for w in words[1:] if "=" not in w]) - 1
        if count is None:
            raise NetlistError(f"{cell}: unknown element {words[0]}")
        nets += words[1:1 + count]
    nets += head[2].split()
    # A cell that stands for several copies (mult on its .subckt line) has that many wires.
    load = WIRE_LOAD_EACH if re.search(r"\bmult\s*=", head[2]) else WIRE_LOAD
    signal = sorted({net for net in nets if net.lower() not in SUPPLIES and "=" not in net})
    loads = [f"Cwire_{index} {net} 0 {load}" for index, net in enumerate(signal)]
    return text.replace(".ends", "* wire loads\n" + "\n".join(loads) + "\n.ends", 1)


def netlist_cell(schematic, out_dir):
    """Write out_dir/CELL.spice, or raise and leave no netlist of the cell behind."""
    target = out_dir / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    folders = SYMBOL_DIRS + [xschem_devices_dir()]
    expected = schematic_devices(schematic, folders)
    text = run_xschem(schematic, out_dir)
    found = netlist_devices(text)
    if found != expected:
        raise NetlistError(f"{schematic}: {found} devices in the netlist, {expected} in the schematic")
    text = add_wire_loads(text, schematic.stem)
    partial = target.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(target)
    return target


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="*", type=Path, help="default: every cells/*.sch")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cells")
    args = parser.parse_args(arguments)
    out_dir = args.out.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    schematics = [path.resolve() for path in args.schematics] or sorted((ROOT / "cells").glob("*.sch"))
    try:
        for schematic in schematics:
            if not schematic.is_file():
                raise NetlistError(f"no schematic {schematic}")
            netlist_cell(schematic, out_dir)
    except NetlistError as error:
        sys.exit(f"netlist: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
