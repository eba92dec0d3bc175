#!/usr/bin/env python3
"""Run a block deck once at a crossed corner that the specification's ranges allow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_{process}.pm"

# The locked corners keep process, supply, rail and temperature together; these cross them.
CROSSINGS = {
    "ss_cold": dict(process="SS", vdd=0.665, temp=0, vanode=2.755, rscale=1.15, cscale=1.15),
    "ff_hot_low": dict(process="FF", vdd=0.665, temp=85, vanode=3.045, rscale=0.85, cscale=0.85),
    "ss_low_rc": dict(process="SS", vdd=0.665, temp=85, vanode=2.755, rscale=0.85, cscale=0.85),
    "ff_high_rc": dict(process="FF", vdd=0.735, temp=0, vanode=3.045, rscale=1.15, cscale=1.15),
}


class CrossedError(Exception):
    pass


def crossed_deck(text, deck_folder, values):
    """The deck with its corner lines replaced and its own includes made absolute."""
    lines = []
    seen = set()
    for line in text.splitlines():
        model = re.match(r"\s*\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", line, re.I)
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if model:
            line = f".include {MODELS.format(process=values['process'])}"
            seen.add("models")
        elif include:
            path = Path(include[1])
            if not path.is_absolute():
                path = (deck_folder / path).resolve()
            line = f".include {path}"
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            keep = re.findall(r"\b(wire_scale\s*=\s*\S+)", line)
            line = (f".param vdd={values['vdd']} vanode={values['vanode']} rscale={values['rscale']}"
                    f" cscale={values['cscale']} " + " ".join(keep or ["wire_scale=1"]))
            seen.add("param")
        elif re.match(r"\s*\.temp\s", line, re.I):
            line = f".temp {values['temp']}"
            seen.add("temp")
        lines.append(line)
    missing = {"models", "param", "temp"} - seen
    if missing:
        raise CrossedError(f"no corner lines ({', '.join(sorted(missing))}) to replace")
    return "\n".join(lines) + "\n"


def run(deck, crossing, out_root):
    deck = deck.resolve()
    values = CROSSINGS[crossing]
    folder = out_root / crossing / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "tools" / "spiceinit", folder / ".spiceinit")
    target = folder / deck.name
    target.write_text(crossed_deck(deck.read_text(), deck.parent, values))
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True,
                            check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def header_text(crossing):
    values = CROSSINGS[crossing]
    return (f"* crossed corner {crossing}\n"
            f".include {MODELS.format(process=values['process'])}\n"
            f".temp {values['temp']}\n"
            f".param vdd={values['vdd']} vanode={values['vanode']}"
            f" rscale={values['rscale']} cscale={values['cscale']}\n")


def run_command(command, crossing, out_root, cells=None):
    """A sign-off command bench run as the sign-off runs it, with a crossed header."""
    values = CROSSINGS[crossing]
    folder = (out_root / crossing / re.sub(r"\W+", "_", command).strip("_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(crossing))
    found = sorted((ROOT / "build" / "cells").glob("*.spice")) + sorted((ROOT / "build" / "kit").glob("*.sp"))
    if cells:
        named = {path.stem: path for path in found}
        missing = [cell for cell in cells if cell not in named]
        if missing:
            raise CrossedError(f"no netlist for {', '.join(missing)}: run make all")
        found = [named[cell] for cell in cells]
    if not found:
        raise CrossedError("no netlists in build/cells: run make all")
    cells = found
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=crossing, SIGNOFF_PROCESS=values["process"].lower(),
               SIGNOFF_VDD=str(values["vdd"]), SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_SEED="1",
               SIGNOFF_VANODE=str(values["vanode"]), SIGNOFF_RSCALE=str(values["rscale"]),
               SIGNOFF_CSCALE=str(values["cscale"]))
    result = subprocess.run(command, shell=True, cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a block deck, or with --command a sign-off command bench")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--command", action="store_true", help="run DECK as a shell command under a crossed header")
    parser.add_argument("--cells", help="with --command: comma list of the cells in the netlist (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossed")
    args = parser.parse_args()
    try:
        if args.command:
            cells = [cell for cell in (args.cells or "").split(",") if cell]
            code, log = run_command(args.deck, args.crossing, args.out, cells)
        else:
            code, log = run(Path(args.deck), args.crossing, args.out)
    except CrossedError as error:
        sys.exit(f"crossed: {args.deck}: {error}")
    figures = [line for line in log.splitlines() if " = " in line or "error" in line.lower()]
    print("\n".join(figures))
    print(f"exit code {code}")
    sys.exit(code)


if __name__ == "__main__":
    main()
