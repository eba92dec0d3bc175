#!/usr/bin/env python3
"""Run a block deck or a command bench once at a locked corner or at a crossing of them."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import kit, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.corners import CORNERS, CROSSINGS, corner_values  # noqa: E402

FIGURE = re.compile(r"^[a-z_0-9]+ *= ")


def corner_deck(text, deck_folder, values):
    """The deck with its corner lines replaced, its models read from $PDK_ROOT and its own includes made absolute."""
    lines = []
    seen = set()
    for line in text.splitlines():
        model = re.match(r"\s*\.include\s+\S*models_(TT|SS|FF)\.inc\s*$", line, re.I)
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if model:
            line = f".include {kit.models(values['process'])}"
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
        raise BenchError(f"no corner lines ({', '.join(sorted(missing))}) to replace")
    return "\n".join(lines) + "\n"


def run_deck(deck, corner, out_root):
    """Run a block deck at the corner and return the figures that its log prints."""
    deck = deck.resolve()
    folder = out_root / corner / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / deck.name
    target.write_text(corner_deck(deck.read_text(), deck.parent, corner_values(corner)))
    log, _ = simulate.run(target)
    return [line for line in log.splitlines() if FIGURE.match(line)]


def run_command(command, corner, out_root, cells=None):
    """A sign-off command bench run as the sign-off runs it, with the corner's own header."""
    values = corner_values(corner)
    folder = (out_root / corner / re.sub(r"\W+", "_", command).strip("_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    simulate.own_header(corner, header)
    found = sorted((ROOT / "build" / "cells").glob("*.spice")) + sorted((ROOT / "build" / "kit").glob("*.sp"))
    if cells:
        named = {path.stem: path for path in found}
        missing = [cell for cell in cells if cell not in named]
        if missing:
            raise BenchError(f"no netlist for {', '.join(missing)}: run make all")
        found = [named[cell] for cell in cells]
    if not found:
        raise BenchError("no netlists in build/cells: run make all")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in found))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=values["process"].lower(),
               SIGNOFF_VDD=str(values["vdd"]), SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_SEED="1",
               SIGNOFF_VANODE=str(values["vanode"]), SIGNOFF_RSCALE=str(values["rscale"]),
               SIGNOFF_CSCALE=str(values["cscale"]))
    result = subprocess.run(command, shell=True, cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a block deck, or with --command a sign-off command bench")
    parser.add_argument("corner", choices=sorted(CORNERS) + sorted(CROSSINGS))
    parser.add_argument("--command", action="store_true", help="run DECK as a shell command under the corner's header")
    parser.add_argument("--cells", help="with --command: comma list of the cells in the netlist (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "corners")
    args = parser.parse_args()

    if not args.command:
        for line in run_deck(Path(args.deck), args.corner, args.out):
            print(line)
        return

    cells = [cell for cell in (args.cells or "").split(",") if cell]
    code, log = run_command(args.deck, args.corner, args.out, cells)
    print("\n".join(line for line in log.splitlines() if " = " in line or "error" in line.lower()))
    print(f"exit code {code}")
    sys.exit(code)


if __name__ == "__main__":
    run_main(main, "corner run")
