#!/usr/bin/env python3
"""Netlist the xschem leaf cells into build/cells, each net loaded with its wire estimate."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "vanode", "0", "gnd"}
WIRE_LOAD = "{0.15f*wire_scale}"


def run_xschem(schematic, out_dir, home):
    rcfile = home / "xschemrc"
    rcfile.write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        f"append XSCHEM_LIBRARY_PATH {ROOT / 'cells' / 'symbols'}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
    )
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = schematic.stem + ".raw.spice"
    command = [
        "xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(out_dir), "--netlist_filename", name, str(schematic),
    ]
    subprocess.run(command, env=dict(os.environ, HOME=str(home)), stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL, check=False)
    path = out_dir / name
    if not path.exists() or ".ends" not in path.read_text():
        sys.exit(f"netlist: xschem wrote no netlist for {schematic}")
    return path


def add_wire_loads(text, cell):
    """One ideal capacitor to ground on every signal net of the leaf."""
    head = re.search(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not head or head[1] != cell:
        sys.exit(f"netlist: {cell} has no .subckt {cell}")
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
            sys.exit(f"netlist: {cell}: unknown element {words[0]}")
        nets += words[1:1 + count]
    nets += head[2].split()
    signal = sorted({net for net in nets if net.lower() not in SUPPLIES})
    loads = [f"Cwire_{index} {net} 0 {WIRE_LOAD}" for index, net in enumerate(signal)]
    return text.replace(".ends", "* wire loads\n" + "\n".join(loads) + "\n.ends", 1)


def main():
    out_dir = ROOT / "build" / "cells"
    home = ROOT / "build" / "xschem_home"
    out_dir.mkdir(parents=True, exist_ok=True)
    home.mkdir(parents=True, exist_ok=True)
    schematics = [Path(arg) for arg in sys.argv[1:]] or sorted((ROOT / "cells").glob("*.sch"))
    for schematic in schematics:
        raw = run_xschem(schematic.resolve(), out_dir, home)
        text = add_wire_loads(raw.read_text(), schematic.stem)
        (out_dir / f"{schematic.stem}.spice").write_text(text)
        raw.unlink()


if __name__ == "__main__":
    main()
