#!/usr/bin/env python3
"""Where the slow junction eye goes, with every resistor 15% high and 15% low."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pavdrive import simulate, stimulus  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.corners import corner_values  # noqa: E402
from pavdrive.measure import bits as measure_bits, eye, raw as measure_raw  # noqa: E402
import model as model_bench  # noqa: E402
from model import EDGE, JUNCTION, UI  # noqa: E402

SEGMENTS = 32
LINE_BITS = 381
FIRST_CHANGE = 200e-12
SHARE_FREQUENCY = 8e9

# drain capacitance of the stage on each pad, the mean of benches/blocks/out_padcap.sp at slow
# with the segments steered away (53 fF) and towards the pad (59 fF)
STAGE_FARADS = 56e-15

RESISTOR_POINTS = (1.15, 0.85)
POST_CODES = (2, 3, 4)


def subckt_lines(text, name):
    """Index range of a subcircuit's lines in the netlist text."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise BenchError(f"the netlist has no subckt {name}")
    stop = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines, start, stop


def with_resistors(text, cell, value, scale="rscale"):
    """The netlist with every resistor of one cell set to value (its own text, such as 75 or 5k/mult)."""
    lines, start, stop = subckt_lines(text, cell)
    changed = 0
    for index in range(start, stop):
        found = re.match(r"(?i)(R\S+\s+\S+\s+\S+\s+)\{[^}]*\*rscale\}\s*$", lines[index])
        if found:
            lines[index] = f"{found.group(1)}{{{value} *{scale}}}"
            changed += 1
    if changed == 0:
        raise BenchError(f"no resistor of {cell} scales with rscale")
    return "\n".join(lines) + "\n"


def steered_currents(bits, post_code, full_scale):
    """Currents sunk from pad A and pad B in each UI by ideal segments at this post code."""
    if not 0 <= post_code <= 10:
        raise BenchError(f"post code {post_code} is outside 0 to 10")
    pad_a = []
    previous = bits[0]
    for bit in bits:
        on_a = (SEGMENTS - post_code) * bit + post_code * (1 - previous)
        pad_a.append(full_scale * on_a / SEGMENTS)
        previous = bit
    return pad_a, [full_scale - current for current in pad_a]


def current_pwl(levels, first_change, period, edge):
    """PWL(...) text holding levels[n] from first_change + (n-1) period, with linear ramps of edge."""
    if edge <= 0 or edge >= period or first_change < edge / 2:
        raise BenchError("the edge must be positive, shorter than the period and after t = 0")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        centre = first_change + (index - 1) * period
        points += [(centre - edge / 2, levels[index - 1]), (centre + edge / 2, levels[index])]
    words = [f"{time:.9g} {value:.9g}" for time, value in points]
    return "PWL(\n" + "\n".join("+ " + " ".join(words[at:at + 6]) for at in range(0, len(words), 6)) + " )"


def far_end_deck(header, term, stage_farads, body):
    return "\n".join(["eye budget: ideal segments into the far end", f".include {header}", term,
                      f".include {ROOT / 'benches' / 'farend.sp'}", ".param wire_scale=1",
                      ".options method=gear rshunt=1e9",
                      ".nodeset v(pada)=0.9 v(padb)=1.1 v(xfe.cathode)=0.95 v(xfe.replica_cathode)=1.15",
                      "Vvanode vanode 0 {vanode}", "xterm pada padb ct 0 term", "xfe pada padb vanode farend",
                      f"Cstage_a pada 0 {stage_farads:g}", f"Cstage_b padb 0 {stage_farads:g}", *body, ".end", ""])


def share(folder, header, term, full_scale, stage_farads=STAGE_FARADS):
    """Junction current over steered differential current at DC and at 8 GHz."""
    body = [f"Ia pada 0 dc {full_scale / 2:g} ac 1", f"Ib padb 0 dc {full_scale / 2:g} ac 1 180",
            ".control", "ac lin 1 1e3 1e3", f"let low = mag({JUNCTION})", "echo share_low $&low",
            f"ac lin 1 {SHARE_FREQUENCY:g} {SHARE_FREQUENCY:g}", f"let high = mag({JUNCTION})",
            "echo share_high $&high", ".endc"]
    deck = folder / "share.sp"
    deck.write_text(far_end_deck(header, term, stage_farads, body))
    log, _ = simulate.run(deck)
    found = dict(re.findall(r"(?m)^(share_low|share_high) (\S+)\s*$", log))
    if set(found) != {"share_low", "share_high"}:
        raise BenchError(f"the share run printed no share, see {deck.with_suffix('.log')}")
    return float(found["share_low"]), float(found["share_high"])


def junction_eye(time, junction_ma, bits, first_bit):
    start = FIRST_CHANGE - UI + first_bit * UI
    sent = list(bits[first_bit:])
    result = measure_bits.compare(time, junction_ma, sent, UI, start, max_latency_bits=8)
    opening = eye.measure(time, junction_ma, UI, start, time[-1], sent, result.latency_bits,
                          phase_hint=result.phase_ui)
    return opening.height, result.errors


