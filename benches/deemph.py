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
from pavdrive.codes import POST_CODES, WIDTHS, bias_code, clamp_code  # noqa: E402
from pavdrive.measure import deemph  # noqa: E402

SEEDS = range(1, 13)
SOURCE_OHMS = 100
TIE_OHMS = 1000
JUNCTION = "i(v.xfe.xlaser.vjunc)"
PORTS = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
         " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")


class BenchError(Exception):
    pass


def codes_of(post_code):
    """Post, modulation and bias codes as the logic loads them: modulation at its clamp, mean 5.5 mA."""
    mod = clamp_code(post_code)
    return {"tap": post_code, "mod": mod, "bias": bias_code(mod)}


def deck_text(setup, netlist, seed, vdd):
    lines = [f"pavdrive de-emphasis, seed {seed}", "",
             # ngspice keeps the first seed that it reads, so this one goes ahead of the header's.
             f".options seed={seed}",
             f".include {setup.header}",
             f".include {netlist}",
             f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
             ".param wire_scale=1",
             # Every cold operating point meets the FinFETs' unconnected thermal nodes and ends in
             # gmin stepping, so noopiter goes there at once; it saves a quarter of the run.
             ".options klu method=gear rshunt=1e9 noopiter", "",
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
    for post_code in POST_CODES:
        for name, value in codes_of(post_code).items():
            for bit in range(WIDTHS[name]):
                control.append(f"alter vcode_{name}{bit} dc = {vdd * ((value >> bit) & 1):g}")
        for combination, (main, post) in deemph.COMBINATIONS.items():
            for node, level in (("main", main), ("mainb", 1 - main), ("post", post), ("postb", 1 - post)):
                control.append(f"alter vdata_{node} dc = {vdd * level:g}")
            control += ["op", f"let level = {JUNCTION}", f"echo level {post_code} {combination} $&level"]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def levels_of(text, log):
    """{post code: {combination: junction current}} from a run's log."""
    found = {}
    for code, combination, value in re.findall(r"(?m)^level (\d+) (\w+) (\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"post code {code} {combination}: {value!r} is not a number, see {log}") from None
        found.setdefault(int(code), {})[combination] = number
    expected = len(POST_CODES) * len(deemph.COMBINATIONS)
    if sum(len(levels) for levels in found.values()) != expected:
        raise BenchError(f"the run printed {sum(map(len, found.values()))} of {expected} levels, see {log}")
    return found


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first N seeds (work only)")
    return parser.parse_args()


def main():
    args = arguments()
    setup = simulate.setup("deemph", args.corner, outdir=args.outdir)
    seeds = list(SEEDS)[:args.seeds]
    print(f"corner {setup.corner}, vanode {setup.vanode:g} V, {setup.temp:g} C, run folder {setup.folder}")

    text, devices = mismatch.with_mismatch(setup.netlist.read_text())
    netlist = setup.folder / "netlist_mismatch.spice"
    netlist.write_text(text)
    print(f"information: delvtrand on {devices} FinFET cards, {mismatch.sigma_mv_per_fin():g} mV per fin")

    staircases = []
    decibels = []
    cpu = 0.0
    for seed in seeds:
        folder = setup.folder / f"seed{seed}"
        folder.mkdir(exist_ok=True)
        deck = folder / "deemph.sp"
        deck.write_text(deck_text(setup, netlist, seed, setup.vdd))
        log, seconds = simulate.run(deck)
        cpu += seconds
        levels = levels_of(log, deck.with_suffix(".log"))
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
    print(f"information: {cpu:.0f} CPU seconds")
    result = deemph.worst(staircases)
    print(f"seeds = {len(staircases)}")
    print(f"sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
    print(f"low_db = {result.low_db:.4f}")
    print(f"high_db = {result.high_db:.4f}")
    print(f"steps = {result.steps}")
    print(f"reversals = {result.reversals}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench with a non-zero status
        # Any text with an equals sign would be read as a figure.
        message = f"deemph bench failed: {type(error).__name__}: {error}".replace("=", " is ")
        print(message, file=sys.stderr)
        sys.exit(1)
