#!/usr/bin/env python3
"""Bias DAC code transfer, and code steps with data running against runs held at each state."""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pavdrive import simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import IDLE_BIAS, IDLE_MOD, MOD_FULL_MA, TARGET_MAX, drive_codes  # noqa: E402
from pavdrive.measure import MeasureError  # noqa: E402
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

# A release of idle or a register write that steps the modulation code moves vtail to a new
# level with its own time constant, about 2 ns at slow. The data just after such a step is not
# held to the ramp's window, and these steps get a window long enough to measure their settling.
LOGIC_WINDOW = 16e-9

# idle pin and both codes as the logic drives them
State = namedtuple("State", "idle mod bias")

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
              "Xmod 0 0 0 0 0 0 iref vtail vbias vdd 0 idac_mod",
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


def idle_pwl(events, vdd):
    """PWL text of the idle pin over events [(time, State)], with the codes' edges."""
    return code_pwl([(time, int(state.idle)) for time, state in events], vdd)


def step_deck(setup, events, stop, saves, options):
    """Output stage and far end with PRBS7 data and the idle pin and codes of events [(time, State)]."""
    lines = header_lines(setup, "pavdrive bias code step with data")
    lines += [f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
              f".include {ROOT / 'benches' / 'blocks' / 'out_prbs7.sp'}", f".options {options}", "",
              "* data from the two 4:1 muxes, post one UI behind main",
              "Xmain main_source out_prbs7_true", "Xmainb mainb_source out_prbs7_comp",
              f"Xpost post_source out_prbs7_true delay={UI:g}", f"Xpostb postb_source out_prbs7_comp delay={UI:g}"]
    lines += [f"Rdata_{node} {node}_source {node} {DATA_OHMS}" for node in ("main", "mainb", "post", "postb")]
    lines += ["", "* idle and codes from logic outputs", f"Vidle idle_source 0 {idle_pwl(events, setup.vdd)}",
              f"Ridle idle_source idle {TIE_OHMS}"]
    lines += code_sources("mod", [(time, state.mod) for time, state in events], setup.vdd)
    lines += code_sources("bias", [(time, state.bias) for time, state in events], setup.vdd)
    for bit in range(4):
        level = (POST_CODE >> bit) & 1
        lines.append(f"Rtap{bit} tap{bit} {'vdd' if level else '0'} {TIE_OHMS}")
    lines += ["", f"Xout {PORTS} outstage", "Xfar pada padb vanode farend", ""]
    lines += [".save " + " ".join(saves[start:start + 6]) for start in range(0, len(saves), 6)]
    lines += [f".tran {STEP:g} {stop:g} 0 {STEP:g}", ".end", ""]
    return "\n".join(lines)


def state_name(state):
    return "idle" if state.idle else f"m{state.mod}_b{state.bias}"


def check_modulation(label, state, modulation):
    """A lost or miscounted segment group reads as half or twice the current of the code."""
    code = IDLE_MOD if state.idle else state.mod
    expected = code / 63 * MOD_FULL_MA * 1e-3
    mean = float(np.mean(modulation))
    if not 0.7 < mean / expected < 1.4:
        raise BenchError(f"the {label} run's segment tails sum to {mean * 1e3:.3f} mA against"
                         f" {expected * 1e3:.2f} mA at {state_name(state)}")


class StepRuns:
    """Step runs and the runs held at each state, all with the same data and length.

    A held run is simulated once for every step that starts or ends in its state. With reuse, a
    run whose deck on disk is the one that this bench writes is read from its raw file and not
    simulated again.
    """

    def __init__(self, setup, window, reuse=False, prefix=""):
        self.setup, self.window, self.reuse, self.prefix = setup, window, reuse, prefix
        self.turn = FIRST_STEP + window
        self.stop = self.turn + window
        self.tails = tail_vectors()
        self.saves = [LASER, "v(iref)", "v(xout.vtail)"] + list(self.tails)
        self.names = [LASER, "v(iref)", "v(xout.vtail)"] + [f"i({name})" for name in self.tails]
        self.waves = {}
        self.cpu = 0.0

    def wave(self, label, events):
        if label in self.waves:
            return self.waves[label]
        setup, stop = self.setup, self.stop
        deck = setup.folder / f"{self.prefix}{label}.sp"
        raw_path = deck.with_suffix(".raw")
        texts = [step_deck(setup, events, stop, self.saves, options) for options in simulate.SOLVER_SETTINGS]
        if self.reuse and raw_path.is_file() and deck.is_file() and deck.read_text() in texts:
            print(f"information: {label} read again from {raw_path}")
        else:
            _, seconds = simulate.run_settings(
                deck, lambda options: step_deck(setup, events, stop, self.saves, options), raw_path, label)
            self.cpu += seconds
        raw = measure_raw.read(raw_path, names=self.names)
        if raw.time[-1] < stop * 0.999:
            raise BenchError(f"{label} stopped at {raw.time[-1]:.4g} s of {stop:.4g} s")
        modulation = sum(weight * raw.vector(f"i({name})") for name, weight in self.tails.items())
        # only a held run settles at its code; a step run is judged against the held runs
        if len(events) == 1:
            check_modulation(label, events[0][1], modulation)
        self.waves[label] = {"time": raw.time, "modulation": modulation, "laser": raw.vector(LASER),
                             "iref": raw.vector("v(iref)"), "vtail": raw.vector("v(xout.vtail)")}
        return self.waves[label]

    def held(self, state):
        return self.wave(f"held_{state_name(state)}", [(0.0, state)])

    def step(self, first, second):
        """The run from first to second and back, and the two held runs."""
        label = f"step_{state_name(first)}_{state_name(second)}"
        waves = {"step": self.wave(label, [(0.0, first), (FIRST_STEP, second), (self.turn, first)]),
                 "first": self.held(first), "second": self.held(second)}
        return waves, (FIRST_STEP, self.turn, self.stop)


