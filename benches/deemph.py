#!/usr/bin/env python3
"""Post-cursor de-emphasis of the output stage over the post codes and fixed mismatch seeds."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import mismatch, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import POST_CODES, WIDTHS, bias_code, clamp_code  # noqa: E402
from pavdrive.measure import deemph  # noqa: E402

SEEDS = range(1, 13)

# Solver settings of the first run of a seed and of its reruns. Every cold operating point meets
# the FinFETs' unconnected thermal nodes and ends in gmin stepping, so noopiter goes there at
# once. A point that fails under one setting has converged under the next in every case met.
OPTIONS = ("klu method=gear rshunt=1e9 noopiter", "klu method=gear rshunt=1e9", "method=gear rshunt=1e9")
SOURCE_OHMS = 100
TIE_OHMS = 1000
JUNCTION = "i(v.xfe.xlaser.vjunc)"
PORTS = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
         " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")


def codes_of(post_code):
    """Post, modulation and bias codes as the logic loads them: modulation at its clamp, mean 5.5 mA."""
    mod = clamp_code(post_code)
    return {"tap": post_code, "mod": mod, "bias": bias_code(mod)}


def deck_text(setup, netlist, seed, vdd, points, options=OPTIONS[0]):
    lines = [f"pavdrive de-emphasis, seed {seed}", "",
             # ngspice keeps the first seed that it reads, so this one goes ahead of the header's.
             f".options seed={seed}",
             f".include {setup.header}",
             f".include {netlist}",
             f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
             f".param wire_scale={setup.wire_scale}", f".options {options}", "",
             "* supplies and reference current",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", "",
             "* main and post from the muxes, idle and codes from the logic, levels set by alter"]
    for node in ("main", "mainb", "post", "postb"):
        lines += [f"Vdata_{node} {node}_source 0 0", f"Rdata_{node} {node}_source {node} {SOURCE_OHMS}"]
    lines += ["Vidle idle_source 0 0", f"Ridle idle_source idle {TIE_OHMS}"]
    for name, width in WIDTHS.items():
        for bit in range(width):
            lines += [f"Vcode_{name}{bit} {name}{bit}_source 0 0",
                      f"Rcode_{name}{bit} {name}{bit}_source {name}{bit} {TIE_OHMS}"]
    lines += ["", "* output stage and far end", f"xout {PORTS} outstage", "xfe pada padb vanode farend", ""]

    control = [".control"]
    for post_code, combination in points:
        control.append(f"echo begin {post_code} {combination}")
        for name, value in codes_of(post_code).items():
            for bit in range(WIDTHS[name]):
                control.append(f"alter vcode_{name}{bit} dc = {vdd * ((value >> bit) & 1):g}")
        main, post = deemph.COMBINATIONS[combination]
        for node, level in (("main", main), ("mainb", 1 - main), ("post", post), ("postb", 1 - post)):
            control.append(f"alter vdata_{node} dc = {vdd * level:g}")
        control += ["op", f"let level = {JUNCTION}", f"echo level {post_code} {combination} $&level"]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def levels_of(text, log):
    """{(post code, combination): junction current} of the points whose operating point converged.

    An operating point that fails leaves ngspice's last iterate behind, and the level printed
    after it is garbage, so a point counts only when its own part of the log is clean.
    """
    start = text.find("\nbegin ")
    if start < 0:
        raise BenchError(f"the run reached no operating point, see {log}")
    problems = [line for line in text[:start].splitlines() if simulate.LOG_PROBLEMS.search(line)]
    if problems:
        raise BenchError(f"ngspice failed ({problems[0].strip()}), see {log}")
    found = {}
    for block in text[start + 1:].split("\nbegin ")[0:]:
        block = block.removeprefix("begin ")
        head, _, rest = block.partition("\n")
        code, combination = head.split()
        match = re.search(rf"(?m)^level {code} {combination} (\S+)\s*$", rest)
        if not match or re.search(r"(?i)failed|could not|error", rest):
            continue
        try:
            value = float(match[1])
        except ValueError:
            continue
        if math.isfinite(value):
            found[(int(code), combination)] = value
    return found


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first N seeds (work only)")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1, help="wire loads estimated or doubled")
    return parser.parse_args()


def main():
    args = arguments()
    setup = simulate.setup("deemph", args.corner, outdir=args.outdir, wire_scale=args.wire_scale)
    seeds = list(SEEDS)[:args.seeds]
    print(f"corner {setup.corner}, vanode {setup.vanode:g} V, {setup.temp:g} C, wire loads x{setup.wire_scale}, "
          f"run folder {setup.folder}")

    text, devices = mismatch.with_mismatch(setup.netlist.read_text())
    netlist = setup.folder / "netlist_mismatch.spice"
    netlist.write_text(text)
    print(f"information: delvtrand on {devices} FinFET cards, {mismatch.sigma_mv_per_fin():g} mV per fin")

    # At a peak every segment steers the same way whatever the post code, so the peak levels
    # depend only on the DAC codes; they are solved once for each modulation and bias setting.
    first_code = {}
    peak_code = {}
    for code in POST_CODES:
        setting = (codes_of(code)["mod"], codes_of(code)["bias"])
        peak_code[code] = first_code.setdefault(setting, code)
    points = [(code, combination) for code in POST_CODES for combination in deemph.COMBINATIONS
              if combination.startswith("settled") or peak_code[code] == code]
    print(f"information: {len(points)} operating points a seed; peak levels solved at post codes "
          + ", ".join(str(code) for code in sorted(set(peak_code[code] for code in POST_CODES))))
    staircases = []
    decibels = []
    retried = 0
    cpu = 0.0
    for seed in seeds:
        folder = setup.folder / f"seed{seed}"
        folder.mkdir(exist_ok=True)
        found = {}
        # A point whose operating point fails is run again in a fresh ngspice with other solver
        # settings, which starts from its own initial guess rather than from the failed iterate.
        for attempt, options in enumerate(OPTIONS):
            wanted = [point for point in points if point not in found]
            if not wanted:
                break
            retried += len(wanted) if attempt else 0
            deck = folder / f"deemph{attempt or ''}.sp"
            deck.write_text(deck_text(setup, netlist, seed, setup.vdd, wanted, options))
            log, seconds = simulate.run(deck, check=False)
            cpu += seconds
            found |= levels_of(log, deck.with_suffix(".log"))
        missing = [point for point in points if point not in found]
        if missing:
            raise BenchError(f"seed {seed}: no operating point after {len(OPTIONS)} runs at "
                             + ", ".join(f"post code {code} {combination}" for code, combination in missing))
        levels = {code: {combination: found[(code if combination.startswith("settled") else peak_code[code],
                                             combination)] for combination in deemph.COMBINATIONS}
                  for code in POST_CODES}
        by_code = {code: deemph.deemphasis_db(levels[code]) for code in POST_CODES}
        one = deemph.staircase(by_code)
        decibels.append(tuple(by_code.values()))
        staircases.append(one)
        settled = levels[0]["settled_high"] - levels[0]["settled_low"]
        print(f"information: seed {seed}, settled swing at code 0 {settled * 1e3:.4f} mA, dB by code "
              + " ".join(f"{by_code[code]:.3f}" for code in POST_CODES)
              + f", {one.steps} steps, {one.reversals} reversals")

    if len(staircases) > 1 and len(set(decibels)) == 1:
        raise BenchError("every seed gave the same de-emphasis, so the mismatch did not act")
    ideal = " ".join(f"{20 * math.log10(32 / (32 - 2 * code)):.3f}" for code in POST_CODES)
    print(f"information: 20 log10(32/(32-2k)) by code {ideal}")
    print(f"information: {cpu:.0f} CPU seconds, {retried} operating points run again")
    result = deemph.worst(staircases)
    print(f"seeds = {len(staircases)}")
    print(f"sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
    print(f"low_db = {result.low_db:.4f}")
    print(f"high_db = {result.high_db:.4f}")
    print(f"steps = {result.steps}")
    print(f"reversals = {result.reversals}")


if __name__ == "__main__":
    run_main(main, "deemph bench")
