#!/usr/bin/env python3
"""Bias DAC code transfer, and bias code steps with data running against runs held at each code."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pavdrive import simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.measure import raw as measure_raw  # noqa: E402
from pavdrive.measure.steps import disturbance, excursion, smoothed, transfer  # noqa: E402

CELLS = ("tapsel", "predrv", "txseg", "idac_mod", "idac_bias", "vcasc", "term")
UI = 62.5e-12
CODE_EDGE = 50e-12
TIE_OHMS = 1000
DATA_OHMS = 100
STEP = 2e-12
GRID = 1e-12

MOD_CODE = 63
POST_CODE = 3
PAIRS = ((13, 32), (0, 62))
FIRST_STEP = 1e-9
WINDOW = 3.5e-9

# The modulation current recovers to 0.5% of its 11 mA, the laser settles to 1/32 of its step.
MOD_BAND = 55e-6
LASER_FRACTION = 1 / 32

GROUPS = {"main": 17, "8": 8, "4": 4, "2": 2, "1": 1}
LASER = "i(v.xfar.xlaser.vjunc)"
PORTS = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
         " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")


def tail_vectors():
    """The lower tail device of every segment group as saved, and its count (ids is per unit)."""
    return {f"@n.xout.xseg_{group}.n6[ids]": 4 * mult for group, mult in GROUPS.items()}


def code_pwl(events, vdd):
    """PWL text of one code bit that takes events [(time, level)], the first at time 0."""
    points = [(0.0, events[0][1])]
    for time, level in events[1:]:
        if level != points[-1][1]:
            points += [(time - CODE_EDGE / 2, points[-1][1]), (time + CODE_EDGE / 2, level)]
    return "PWL(" + " ".join(f"{time:.9g} {vdd * level:g}" for time, level in points) + ")"


def code_sources(name, events, vdd):
    lines = []
    for bit in range(6):
        levels = [(time, (code >> bit) & 1) for time, code in events]
        lines += [f"Vcode_{name}{bit} {name}{bit}_source 0 {code_pwl(levels, vdd)}",
                  f"Rcode_{name}{bit} {name}{bit}_source {name}{bit} {TIE_OHMS}"]
    return lines


def header_lines(setup, title):
    return [title, "", f".include {setup.header}", f".include {setup.netlist}",
            f".param wire_scale={setup.wire_scale}", "",
            "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", ""]


def transfer_deck(setup, options):
    """Bias DAC with the reference diode and cascode bias, pads held, every code in turn."""
    lines = header_lines(setup, "pavdrive bias DAC transfer")
    lines += [f".options {options}",
              "Xmod 0 0 0 0 0 0 0 iref vtail vbias vdd 0 idac_mod",
              "Xcasc vanode vcasc vdd 0 vcasc",
              "Vpada pada 0 1.0", "Vpadb padb 0 1.0"]
    lines += [f"Vbias{bit} bias{bit} 0 0" for bit in range(6)]
    lines += ["Xbias bias5 bias4 bias3 bias2 bias1 bias0 iref pada padb vcasc vdd 0 idac_bias", "",
              ".control", f"let vdd = {setup.vdd:g}", "let code = 0", "repeat 64"]
    lines += [f"  alter vbias{bit} dc = vdd * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))"
              for bit in range(6)]
    lines += ["  op", "  let current = -i(vpada)", "  let other = -i(vpadb)", "  let supply = -i(vvdd)",
              "  let reference = v(iref)",
              "  echo code $&code a $&current b $&other vdd $&supply iref $&reference",
              "  let code = code + 1", "end"]
    for volts in (0.35, 1.35):
        lines += [f"alter vpada dc = {volts}", f"alter vpadb dc = {volts}", "op",
                  "let current = -i(vpada)", f"echo pads {volts} a $&current"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_transfer(text):
    rows = re.findall(r"(?m)^code (\d+) a (\S+) b (\S+) vdd (\S+) iref (\S+)\s*$", text)
    if [int(row[0]) for row in rows] != list(range(64)):
        raise BenchError(f"the transfer run printed {len(rows)} of 64 codes")
    pads = dict(re.findall(r"(?m)^pads (\S+) a (\S+)\s*$", text))
    if set(pads) != {"0.35", "1.35"}:
        raise BenchError("the transfer run did not print both pad edges")
    try:
        table = np.array([[float(value) for value in row[1:]] for row in rows])
        edges = {float(volts): float(current) for volts, current in pads.items()}
    except ValueError as error:
        raise BenchError(f"the transfer run printed a value that is not a number: {error}") from None
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(list(edges.values())))):
        raise BenchError("the transfer run printed a value that is not a number")
    return table, edges


def step_deck(setup, events, stop, saves, options):
    """Output stage and far end with PRBS7 data, modulation at full code and the bias codes given."""
    lines = header_lines(setup, "pavdrive bias code step with data")
    lines += [f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
              f".include {ROOT / 'benches' / 'blocks' / 'out_prbs7.sp'}", f".options {options}", "",
              "* data from the two 4:1 muxes, post one UI behind main",
              "Xmain main_source out_prbs7_true", "Xmainb mainb_source out_prbs7_comp",
              f"Xpost post_source out_prbs7_true delay={UI:g}", f"Xpostb postb_source out_prbs7_comp delay={UI:g}"]
    lines += [f"Rdata_{node} {node}_source {node} {DATA_OHMS}" for node in ("main", "mainb", "post", "postb")]
    lines += ["", "* idle low from the start, codes from logic outputs", f"Ridle idle 0 {TIE_OHMS}"]
    lines += code_sources("mod", [(0.0, MOD_CODE)], setup.vdd)
    lines += code_sources("bias", events, setup.vdd)
    for bit in range(4):
        level = (POST_CODE >> bit) & 1
        lines.append(f"Rtap{bit} tap{bit} {'vdd' if level else '0'} {TIE_OHMS}")
    lines += ["", f"Xout {PORTS} outstage", "Xfar pada padb vanode farend", ""]
    lines += [".save " + " ".join(saves[start:start + 6]) for start in range(0, len(saves), 6)]
    lines += [f".tran {STEP:g} {stop:g} 0 {STEP:g}", ".end", ""]
    return "\n".join(lines)


def run_steps(setup, first, second, window, reuse=False):
    """A run stepping first to second and back, and one held at each code, with the same data.

    With reuse, a run whose deck on disk is the one that this bench writes is read from its raw
    file and not simulated again.
    """
    turn = FIRST_STEP + window
    stop = turn + window
    tails = tail_vectors()
    saves = [LASER, "v(iref)", "v(xout.vtail)"] + list(tails)
    names = [LASER, "v(iref)", "v(xout.vtail)"] + [f"i({name})" for name in tails]
    schedules = {"step": [(0.0, first), (FIRST_STEP, second), (turn, first)],
                 "first": [(0.0, first)], "second": [(0.0, second)]}
    waves, cpu = {}, 0.0
    for label, events in schedules.items():
        deck = setup.folder / f"step_{first}_{second}_{label}.sp"
        raw_path = deck.with_suffix(".raw")
        texts = [step_deck(setup, events, stop, saves, options) for options in simulate.SOLVER_SETTINGS]
        if reuse and raw_path.is_file() and deck.is_file() and deck.read_text() in texts:
            print(f"information: {label} run of {first} and {second} read again from {raw_path}")
        else:
            _, seconds = simulate.run_settings(
                deck, lambda options, events=events: step_deck(setup, events, stop, saves, options),
                raw_path, f"{label} run of {first} and {second}")
            cpu += seconds
        raw = measure_raw.read(raw_path, names=names)
        if raw.time[-1] < stop * 0.999:
            raise BenchError(f"the {label} run stopped at {raw.time[-1]:.4g} s of {stop:.4g} s")
        modulation = sum(weight * raw.vector(f"i({name})") for name, weight in tails.items())
        # a lost or miscounted segment group reads as half or twice the 11 mA
        if not 5.5e-3 < float(np.mean(modulation)) < 16.5e-3:
            raise BenchError(f"the {label} run's segment tails sum to {np.mean(modulation) * 1e3:.3f} mA")
        waves[label] = {"time": raw.time, "modulation": modulation, "laser": raw.vector(LASER),
                        "iref": raw.vector("v(iref)"), "vtail": raw.vector("v(xout.vtail)")}
    return waves, (FIRST_STEP, turn, stop), cpu


def step_figures(waves, start, stop, before, after):
    """Figures of one step: the held run at the new code is the reference."""
    def on_grid(label, name):
        wave = waves[label]
        return smoothed(wave["time"], wave[name], UI, start, stop, GRID)

    grid, modulation = on_grid("step", "modulation")
    _, modulation_before = on_grid(before, "modulation")
    _, modulation_after = on_grid(after, "modulation")
    mod_excursion, mod_recovery = excursion(grid, modulation, modulation_before, modulation_after, MOD_BAND)
    _, laser = on_grid("step", "laser")
    _, laser_before = on_grid(before, "laser")
    _, laser_after = on_grid(after, "laser")
    laser_step = abs(float(np.mean(laser_after - laser_before)))
    _, _, laser_settle = disturbance(grid, laser, laser_after, laser_step * LASER_FRACTION)
    figures = {"mod_excursion_ua": mod_excursion * 1e6, "mod_recovery_ns": mod_recovery * 1e9,
               "laser_excursion_ua": excursion(grid, laser, laser_before, laser_after) * 1e6,
               "laser_settle_ns": laser_settle * 1e9}
    for name in ("iref", "vtail"):
        _, run = on_grid("step", name)
        _, held_before = on_grid(before, name)
        _, held_after = on_grid(after, name)
        figures[f"{name}_excursion_mv"] = excursion(grid, run, held_before, held_after) * 1e3
    figures["mod_held_ma"] = (float(np.mean(modulation_before)) * 1e3, float(np.mean(modulation_after)) * 1e3)
    figures["laser_step_ma"] = laser_step * 1e3
    return figures


def pairs(text):
    try:
        found = tuple(tuple(int(code) for code in pair.split(",")) for pair in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a list of code pairs like 13,32/0,62") from None
    if not found or any(len(pair) != 2 or pair[0] == pair[1] or not all(0 <= code < 64 for code in pair)
                        for pair in found):
        raise argparse.ArgumentTypeError(f"{text} is not a list of code pairs like 13,32/0,62")
    return found


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--cells", type=Path, help="folder of cell netlists (default build/cells)")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--transfer-only", action="store_true", help="the code transfer without the steps")
    parser.add_argument("--window", type=float, default=WINDOW, help="time after each step, s")
    parser.add_argument("--pairs", type=pairs, default=PAIRS, help="code pairs to step, as 13,32/0,62")
    parser.add_argument("--reuse", action="store_true",
                        help="read a step run again from its raw file when its deck is unchanged")
    return parser.parse_args()


def main():
    args = arguments()
    if args.cells and not args.corner:
        raise BenchError("--cells goes with --corner")
    setup = simulate.setup("bias_step", args.corner, outdir=args.outdir, cells=CELLS, cell_folder=args.cells)
    print(f"corner {setup.corner}, cells {args.cells or 'build/cells'}, run folder {setup.folder}")

    deck = setup.folder / "transfer.sp"
    text, cpu = simulate.run_settings(deck, lambda options: transfer_deck(setup, options), label="transfer run")
    table, edges = read_transfer(text)
    figures = transfer(table[:, 0])
    print(f"information: code 0 {table[0, 0] * 1e6:.2f} uA, code 63 {table[63, 0] * 1e3:.4f} mA on pad A,"
          f" A minus B at code 63 {(table[63, 0] - table[63, 1]) * 1e6:.2f} uA,"
          f" iref moves {(table[:, 3].max() - table[:, 3].min()) * 1e3:.4f} mV over the codes")
    print(f"bias_full_scale_ma = {table[63, 0] * 1e3:.4f}")
    print(f"bias_lsb_ua = {figures['lsb'] * 1e6:.3f}")
    print(f"bias_min_step_ua = {figures['min_step'] * 1e6:.3f}")
    print(f"bias_dnl_lsb = {figures['dnl']:.4f}")
    print(f"bias_inl_lsb = {figures['inl']:.4f}")
    print(f"bias_monotonic = {int(figures['monotonic'])}")
    print(f"bias_at_0p35_v_ma = {edges[0.35] * 1e3:.4f}")
    print(f"bias_at_1p35_v_ma = {edges[1.35] * 1e3:.4f}")
    print(f"dac_vdd_code0_ua = {table[0, 2] * 1e6:.2f}")

    if not args.transfer_only:
        for first, second in args.pairs:
            waves, (up, down, stop), seconds = run_steps(setup, first, second, args.window, args.reuse)
            cpu += seconds
            for start, end, before, after, name in ((up, down, "first", "second", f"step_{first}_{second}"),
                                                    (down, stop, "second", "first", f"step_{second}_{first}")):
                result = step_figures(waves, start, end, before, after)
                held = result.pop("mod_held_ma")
                print(f"information: {name}, modulation current {held[0]:.3f} mA held before and"
                      f" {held[1]:.3f} mA held after, laser step {result.pop('laser_step_ma'):.3f} mA")
                for key, value in result.items():
                    print(f"{name}_{key} = {value:.4f}")
    print(f"information: {cpu:.0f} CPU seconds")


if __name__ == "__main__":
    run_main(main, "bias step bench")
