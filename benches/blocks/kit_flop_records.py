#!/usr/bin/env python3
"""The attempt records of stress_lane, from runs of the kit sequential cell stress bench."""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import kitcell  # noqa: E402

from pavdrive import kit  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.corners import CORNERS  # noqa: E402

BENCH = Path("benches/blocks/kit_flop_stress.py")
RECORDS = Path("signoff/attempts")
RUNS = Path("build/kit_flop_stress/records")
FLAVOURS = ("R", "L", "SL")
LIMIT = 0.77
FLOP = "DFFHQNx1_ASAP7_75t_R"
PAIRS = ("vds", "vgs", "vgd")
# files whose changes would make a record disagree with its commit
SOURCES = ("benches/blocks/kit_flop_stress.py", "benches/blocks/kit_flop_records.py", "tools/kitcell.py",
           "pavdrive", "Makefile")
EXERCISED_PINS = ("SE", "SI", "RESETN", "SETN")
TARGETS = {"cells": "kit-flop-stress", "junctions": "kit-flop-junctions", "clock-edges": "kit-flop-clock-edges"}


class RecordError(BenchError):
    pass


@dataclass
class Run:
    label: str
    cell: str
    options: tuple

    @property
    def tag(self):
        return re.sub(r"[^A-Za-z0-9_.-]+", "_", self.label)

    def json_path(self, kind):
        return RUNS / kind / f"{self.tag}.json"

    def command(self, kind):
        return ["python3", str(BENCH), self.cell, *self.options, "--tag", f"records_{kind}_{self.tag}",
                "--json", str(self.json_path(kind))]


# Cells

def sequential_cells(text):
    """Cells of a kit netlist with a CLK pin, in the file's order, and their pins."""
    cells = {}
    try:
        lines = kitcell.logical_lines(text)
    except kitcell.KitCellError as error:
        raise RecordError(str(error)) from None
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or "%" in words[1]:
            continue
        if words[1] in cells:
            raise RecordError(f"{words[1]} is defined twice")
        if "CLK" in words[2:]:
            cells[words[1]] = words[2:]
    if not cells:
        raise RecordError("the netlist holds no cell with a CLK pin")
    return cells


def kit_cells():
    cells = {}
    for flavour in FLAVOURS:
        path = kit.cell_netlist(flavour)
        try:
            text = path.read_text()
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        cells.update(sequential_cells(text))
    return cells


# Results

def load_result(path, run):
    """The bench's figures of one run, checked for what the record needs."""
    try:
        result = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"{path}: cannot read: {error}") from error
    except ValueError as error:
        raise RecordError(f"{path}: not JSON: {error}") from error
    if not isinstance(result, dict):
        raise RecordError(f"{path}: not a table of figures")
    numbers = ("max_v", "time_ns", "clk_rise_ps", "clk_fall_ps", "cpu_s", "settled_max_v", "all_max_v")
    for key in numbers:
        value = result.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: {key} is not a number ({value!r})")
    for key in ("cell", "device", "corner", "kind"):
        if not isinstance(result.get(key), str) or not result[key]:
            raise RecordError(f"{path}: {key} is missing")
    if result["cell"] != run.cell:
        raise RecordError(f"{path}: figures of {result['cell']}, not {run.cell}")
    if result["pair"] not in PAIRS:
        raise RecordError(f"{path}: unknown terminal pair {result['pair']!r}")
    if not 0 < result["max_v"] < 2:
        raise RecordError(f"{path}: stress {result['max_v']} V is no FinFET's")
    if not isinstance(result.get("checked"), int) or result["checked"] < 1:
        raise RecordError(f"{path}: the cell's outputs were not checked")
    return result


def run_all(kind, runs, jobs):
    """Run the bench once a run, jobs side by side; any failed run stops the record."""
    folder = ROOT / RUNS / kind
    folder.mkdir(parents=True, exist_ok=True)

    def one(run):
        target = ROOT / run.json_path(kind)
        if target.exists():
            target.unlink()
        log = folder / f"{run.tag}.log"
        with open(log, "w") as handle:
            status = subprocess.run(run.command(kind), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                    check=False).returncode
        return run, status, log

    failed = []
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, status, log in pool.map(one, runs):
            if status != 0:
                lines = log.read_text(errors="replace").strip().splitlines()
                failed.append(f"{run.label}: exit {status}, {lines[-1] if lines else 'no output'}")
                continue
            results[run.label] = load_result(ROOT / run.json_path(kind), run)
            print(f"{run.label}: {results[run.label]['max_v']:.4f} V", flush=True)
    if failed:
        raise RecordError(f"{len(failed)} of {len(runs)} runs failed: " + "; ".join(failed))
    return results


