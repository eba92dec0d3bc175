#!/usr/bin/env python3
"""Bias DAC walked through every step of the logic's bias walk, pads held: the glitch outside each step's settled range."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import bias_step  # noqa: E402
from pavdrive import simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import bias_path  # noqa: E402
from pavdrive.measure import MeasureError  # noqa: E402
from pavdrive.measure import raw as measure_raw  # noqa: E402
from pavdrive.measure.glitch import settled_levels, step_excursions, worst  # noqa: E402

CELLS = ("idac_mod", "idac_bias", "vcasc")

# Pad A at the laser's low level in data at slow, 85 C, VANODE 2.755 V, and pad B at the
# replica's highest level (slow, 0 C, VANODE 3.045 V)
PAD_A_V = 0.42
PAD_B_V = 1.26

FIRST_HOLD = 4e-9
HOLD = 4e-9
MAX_STEP = 20e-12

# Solver settings in turn: the options, and the spacing of the time points that the deck forces
# through each code edge. Without them a code edge can end the run with a time step too small
# (at typical and fast, on the binary DAC as well), as in the de-emphasis bench. Every setting
# forces them, so the figure does not depend on which one ran. The worst dip comes 0.15 to 0.2 ns
# after the edge, and with points every 5 ps over 300 ps it reads within 0.05 uA of 1 ps points
# over 400 ps at slow and fast (over 200 ps it read 1.1 uA short at slow).
SETTINGS = (("klu method=gear rshunt=1e9", 5e-12), ("klu method=gear rshunt=1e9", 2e-12),
            ("method=gear rshunt=1e9", 2e-12))
EDGE_SPAN = 300e-12

# A hold counts as settled when its last 0.5 ns moved the pad current by 1% of an LSB at most.
SETTLE_SPAN = 0.5e-9
SETTLE_AMPS = 0.5e-6

PADS = {"a": "i(vpada)", "b": "i(vpadb)"}


def walk():
    """Codes of the walk, 0 first: every single-LSB walk up and down, then 0 to 63 and back.

    Each walk starts where the one before ends, so every code change is a step of the logic's
    own paths and none is left unjudged.
    """
    codes = [0]
    for code in range(63):
        codes += bias_path(code, code + 1)
    for code in reversed(range(63)):
        codes += bias_path(code + 1, code)
    codes += bias_path(0, 63) + bias_path(63, 0)
    return codes


def schedule(count, first=FIRST_HOLD, hold=HOLD, edge=bias_step.CODE_EDGE):
    """Time of each code change, and the end of each code's hold, which comes before the next edge."""
    changes = [0.0] + [first + index * hold for index in range(count - 1)]
    ends = [change - edge for change in changes[1:]] + [first + (count - 1) * hold - edge]
    return changes, ends


def edge_points(changes, spacing, edge=bias_step.CODE_EDGE):
    """PWL pairs of a source whose corners put a time point every spacing from the start of each code edge."""
    count = round(EDGE_SPAN / spacing)
    times = [change - edge / 2 + step * spacing for change in changes[1:] for step in range(count + 1)]
    return " ".join(f"{time:.12g} {index % 2}" for index, time in enumerate(times))


def deck_text(setup, codes, setting):
    options, spacing = setting
    changes, ends = schedule(len(codes))
    lines = bias_step.header_lines(setup, "pavdrive bias DAC walk")
    lines += [f".options {options}",
              "* reference diode and cascode bias of the output stage",
              "Xmod 0 0 0 0 0 0 iref vtail vbias vdd 0 idac_mod",
              "Xcasc vanode vcasc vdd 0 vcasc", "",
              "* pads held at their data levels",
              f"Vpada pada 0 {PAD_A_V:g}", f"Vpadb padb 0 {PAD_B_V:g}", "",
              "* codes from the logic's outputs"]
    lines += bias_step.code_sources("bias", list(zip(changes, codes)), setup.vdd)
    if spacing is not None:
        lines += ["", f"* a time point every {spacing * 1e12:g} ps through each code edge",
                  f"Vpoints points 0 pwl(0 0 {edge_points(changes, spacing)})", "Rpoints points 0 1meg"]
    lines += ["", "Xbias bias5 bias4 bias3 bias2 bias1 bias0 iref pada padb vcasc vdd 0 idac_bias", "",
              ".save " + " ".join(PADS.values()),
              f".tran 1p {ends[-1] + 1e-12:.9g} 0 {MAX_STEP:g}", ".end", ""]
    return "\n".join(lines)