def logic_steps(post_code=POST_CODE, target=TARGET_MAX):
    """(name, first, second) of the steps that the logic makes at the default target.

    At the release of idle both codes step at once from the idle codes to the pair that the
    registers give, and a register write in data steps both codes in one word clock. The pairs
    are the clamp (modulation request 63) and the largest bias code at the target.
    """
    _, clamp_mod, clamp_bias, _ = drive_codes(target, 63, post_code)
    largest = max((drive_codes(target, request, post_code)[1:3] for request in range(64)), key=lambda pair: pair[1])
    idle = State(1, IDLE_MOD, IDLE_BIAS)
    clamp = State(0, clamp_mod, clamp_bias)
    top = State(0, *largest)
    return [(f"release_{top.mod}_{top.bias}", idle, top),
            (f"write_{clamp.mod}_{clamp.bias}_{top.mod}_{top.bias}", clamp, top)]


def step_cases(pairs, which):
    """(names of the step and of the step back, first, second, kind) of the bench's cases."""
    cases = []
    if which in ("all", "bias"):
        cases += [((f"step_{first}_{second}", f"step_{second}_{first}"), State(0, MOD_CODE, first),
                   State(0, MOD_CODE, second), "bias") for first, second in pairs]
    if which in ("all", "logic"):
        for name, first, second in logic_steps():
            back = f"idle_from_{second.mod}_{second.bias}" if first.idle else f"{name}_back"
            cases.append(((name, back), first, second, "logic"))
    return cases


def step_figures(waves, start, stop, before, after):
    """Figures of one step, and (figure, reason) of each settling time that the window does not reach.

    The held run at the new code is the reference. A step still outside its band at the end of
    the window gets no settling time, only its reason.
    """
    def on_grid(label, name):
        wave = waves[label]
        return smoothed(wave["time"], wave[name], UI, start, stop, GRID)

    figures, unsettled = {}, []
    grid, modulation = on_grid("step", "modulation")
    _, modulation_before = on_grid(before, "modulation")
    _, modulation_after = on_grid(after, "modulation")
    figures["mod_excursion_ua"] = excursion(grid, modulation, modulation_before, modulation_after) * 1e6
    try:
        figures["mod_recovery_ns"] = excursion(grid, modulation, modulation_before, modulation_after, MOD_BAND)[1] * 1e9
    except MeasureError as error:
        unsettled.append(("mod_recovery_ns", str(error)))
    _, laser = on_grid("step", "laser")
    _, laser_before = on_grid(before, "laser")
    _, laser_after = on_grid(after, "laser")
    laser_step = abs(float(np.mean(laser_after - laser_before)))
    figures["laser_excursion_ua"] = excursion(grid, laser, laser_before, laser_after) * 1e6
    try:
        figures["laser_settle_ns"] = disturbance(grid, laser, laser_after, laser_step * LASER_FRACTION)[2] * 1e9
    except MeasureError as error:
        unsettled.append(("laser_settle_ns", str(error)))
    for name in ("iref", "vtail"):
        _, run = on_grid("step", name)
        _, held_before = on_grid(before, name)
        _, held_after = on_grid(after, name)
        figures[f"{name}_excursion_mv"] = excursion(grid, run, held_before, held_after) * 1e3
    figures["mod_held_ma"] = (float(np.mean(modulation_before)) * 1e3, float(np.mean(modulation_after)) * 1e3)
    figures["laser_step_ma"] = laser_step * 1e3
    return figures, unsettled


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
    parser.add_argument("--window", type=float, default=WINDOW, help="time after each bias step, s")
    parser.add_argument("--logic-window", type=float, default=LOGIC_WINDOW,
                        help="time after each release of idle or register write, s")
    parser.add_argument("--pairs", type=pairs, default=PAIRS,
                        help="bias code pairs to step at modulation code 63, as 13,32/0,62")
    parser.add_argument("--steps", choices=("all", "bias", "logic"), default="all",
                        help="the bias pairs, the logic's own steps (release of idle, register write) or both")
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

    failed = []
    if not args.transfer_only:
        runs = {"bias": StepRuns(setup, args.window, args.reuse),
                "logic": StepRuns(setup, args.logic_window, args.reuse, prefix="logic_")}
        for (name_up, name_down), first, second, kind in step_cases(args.pairs, args.steps):
            window = runs[kind].window
            waves, (up, down, stop) = runs[kind].step(first, second)
            for start, end, before, after, name in ((up, down, "first", "second", name_up),
                                                    (down, stop, "second", "first", name_down)):
                result, unsettled = step_figures(waves, start, end, before, after)
                for figure, reason in unsettled:
                    print(f"information: {name}_{figure} not reached in the {window * 1e9:g} ns window: {reason}")
                    failed.append(f"{name}_{figure}")
                held = result.pop("mod_held_ma")
                print(f"information: {name}, modulation current {held[0]:.3f} mA held before and"
                      f" {held[1]:.3f} mA held after, laser step {result.pop('laser_step_ma'):.3f} mA")
                for key, value in result.items():
                    print(f"{name}_{key} = {value:.4f}")
        cpu += sum(run.cpu for run in runs.values())
    print(f"information: {cpu:.0f} CPU seconds")
    if failed:
        raise BenchError(f"not settled within the window: {', '.join(failed)}")


if __name__ == "__main__":
    run_main(main, "bias step bench")