# Text

def git_state():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
    try:
        commit = git("rev-parse", "HEAD").strip()
        changed = git("status", "--porcelain", "--", *SOURCES)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}") from error
    return commit, [line[3:] for line in changed.splitlines()]


def simulator():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except OSError as error:
        raise RecordError(f"no ngspice: {error}") from error
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise RecordError("ngspice -v names no version")
    return match[0]


def table(header, rows):
    """Plain text table, columns as wide as their widest entry."""
    if any(len(row) != len(header) for row in rows):
        raise RecordError("a table row has the wrong number of entries")
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]

    def line(row):
        return "  ".join(str(entry).ljust(width) for entry, width in zip(row, widths)).rstrip()

    return "\n".join([line(header), line(["-" * width for width in widths])] + [line(row) for row in rows])


def wrap(text, width=98):
    lines = []
    for paragraph in text.strip().split("\n\n"):
        line = ""
        for word in paragraph.split():
            if line and len(line) + 1 + len(word) > width:
                lines.append(line)
                line = word
            else:
                line = f"{line} {word}" if line else word
        lines += [line, ""]
    return "\n".join(lines).rstrip() + "\n"


def head(kind, title, argv, commit, changed, about):
    command = "python3 benches/blocks/kit_flop_records.py " + " ".join(argv)
    lines = [f"stress_lane attempt: {title}",
             f"Generated file, written by `make {TARGETS[kind]}`, which runs `{command}`. Do not edit by hand.",
             f"Commit: {commit}"]
    if changed:
        lines.append("WARNING: the run had uncommitted changes in " + ", ".join(changed)
                     + ", so the commit does not reproduce it")
    lines += [f"Simulator: {simulator()} with the ASAP7 BSIM-CMG models of $PDK_ROOT/asap7/models/ngspice "
              "and the cells of $PDK_ROOT/asap7/netlist (.sp)",
              f"Limit: stress_lane, lane.stress_max_v at most {LIMIT} V", ""]
    return "\n".join(lines) + "\n" + wrap(about) + "\n"


def figure_row(result):
    return [f"{result['max_v']:.4f}", result["device"], result["pair"], f"{result['time_ns']:.3f}",
            f"{result['clk_rise_ps']:.1f}/{result['clk_fall_ps']:.1f}", f"{result['cpu_s']:.0f}"]


FIGURE_HEADER = ["worst V", "device", "pair", "at ns", "CLK 10-90 rise/fall ps", "cpu s"]


def commands(kind, runs):
    return "Commands, one a run, from the project's root:\n" + "\n".join(
        "  " + " ".join(run.command(kind)) for run in runs) + "\n"


# Records

