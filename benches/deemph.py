#!/usr/bin/env python3
"""Post-cursor de-emphasis of the output stage over the post codes and fixed mismatch seeds."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import mismatch, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import POST_CODES, WIDTHS, bias_code, clamp_code  # noqa: E402
from pavdrive.measure import MeasureError, deemph  # noqa: E402

SEEDS = range(1, 13)

# Solver settings of the first run of a seed and of its reruns: the options, and the spacing of
# the time points that the deck forces through each edge (None: the step follows the error
# estimate). The transient's starting operating point meets the FinFETs' unconnected thermal
# nodes and ends in gmin stepping, so noopiter goes there at once. A step of the kit's FinFETs
# can need time steps of 1 or 2 ps, and a run that stopped with a time step too small at a code
# edge is run again with a time point every 2 ps through every edge (all 36 runs of the three
# corners' seeds finished that way, with the same levels as the first setting where both ran).
# The laser diode's own convergence test is the one that fails, and which seed trips it moves with
# the solver, so the later settings change the solver and the tolerance as well.
OPTIONS = (("klu method=gear rshunt=1e9 noopiter", None), ("klu method=gear rshunt=1e9 noopiter", 2e-12),
           ("method=gear rshunt=1e9 noopiter", 2e-12), ("klu method=gear rshunt=1e9 noopiter reltol=1e-4", None),
           ("klu method=gear rshunt=1e9", None), ("method=gear rshunt=1e9", None))
SOURCE_OHMS = 100
TIE_OHMS = 1000
JUNCTION = "i(v.xfe.xlaser.vjunc)"
PORTS = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
         " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")

# Holds and edges of the stepped transient. At slow a data or tap change settles to about 10 nA
# in 50 ns, and a new modulation or bias code in about 150 ns. A level counts when the last
# quarter of its hold moved it by at most SETTLED_AMPS.
HOLD = 80e-9
DAC_HOLD = 200e-9
EDGE = 20e-12
MAX_STEP = 10e-9
SETTLED_AMPS = 1e-7
# Forced time points run this far past each edge's start (the edge itself is EDGE long).
EDGE_SPAN = 100e-12


def codes_of(post_code):
    """Post, modulation and bias codes as the logic loads them: modulation at its clamp, mean 5.5 mA."""
    mod = clamp_code(post_code)
    return {"tap": post_code, "mod": mod, "bias": bias_code(mod)}


def inputs_of(point, vdd):
    """Source voltage of every code bit and data input at one (post code, combination)."""
    code, combination = point
    levels = {}
    for name, value in codes_of(code).items():
        for bit in range(WIDTHS[name]):
            levels[f"code_{name}{bit}"] = vdd * ((value >> bit) & 1)
    main, post = deemph.COMBINATIONS[combination]
    for node, level in (("main", main), ("mainb", 1 - main), ("post", post), ("postb", 1 - post)):
        levels[f"data_{node}"] = vdd * level
    return levels


def ordered(points):
    """The points code by code, each code's combinations in the order that toggles fewest inputs."""
    result = []
    state = (0, 0)
    for code in sorted({code for code, _ in points}):
        left = [combination for point_code, combination in points if point_code == code]
        while left:
            combination = min(left, key=lambda name: sum(
                a != b for a, b in zip(deemph.COMBINATIONS[name], state)))
            left.remove(combination)
            result.append((code, combination))
            state = deemph.COMBINATIONS[combination]
    return result


def schedule(points):
    """[(point, start, end)]: each point's hold, longer where the DAC codes change."""
    timed = []
    start = 0.0
    before = None
    for point in points:
        codes = codes_of(point[0])
        hold = DAC_HOLD if before is not None and (codes["mod"], codes["bias"]) != before else HOLD
        timed.append((point, start, start + hold))
        start += hold
        before = (codes["mod"], codes["bias"])
    return timed


def pwl(values, starts):
    """PWL pairs that hold each value from its start and step with a real edge."""
    pairs = [f"0 {values[0]:g}"]
    for before, after, start in zip(values, values[1:], starts[1:]):
        if after != before:
            pairs += [f"{start:.9g} {before:g}", f"{start + EDGE:.9g} {after:g}"]
    return " ".join(pairs)


def edge_points(starts, spacing):
    """PWL pairs of a source whose corners put a time point every spacing through each edge."""
    count = round(EDGE_SPAN / spacing)
    times = [start + step * spacing for start in starts[1:] for step in range(count + 1)]
    return " ".join(f"{time:.12g} {index % 2}" for index, time in enumerate(times))