def ideal_eye(folder, header, term, full_scale, post_code, stage_farads):
    """Junction eye of ideal steering with 15 ps edges at this full scale and post code."""
    bits = stimulus.prbs7(LINE_BITS)
    pad_a, pad_b = steered_currents(bits, post_code, full_scale)
    stop = FIRST_CHANGE + len(bits) * UI
    body = [f"Ia pada 0 {current_pwl(pad_a, FIRST_CHANGE, UI, EDGE)}",
            f"Ib padb 0 {current_pwl(pad_b, FIRST_CHANGE, UI, EDGE)}",
            f".save {JUNCTION}", f".tran 1e-12 {stop:.6g} 0 1e-12"]
    deck = folder / "ideal.sp"
    raw_path = folder / "ideal.raw"
    deck.write_text(far_end_deck(header, term, stage_farads, body))
    simulate.run(deck, raw_path)
    raw = measure_raw.read(raw_path)
    height, errors = junction_eye(raw.time, raw.vector(JUNCTION) * 1e3, bits, 16)
    if errors:
        raise BenchError(f"ideal steering into the far end made {errors} errors")
    return height


def model_point(job):
    """Model eye from the stage's DAC and pulse runs, as the lane bench builds it."""
    folder, header, netlist, corner, codes = job
    values = corner_values(corner)
    setup = simulate.Setup(corner, header, netlist, folder, values["vanode"], values["temp"], values["vdd"],
                           values["process"], 1)
    dacs, _ = model_bench.measure_dacs(setup, codes)
    pulse, _ = model_bench.measure_pulse(setup, codes)
    bits = stimulus.prbs7(LINE_BITS)
    opening = model_bench.model_eye(folder / "model_eye", dacs, pulse, codes, bits, model_bench.MODEL_SKIP_BITS)
    if opening["errors"]:
        raise BenchError(f"the model eye in {folder} made {opening['errors']} errors")
    return opening["height_ma"], float(dacs["mod"][codes["mod"]])


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow", choices=("slow", "typical", "fast"))
    parser.add_argument("--termination", help="RT from pad to pad in ohms (default: the cell's own)")
    parser.add_argument("--predriver-load", help="predriver load as the cell writes it, such as 5k/mult "
                        "(default: the cell's own)")
    parser.add_argument("--outdir", type=Path, default=ROOT / "build" / "eye_budget")
    parser.add_argument("--jobs", type=int, default=8)
    return parser.parse_args()


def main():
    args = arguments()
    cells = simulate.cell_text()
    if args.termination:
        cells = with_resistors(cells, "term", f"{float(args.termination) / 2:g}")
    if args.predriver_load:
        cells = with_resistors(cells, "predrv", args.predriver_load)
    lines, start, stop = subckt_lines(cells, "term")
    term = "\n".join(lines[start:stop + 1])
    own_load = re.search(r"(?m)^R1 vdd outn \{(\S+) \*rscale\}", cells)
    if not own_load:
        raise BenchError("the predriver's load resistor is not in the netlist")
    highest = max(RESISTOR_POINTS)

    jobs, names = [], []
    for rscale in RESISTOR_POINTS:
        for post in POST_CODES:
            jobs.append((rscale, post, rscale))
            names.append(f"r{rscale:g}_post{post}")
        if rscale != highest:
            # the predriver held at the high point splits the termination's share from the predriver's
            jobs.append((rscale, 3, highest))
            names.append(f"r{rscale:g}_predriver{highest:g}")

    model_jobs = []
    for name, (rscale, post, predriver_scale) in zip(names, jobs):
        folder = (args.outdir / name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        simulate.own_header(args.corner, header, rscale=rscale)
        netlist = folder / "netlist.spice"
        text = cells
        if predriver_scale != rscale:
            text = with_resistors(text, "predrv", own_load.group(1), scale=f"{predriver_scale:g}")
        netlist.write_text(text)
        model_jobs.append((folder, header, netlist, args.corner, dict(bias=0, mod=63, tap=post, dcci=31, dccq=31)))
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        models = dict(zip(names, pool.map(model_point, model_jobs)))

    print(f"corner {args.corner}, termination {args.termination or 'as drawn'}, predriver load "
          f"{args.predriver_load or own_load.group(1)}, schematic, mod 63 bias 0, {LINE_BITS} PRBS7 bits")
    for rscale in RESISTOR_POINTS:
        folder = (args.outdir / f"r{rscale:g}_far_end").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        simulate.own_header(args.corner, header, rscale=rscale)
        own_term = term.replace("rscale", f"{rscale:g}")
        full_scale = models[f"r{rscale:g}_post3"][1] * 1e-3
        low, high = share(folder, header, own_term, full_scale)
        bare = ideal_eye(folder, header, own_term, full_scale, 3, 0.0)
        loaded = ideal_eye(folder, header, own_term, full_scale, 3, STAGE_FARADS)
        print(f"rscale {rscale:g}: share {low:.4f} at DC and {high:.4f} at 8 GHz with the stage's "
              f"{STAGE_FARADS * 1e15:.0f} fF; full scale {full_scale * 1e3:.3f} mA at held pads")
        print(f"rscale {rscale:g}: ideal segments {bare:.4f} mA, with the stage's capacitance {loaded:.4f} mA")
        line = ", ".join(f"post {post} {models[f'r{rscale:g}_post{post}'][0]:.4f} mA" for post in POST_CODES)
        print(f"rscale {rscale:g}: model eye {line}")
        if rscale != highest:
            print(f"rscale {rscale:g}: model eye at post 3 with the predriver at rscale {highest:g} "
                  f"{models[f'r{rscale:g}_predriver{highest:g}'][0]:.4f} mA")


if __name__ == "__main__":
    run_main(main, "eye budget")