def check_levels(codes, levels, lsb_amps):
    """Every settled level lies within 10% of full scale of its code's ideal, so no code was dropped."""
    for pad, values in levels.items():
        for code, value in zip(codes, values):
            if abs(value - code * lsb_amps) > 6.3 * lsb_amps:
                raise BenchError(f"pad {pad} settled at {value * 1e6:.1f} uA at code {code},"
                                 f" not near {code * lsb_amps * 1e6:.0f} uA")


def judge(time, currents, codes):
    """Report lines and the largest glitch in A of a walk run, currents {pad: A sunk}."""
    changes, ends = schedule(len(codes))
    if time[-1] < ends[-1]:
        raise BenchError(f"the walk run stopped at {time[-1]:.4g} s of {ends[-1]:.4g} s")
    results, levels = {}, {}
    for pad, current in currents.items():
        try:
            levels[pad] = settled_levels(time, current, ends, SETTLE_SPAN, SETTLE_AMPS)
            results[pad] = step_excursions(time, current, ends, levels[pad])
        except MeasureError as error:
            raise BenchError(f"pad {pad}: {error}") from None
    top = codes.index(63)
    lsb = (levels["a"][top] - levels["a"][0]) / 63
    check_levels(codes, levels, lsb)

    lines = []
    steps = list(zip(codes, codes[1:]))
    for pad in currents:
        index, _ = worst(results[pad])
        excursion, when = results[pad][index]
        first, second = steps[index]
        lines.append(f"pad {pad}, worst step {first} to {second}, {excursion * 1e6:+.2f} uA outside"
                     f" {levels[pad][index] * 1e6:.2f} to {levels[pad][index + 1] * 1e6:.2f} uA"
                     + (f", {(when - changes[index + 1]) * 1e12:.0f} ps after the code edge" if when else ""))
    lines.append(f"{len(steps)} steps, LSB {lsb * 1e6:.2f} uA on pad A, code 63 at {levels['a'][top] * 1e3:.4f} mA"
                 f" on pad A and {levels['b'][top] * 1e3:.4f} mA on pad B")
    return lines, max(worst(results[pad])[1] for pad in currents)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--cells", type=Path, help="folder of cell netlists (default build/cells)")
    parser.add_argument("--outdir", type=Path, help="run folder")
    return parser.parse_args()


def main():
    args = arguments()
    if args.cells and not args.corner:
        raise BenchError("--cells goes with --corner")
    setup = simulate.setup("biasstep", args.corner, outdir=args.outdir, cells=CELLS, cell_folder=args.cells)
    print(f"corner {setup.corner}, cells {args.cells or 'build/cells'}, run folder {setup.folder}")

    codes = walk()
    deck = setup.folder / "walk.sp"
    raw_path = deck.with_suffix(".raw")
    _, cpu = simulate.run_settings(deck, lambda setting: deck_text(setup, codes, setting), raw_path,
                                    "walk run", SETTINGS)
    raw = measure_raw.read(raw_path, names=list(PADS.values()))
    # the DAC sinks the pads' current
    lines, glitch = judge(raw.time, {pad: -raw.vector(name) for pad, name in PADS.items()}, codes)
    for line in lines:
        print(f"information: {line}")
    print(f"information: {cpu:.0f} CPU seconds, {len(raw.time)} time points")
    print(f"bias_glitch_ua = {glitch * 1e6:.3f}")


if __name__ == "__main__":
    run_main(main, "bias walk bench")