def deck_text(setup, netlist, seed, vdd, timed, setting=OPTIONS[0]):
    options, spacing = setting
    lines = [f"pavdrive de-emphasis, seed {seed}", "",
             # ngspice keeps the first seed that it reads, so this one goes ahead of the header's.
             f".options seed={seed}",
             f".include {setup.header}",
             f".include {netlist}",
             f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
             f".param wire_scale={setup.wire_scale}", f".options {options}", "",
             "* supplies and reference current",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", "",
             "* main and post from the muxes, idle and codes from the logic, stepped point by point"]
    levels = [inputs_of(point, vdd) for point, _, _ in timed]
    starts = [start for _, start, _ in timed]
    for name in levels[0]:
        node = name.partition("_")[2]
        ohms = SOURCE_OHMS if name.startswith("data") else TIE_OHMS
        lines += [f"V{name} {node}_source 0 pwl({pwl([level[name] for level in levels], starts)})",
                  f"R{name} {node}_source {node} {ohms}"]
    lines += ["Vidle idle_source 0 0", f"Ridle idle_source idle {TIE_OHMS}"]
    if spacing is not None:
        lines += ["", f"* a time point every {spacing * 1e12:g} ps through each edge",
                  f"Vpoints points 0 pwl(0 0 {edge_points(starts, spacing)})", "Rpoints points 0 1meg"]
    lines += ["", "* output stage and far end", f"xout {PORTS} outstage", "xfe pada padb vanode farend", ""]

    control = [".control", f"tran 1n {timed[-1][2]:.9g} 0 {MAX_STEP:g}"]
    for index, ((code, combination), start, end) in enumerate(timed):
        control += [f"meas tran mid{index} find {JUNCTION} at={start + 0.75 * (end - start):.9g}",
                    f"meas tran end{index} find {JUNCTION} at={end:.9g}",
                    f"echo level {code} {combination} $&mid{index} $&end{index}"]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


LEVEL_LINE = re.compile(r"level\s+(\S+)\s+(\S+)\s+(.*)")


def levels_of(text, points, log):
    """{(post code, combination): (current three quarters into the hold, current at its end)}.

    Every point must have exactly one line with two finite numbers; anything else fails.
    """
    found = {}
    for line in text.splitlines():
        match = LEVEL_LINE.fullmatch(line.strip())
        if not match:
            continue
        code, combination, rest = match.groups()
        words = rest.split()
        try:
            point = (int(code), combination)
            values = tuple(float(word) for word in words)
        except ValueError:
            raise BenchError(f"garbled level line {line.strip()!r}, see {log}") from None
        if point not in points or len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"garbled level line {line.strip()!r}, see {log}")
        if point in found:
            raise BenchError(f"two level lines for post code {code} {combination}, see {log}")
        found[point] = values
    missing = [point for point in points if point not in found]
    if missing:
        raise BenchError("no level at " + ", ".join(f"post code {code} {combination}" for code, combination in missing)
                         + f", see {log}")
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    points = ordered([(code, combination) for code in POST_CODES for combination in deemph.COMBINATIONS
                      if combination.startswith("settled") or peak_code[code] == code])
    timed = schedule(points)
    print(f"information: {len(points)} levels a seed in one transient of {timed[-1][2] * 1e9:.0f} ns; peak levels "
          "at post codes " + ", ".join(str(code) for code in sorted(set(peak_code.values()))))

    staircases = []
    decibels = []
    largest_move = 0.0
    cpu = 0.0
    for seed in seeds:
        before = cpu_seconds()
        folder = setup.folder / f"seed{seed}"
        folder.mkdir(exist_ok=True)
        # A failed run is repeated in a fresh ngspice under the next solver setting, which
        # starts from its own operating point.
        for attempt, setting in enumerate(OPTIONS):
            deck = folder / f"deemph{attempt or ''}.sp"
            deck.write_text(deck_text(setup, netlist, seed, setup.vdd, timed, setting))
            try:
                log, _ = simulate.run(deck)
            except simulate.SimulationError as error:
                print(f"information: seed {seed} failed under solver setting {attempt + 1} of {len(OPTIONS)}")
                if attempt + 1 == len(OPTIONS):
                    raise BenchError(f"seed {seed}: {error}") from None
                continue
            break
        seconds = cpu_seconds() - before
        cpu += seconds
        samples = levels_of(log, points, deck.with_suffix(".log"))
        found = {}
        for point, (middle, end) in samples.items():
            try:
                found[point] = deemph.settled_level(middle, end, SETTLED_AMPS)
            except MeasureError as error:
                raise BenchError(f"seed {seed}, post code {point[0]} {point[1]}: {error}") from None
            largest_move = max(largest_move, abs(end - middle))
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
              + f", {one.steps} steps, {one.reversals} reversals, {seconds:.1f} CPU s")

    if len(staircases) > 1 and len(set(decibels)) == 1:
        raise BenchError("every seed gave the same de-emphasis, so the mismatch did not act")
    ideal = " ".join(f"{20 * math.log10(32 / (32 - 2 * code)):.3f}" for code in POST_CODES)
    print(f"information: 20 log10(32/(32-2k)) by code {ideal}")
    print(f"information: largest move over the last quarter of a hold {largest_move * 1e9:.0f} nA")
    print(f"information: {cpu:.0f} CPU seconds")
    result = deemph.worst(staircases)
    print(f"seeds = {len(staircases)}")
    print(f"sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
    print(f"low_db = {result.low_db:.4f}")
    print(f"high_db = {result.high_db:.4f}")
    print(f"steps = {result.steps}")
    print(f"reversals = {result.reversals}")


if __name__ == "__main__":
    run_main(main, "deemph bench")
