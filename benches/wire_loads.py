#!/usr/bin/env python3
"""Every margin with wire loads as estimated and doubled, and the table of shifts."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive.bench import BenchError, run_main  # noqa: E402

CORNERS = ("typical", "slow", "fast")
SCALES = (1, 2)
OUTSTAGE_POINTS = [(vanode, temp) for vanode in (2.755, 3.045) for temp in (0, 85)]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    scale: int
    point: tuple = ()

    @property
    def name(self):
        point = "".join(f"_{value:g}" for value in self.point)
        return f"x{self.scale}/{self.bench}_{self.corner}{point}"

    def command(self, folder):
        corner = ["--corner", self.corner, "--outdir", str(folder)]
        if self.bench == "lane":
            return ["benches/model.py", *corner, "--lane", "--wire-scale", str(self.scale),
                    "--block-wire-scale", str(self.scale)]
        if self.bench == "outstage":
            vanode, temp = self.point
            return ["benches/outstage.py", *corner, "--vanode", f"{vanode:g}", "--temp", f"{temp:g}",
                    "--wire-scale", str(self.scale)]
        return [f"benches/{self.bench}.py", *corner, "--wire-scale", str(self.scale)]


# Rows of the table: title, bench, figure, corners, limit as (kind, value) or None, unit, digits.
# The worst of a bench's points is taken in the direction of its limit.
ROWS = [
    ("Bit errors", "lane", "bit_errors", CORNERS, ("max", 0), "", 0),
    ("Junction eye height", "lane", "eye_height_ma", ("slow",), ("min", 2.0), "mA", 3),
    ("Junction eye width", "lane", "eye_width_ui", ("slow",), ("min", 0.6), "UI", 3),
    ("FinFET stress, lane", "lane", "stress_max_v", CORNERS, ("max", 0.77), "V", 4),
    ("Tightest retimer setup", "lane", "retimer_setup_ps", CORNERS, None, "ps", 1),
    ("Tightest retimer hold", "lane", "retimer_hold_ps", CORNERS, None, "ps", 1),
    ("Model against lane, height", "lane", "eye_height_err_pct", CORNERS, ("max", 20), "%", 2),
    ("Model against lane, width", "lane", "eye_width_err_pct", CORNERS, ("max", 20), "%", 2),
    ("Energy per bit", "lane", "energy_pj_per_bit", CORNERS, None, "pJ", 3),
    ("DCC reach from code 32", "lane", "dcc_span_pct", CORNERS, ("min", 8.0), "%", 3),
    ("Duty training", "lane", "duty_train_cycles", CORNERS, ("max", 2000), "word clocks", 0),
    ("Total jitter estimate", "duty", "tj_1e12_ui", CORNERS, ("max", 0.35), "UI", 4),
    ("Duty residual, 12 seeds", "duty", "residual_worst_pct", CORNERS, ("max", 1.0), "%", 3),
    ("De-emphasis at code 0", "deemph", "low_db", CORNERS, ("max", 0.05), "dB", 4),
    ("De-emphasis at full code", "deemph", "high_db", CORNERS, ("min", 6.0), "dB", 3),
    ("De-emphasis steps", "deemph", "steps", CORNERS, ("min", 8), "", 0),
    ("De-emphasis reversals", "deemph", "reversals", CORNERS, ("max", 0), "", 0),
    ("FinFET stress, output stage", "outstage", "stress_max_v", CORNERS, ("max", 0.77), "V", 4),
]


# Nets of the data path at slow whose edges and delays show where doubled loads act: title, net,
# and the net whose crossing starts the delay (with the longest delay counted) or None.
NETS = [
    ("P0, bench pin", "v(p0_in)", None),
    ("P0 at the serializer, after the clock path", "v(xtx.p0)", ("v(p0_in)", 150e-12)),
    ("lane 0, retime flop output", "v(xtx.xser.lane0)", ("v(xtx.p270)", 62.5e-12)),
    ("main, mux4 output", "v(xtx.main)", None),
    ("post, mux4 output", "v(xtx.post)", None),
    ("tap select output, main group", "v(xtx.xout.selp_main)", ("v(xtx.main)", 62.5e-12)),
    ("tap select output, group of 2 on post", "v(xtx.xout.selp_2)", ("v(xtx.post)", 62.5e-12)),
    ("predriver output, main group", "v(xtx.xout.gp_main)", ("v(xtx.xout.selp_main)", 62.5e-12)),
    ("pad A", "v(pada)", ("v(xtx.xout.gp_main)", 62.5e-12)),
]
NET_CORNER = "slow"
COMPARE_START = 3.5e-9


def nets_table(top):
    """Edge rates and delays of NETS in the slow lane runs at both wire scales."""
    from pavdrive.measure import edges, raw as measure_raw

    names = sorted({net for _, net, _ in NETS} | {start[0] for _, _, start in NETS if start})
    found = {}
    for scale in SCALES:
        path = top / Run("lane", NET_CORNER, scale).name / "lane" / "lane.raw"
        if not path.is_file():
            raise BenchError(f"missing {path}")
        raw = measure_raw.read(path, names=names)
        time = raw.time
        for title, net, start in NETS:
            rates = edges.transitions(time, raw.vector(net), COMPARE_START, time[-1])
            lag = None
            if start:
                lag, _ = edges.delay(time, raw.vector(start[0]), raw.vector(net), COMPARE_START, time[-1], start[1])
            found[title, scale] = (rates, lag)

    def picoseconds(value):
        return "" if value is None else f"{value * 1e12:.1f}"

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Net", "     - Rise / fall, estimated (ps)", "     - Rise / fall, doubled (ps)",
             "     - Delay, estimated (ps)", "     - Delay, doubled (ps)"]
    for title, _, _ in NETS:
        (one, lag_one), (two, lag_two) = found[title, 1], found[title, 2]
        runts = "" if not (one.runts or two.runts) else f" ({one.runts} / {two.runts} runts)"
        lines += [f"   * - {title}{runts}",
                  f"     - {picoseconds(one.rise)} / {picoseconds(one.fall)}",
                  f"     - {picoseconds(two.rise)} / {picoseconds(two.fall)}",
                  f"     - {picoseconds(lag_one)}", f"     - {picoseconds(lag_two)}"]
    return lines


def runs():
    """Every run of the study, the longest first."""
    found = []
    for bench in ("duty", "lane", "deemph", "outstage"):
        for scale in SCALES:
            for corner in CORNERS:
                points = OUTSTAGE_POINTS if bench == "outstage" else [()]
                found += [Run(bench, corner, scale, point) for point in points]
    return found


def figures(text):
    """The 'name = number' lines of a bench's output; a name printed twice is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = float(value)
    return values