def cells_record(argv, results, runs, cells, commit, changed):
    tied = {run.cell: results[run.label] for run in runs if "--exercise" not in run.options}
    exercised = {run.cell: results[run.label] for run in runs if "--exercise" in run.options}
    order = sorted(tied, key=lambda cell: (tied[cell]["max_v"], cell))
    best = tied[order[0]]
    within = [cell for cell in order if tied[cell]["max_v"] <= LIMIT]
    worst_any = {cell: max(tied[cell]["max_v"], exercised[cell]["max_v"] if cell in exercised else 0)
                 for cell in tied}
    best_any = min(worst_any, key=lambda cell: (worst_any[cell], cell))
    corner = CORNERS["fast"]
    phases = ", ".join(f"{phase:g}" for phase in best["phases"])
    about = f"""
We ran every sequential cell of the kit's R, L and SL netlists ({len(tied)} cells: flops, scan
flops, latches and clock gates, each a cell with a CLK pin) through one stress bench, to learn
whether any of them could stand in the 16:8 stage in place of {FLOP} and hold {LIMIT} V at fast.
Each cell has junction areas and perimeters per fin as the lane's kit flops carry them, CLK and
every driven input come through a kit INVx1 of the cell's own library from a 100 ohm source with
{best['clock_edge_ps']:g} ps edges, every output drives a kit INVx1, and every net between cells
carries 0.15 fF. The corner is fast (FF models, {corner['vdd']} V, {corner['temp']} C), the clock
period is {best['period_ps']:.0f} ps for {best['cycles']} cycles, and the data pin changes once a
cycle at {phases} of a period after the clock rise in turn, so both values go in and out with early and late changes in both halves of
the clock. The bench checks every output against the cell's function cycle by cycle and fails a
cell it cannot drive.

The worst figure is the largest |Vds|, |Vgs| or |Vgd| of the cell's own FinFETs over the whole
run, with scan, set and reset pins tied inactive as the 16:8 stage would tie them. Cells with scan,
set or reset pins ran a second time with those pins toggled and pulsed (--exercise), shown beside.

Best cell: {order[0]}, {best['max_v']:.4f} V on {best['device']} ({best['pair']}).
{len(within)} of {len(tied)} cells hold {LIMIT} V. With the exercised runs counted as well, the best
cell is {best_any} at {worst_any[best_any]:.4f} V.
"""
    rows = []
    for rank, cell in enumerate(order, 1):
        result = tied[cell]
        other = f"{exercised[cell]['max_v']:.4f}" if cell in exercised else "-"
        rows.append([rank, cell, result["kind"], " ".join(cells[cell])] + figure_row(result) + [other])
    text = head("cells", "every sequential cell of the kit at fast", argv, commit, changed, about)
    text += ("Each cell ran as\n  " + " ".join(runs[0].command("cells")).replace(runs[0].cell, "CELL")
             .replace(runs[0].tag, "CELL") + "\nand, with scan, set or reset pins, again with --exercise.\n\n")
    text += table(["rank", "cell", "kind", "pins"] + FIGURE_HEADER + ["exercised V"], rows) + "\n"
    total = sum(result["cpu_s"] for result in results.values())
    text += f"\n{len(results)} runs, {total:.0f} CPU seconds.\n"
    return text


def junctions_record(argv, results, runs, commit, changed):
    fast = {run.label: results[run.label] for run in runs}
    about = f"""
The stress of {FLOP} at fast sits on an internal node that a clock edge kicks past a rail, and a
larger junction capacitance on that node would damp the kick. We scaled the cell's junction estimate
per fin (1.2e-15 m2 of area and 88 nm of perimeter a fin, as the lane's kit flops carry) by 1, 2 and
4 on areas and perimeters together, at typical, slow and fast, through the kit cell stress bench
with its defaults (CLK and D through kit INVx1 from 100 ohm sources with 15 ps edges, QN into a kit
INVx1, 2 GHz, 12 cycles). Two more runs at fast scale the areas alone, to show which part of the
junction matters. The drivers and loads keep the estimate as it is.
"""
    def figure(scale, corner, areas_only=False):
        return next(result["max_v"] for result in fast.values() if result["junction_scale"] == scale
                    and result["corner"] == corner and result["areas_only"] == areas_only)

    held = [f"{result['corner']} x{result['junction_scale']:g}{' (areas alone)' if result['areas_only'] else ''}"
            for result in fast.values() if result["max_v"] <= LIMIT]
    about += f"""
At fast the figure goes from {figure(1, 'fast'):.4f} V at x1 to {figure(2, 'fast'):.4f} V at x2 and
{figure(4, 'fast'):.4f} V at x4, and with the areas alone only to {figure(2, 'fast', True):.4f} and
{figure(4, 'fast', True):.4f} V, because the perimeter carries most of the junction capacitance.
Runs within {LIMIT} V: {', '.join(held) if held else 'none'}.
"""
    rows = []
    for run in runs:
        result = results[run.label]
        rows.append([f"x{result['junction_scale']:g}", "areas" if result["areas_only"] else "areas and perimeters",
                     result["corner"]] + figure_row(result))
    text = head("junctions", f"junction estimate of {FLOP} x1, x2 and x4", argv, commit, changed, about)
    text += table(["scale", "scaled", "corner"] + FIGURE_HEADER, rows) + "\n\n" + commands("junctions", runs)
    return text