def execute(run, top):
    folder = top / run.name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with open(folder / "bench.log", "w") as log:
        status = subprocess.run([sys.executable, *run.command(folder)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    text = (folder / "bench.log").read_text(errors="replace")
    print(f"{run.name}: exit {status}, {(time.time() - started) / 60:.1f} min", flush=True)
    return status, figures(text)


def worst(values, limit):
    """The value nearest its limit, or the smallest where no limit is set."""
    if not values:
        return None
    if limit and limit[0] == "max":
        return max(values)
    return min(values)


def cell(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def table(results, statuses):
    """The reStructuredText of the shifts, with every failed run named."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Corner", "     - Limit", "     - Estimated", "     - Doubled",
             "     - Shift", "     - Runs"]
    notes = []
    for title, bench, name, corners, limit, unit, digits in ROWS:
        for corner in corners:
            values = {}
            for scale in SCALES:
                chosen = [run for run in results if run.bench == bench and run.corner == corner and run.scale == scale]
                found = [results[run][name] for run in chosen if name in results[run]]
                values[scale] = worst(found, limit) if len(found) == len(chosen) else None
            shift = (None if None in values.values() else values[2] - values[1])
            bound = "" if limit is None else f"{'≤' if limit[0] == 'max' else '≥'} {limit[1]:g} {unit}".strip()
            missed = [scale for scale, value in values.items() if value is not None and limit is not None
                      and (value > limit[1] if limit[0] == "max" else value < limit[1])]
            flags = {scale: " (missed)" if scale in missed else "" for scale in SCALES}
            lines += [f"   * - {title}" + (f" ({unit})" if unit else ""), f"     - {corner}",
                      f"     - {bound or 'none'}",
                      f"     - {cell(values[1], digits)}{flags[1]}", f"     - {cell(values[2], digits)}{flags[2]}",
                      f"     - {'' if shift is None else f'{shift:+.{digits}f}'}",
                      f"     - {runs_text(bench)}"]
    for run, status in statuses.items():
        if status != 0:
            notes.append(f"The run {run.name} ended with exit status {status} (see its bench.log).")
    return lines, notes


def runs_text(bench):
    return {"lane": "``model.py --lane``", "duty": "``duty.py``", "deemph": "``deemph.py``",
            "outstage": "``outstage.py``, 4 rail and temperature points"}[bench]


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outdir", type=Path, default=ROOT / "build" / "wire_loads", help="run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs side by side")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "wire_loads_table.rst",
                        help="generated table")
    parser.add_argument("--nets", type=Path, default=ROOT / "doc" / "wire_loads_nets.rst",
                        help="generated table of net edges at slow")
    parser.add_argument("--nets-only", action="store_true",
                        help="only the table of net edges, from the slow lane runs already in --outdir")
    return parser.parse_args()


def write_nets(top, path):
    text = [".. Generated by benches/wire_loads.py (make wire-loads); do not edit.", "",
            f"Read from the slow lane runs in {top.name}/x1 and x2 over the compare window (schematic).",
            "", *nets_table(top), ""]
    path.write_text("\n".join(text))
    print(f"table of net edges written to {path}")


def main():
    args = arguments()
    if args.jobs < 1:
        raise BenchError("--jobs must be 1 or more")
    top = args.outdir.resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=False).stdout.strip()
    if args.nets_only:
        write_nets(top, args.nets)
        return
    started = datetime.datetime.now(datetime.timezone.utc)
    planned = runs()
    print(f"{len(planned)} runs, {args.jobs} at a time, in {top}", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = dict(zip(planned, pool.map(lambda run: execute(run, top), planned)))
    statuses = {run: status for run, (status, _) in done.items()}
    results = {run: values for run, (status, values) in done.items() if status == 0}
    lines, notes = table(results, statuses)

    hours = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 3600
    text = [".. Generated by benches/wire_loads.py (make wire-loads); do not edit.", "",
            f"Run of commit {commit}{' with local changes' if dirty else ''}, started "
            f"{started:%Y-%m-%d %H:%M} UTC, {len(planned)} runs on {args.jobs} workers in {hours:.1f} h. "
            "Every figure is from the schematic, with the model's where the row says so.", "", *lines, ""]
    text += [note + "\n" for note in notes]
    args.table.write_text("\n".join(text))
    print(f"table written to {args.table}")
    write_nets(top, args.nets)
    if notes:
        raise BenchError(f"{len(notes)} of {len(planned)} runs failed; the table marks their figures")


if __name__ == "__main__":
    run_main(main, "wire-load study")