def clock_edges_record(argv, results, runs, commit, changed):
    about = f"""
A slower clock edge at the cell couples less charge into the kicked node, so we drove CLK of
{FLOP} at fast through a chain of two kit INVx1 with fanouts of 1 to 4 (each inverter of the chain
drives that many inverters, and the last one that many copies of the cell, every copy with its own
D driver and QN load and all of them scanned), and with a 60 ps source edge instead of 15 ps,
through one inverter and through the fanout-4 chain. The first row is the bench's own clock (one
INVx1 of fanout 1 from a 15 ps source). Everything else is the bench's default: D through a kit
INVx1, QN into a kit INVx1, 2 GHz, 12 cycles, junction estimate x1. The edge column gives the
10-90 rise and fall of CLK at the cell.
"""
    best = min(results.values(), key=lambda result: result["max_v"])
    first = results[runs[0].label]
    about += f"""
With the bench's own clock the figure is {first['max_v']:.4f} V at a {first['clk_rise_ps']:.1f} ps
rise. The lowest is {best['max_v']:.4f} V, with CLK through {best['clock_stages']} inverter(s) of
fanout {best['fanout']} from a {best['clock_edge_ps']:g} ps source edge, at a
{best['clk_rise_ps']:.1f} ps rise.
"""
    rows = []
    for run in runs:
        result = results[run.label]
        rows.append([result["clock_stages"], result["fanout"], f"{result['clock_edge_ps']:g}"] + figure_row(result))
    text = head("clock-edges", f"clock edges of {FLOP} at fast", argv, commit, changed, about)
    text += table(["inverters", "fanout", "source edge ps"] + FIGURE_HEADER, rows) + "\n\n"
    text += commands("clock-edges", runs)
    return text


def plan(kind, cells=None):
    if kind == "cells":
        runs = []
        for cell, pins in cells.items():
            runs.append(Run(cell, cell, ("--corner", "fast")))
            if set(pins) & set(EXERCISED_PINS):
                runs.append(Run(f"{cell}_exercised", cell, ("--corner", "fast", "--exercise")))
        return runs
    if kind == "junctions":
        runs = [Run(f"x{scale}_{corner}", FLOP, ("--corner", corner, "--junction-scale", str(scale)))
                for corner in ("typical", "slow", "fast") for scale in (1, 2, 4)]
        runs += [Run(f"x{scale}_fast_areas", FLOP, ("--corner", "fast", "--junction-scale", str(scale),
                                                    "--areas-only")) for scale in (2, 4)]
        return runs
    if kind == "clock-edges":
        runs = [Run("one_inverter_15ps", FLOP, ("--corner", "fast"))]
        runs += [Run(f"chain_fanout{fanout}_15ps", FLOP, ("--corner", "fast", "--clock-stages", "2",
                                                           "--fanout", str(fanout))) for fanout in (1, 2, 3, 4)]
        runs += [Run("one_inverter_60ps", FLOP, ("--corner", "fast", "--clock-edge", "60e-12")),
                 Run("chain_fanout4_60ps", FLOP, ("--corner", "fast", "--clock-stages", "2", "--fanout", "4",
                                                  "--clock-edge", "60e-12"))]
        return runs
    raise RecordError(f"unknown record {kind}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(TARGETS))
    parser.add_argument("--jobs", type=int, default=2, help="bench runs side by side")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="write the record from uncommitted sources, marked as such")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise RecordError("--jobs must be at least 1")
    kit.osdi()
    commit, changed = git_state()
    if changed and not args.allow_dirty:
        raise RecordError("uncommitted changes in " + ", ".join(changed) + "; commit them first")

    cells = kit_cells() if args.record == "cells" else None
    runs = plan(args.record, cells)
    results = run_all(args.record, runs, args.jobs)
    recorded = [args.record, "--jobs", str(args.jobs)]
    if args.record == "cells":
        text = cells_record(recorded, results, runs, cells, commit, changed)
    elif args.record == "junctions":
        text = junctions_record(recorded, results, runs, commit, changed)
    else:
        text = clock_edges_record(recorded, results, runs, commit, changed)
    names = {"cells": "kit_sequential_cells", "junctions": "junction_areas", "clock-edges": "clock_edges"}
    target = ROOT / RECORDS / f"stress_lane_{names[args.record]}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    run_main(main, "kit flop records")
