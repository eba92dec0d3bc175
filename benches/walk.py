#!/usr/bin/env python3
"""Code walks of the output stage and far end: the laser floor, the pad window and FinFET stress."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import IDLE_BIAS, IDLE_MOD, walk_clocks, walk_post  # noqa: E402


def outstage_bench():
    spec = importlib.util.spec_from_file_location("outstage_bench", ROOT / "benches" / "outstage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


outstage = outstage_bench()

POST = 3
IDLE_PAIR = (IDLE_MOD, IDLE_BIAS)
# the default target's top pair and the largest bias code that the clamp gives
TOP_PAIR = (29, 62)
LARGEST_PAIR = (17, 63)
# ramp_step at its smallest, the walk with the least settling between moves that the registers allow
HOLD = 1
# The data stands still in runs through every walk, and each code edge starts its own small
# steps, so 50 ps as the largest step read every figure of 20 ps to the printed digit (slow,
# VANODE 2.755 V, 85 C) at 40% of the cost.
STEP = 50e-12
SETTLE_WORDS = 4
TAIL_WORDS = 8


class WalkSchedule(outstage.Schedule):
    """The output-stage bench's schedule with the logic's walks, one word clock at a time."""

    def walk(self, name, start, end, post, bits):
        """The DAC codes of a walk from start to end, each word clock under its share of bits."""
        if (self.codes["mod"][-1][1], self.codes["bias"][-1][1]) != start:
            raise BenchError(f"{name}: the walk starts at {start}, not at the codes on the ports")
        begin = self.time
        clocks = walk_clocks(start, end, walk_post(post, self.idle[-1][1] == 1, post), HOLD)
        for index, (mod, bias) in enumerate(clocks):
            moved = {key: value for key, value in (("mod", mod), ("bias", bias))
                     if self.codes[key][-1][1] != value}
            if moved:
                self._codes(moved)
            word = bits[index * outstage.WORD_UI:(index + 1) * outstage.WORD_UI]
            self.bits += (list(word) + [bits[-1]] * outstage.WORD_UI)[:outstage.WORD_UI]
        self.phases.append((name, begin, self.time))
        return len(clocks)

    def run(self, name, bit, words):
        """Data on, one level held for a number of word clocks."""
        start = self.time
        self.bits += [bit] * (words * outstage.WORD_UI)
        self.phases.append((name, start, self.time))

    def raise_idle(self, name, words):
        """tx_idle up at the idle pair, and the post code back to 0 a word clock later."""
        start = self.time
        self.idle.append((start, 1))
        self.bits += [0] * outstage.WORD_UI
        self._codes({"tap": 0})
        self.loaded, self.cleared = None, self.time
        self.bits += [0] * ((words - 1) * outstage.WORD_UI)
        self.phases.append((name, start, self.time))


def walk_schedule():
    """Bring-up to the top pair, a release onto ones, writes to the idle pair and back onto ones and
    onto zeros, the return to idle, then bring-up to the largest bias code and its return."""
    schedule = WalkSchedule()
    ones = [1] * 4096
    zeros = [0] * 4096
    schedule.hold_idle("reset", outstage.RESET_UI, [])
    schedule.hold_idle("idle at 63/0", outstage.OFF_HOLD * outstage.WORD_UI)
    for pair, label, data_bit in ((TOP_PAIR, "29/62", 1), (LARGEST_PAIR, "17/63", 0)):
        schedule.walk(f"bring-up walk to {label}, predrivers idle", IDLE_PAIR, pair, POST, zeros)
        schedule.load_post(f"post {POST} loaded in idle", POST)
        level = "ones" if data_bit else "zeros"
        schedule.data(f"release onto {level} at {label}", {}, [data_bit] * (SETTLE_WORDS * outstage.WORD_UI))
        if pair == TOP_PAIR:
            for bits, bit, name in ((ones, 1, "ones"), (zeros, 0, "zeros")):
                schedule.run(f"{name} at {label}", bit, SETTLE_WORDS)
                schedule.walk(f"write {label} to 63/0 onto {name}", pair, IDLE_PAIR, POST, bits)
                schedule.run(f"{name} at 63/0", bit, SETTLE_WORDS)
                schedule.walk(f"write 63/0 to {label} onto {name}", IDLE_PAIR, pair, POST, bits)
        schedule.run(f"zeros at {label}", 0, SETTLE_WORDS)
        schedule.walk(f"return to idle from {label}, walk onto zeros", pair, IDLE_PAIR, POST, zeros)
        schedule.raise_idle(f"idle after the return from {label}",
                            TAIL_WORDS if pair == LARGEST_PAIR else outstage.OFF_HOLD)
    return schedule


def figures(run):
    """Laser floor, both pads' extremes and the worst pair, with VANODE up throughout the run."""
    raw = run.raw
    laser = raw.vector(outstage.JUNCTION)
    pada, padb = raw.vector("v(pada)"), raw.vector("v(padb)")
    return {"laser_min_ma": float(laser.min()) * 1e3, "pad_a_min_v": float(pada.min()),
            "pad_a_max_v": float(pada.max()), "pad_b_min_v": float(padb.min()), "pad_b_max_v": float(padb.max()),
            "stress_max_v": run.worst.max_v}


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--vanode", type=float, help="anode rail, V (default: the corner's)")
    parser.add_argument("--temp", type=float, help="temperature, C (default: the corner's)")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    return parser.parse_args()


def main():
    args = arguments()
    if not args.corner and (args.vanode is not None or args.temp is not None):
        raise BenchError("--vanode and --temp go with --corner")
    setup = simulate.setup("walk", args.corner, args.vanode, args.temp, args.outdir)
    print(f"corner {setup.corner}, vdd {setup.vdd:g} V, vanode {setup.vanode:g} V, {setup.temp:g} C,"
          f" run folder {setup.folder}")

    schedule = walk_schedule()
    print(f"information: walks at post code {POST} with ramp_step {HOLD}, {schedule.stop * 1e9:.1f} ns,"
          f" largest step {args.step * 1e12:g} ps")
    data = outstage.Run(setup, "walk", schedule, outstage.source_lines(schedule),
                        [(options, args.step) for options in outstage.TRANSIENT_SETTINGS], outstage.STEADY_SUPPLIES)
    power_schedule = outstage.PowerSchedule(outstage.POWER_ORDERS)
    power = outstage.Run(setup, "power", power_schedule, outstage.power_source_lines(power_schedule),
                         outstage.power_attempts(outstage.POWER_STEP), [])
    outstage.go_all([data, power], setup.folder)
    for line in data.report():
        print(line)
    print(f"information: {data.cpu + power.cpu:.0f} CPU seconds in all")
    for name, value in figures(data).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run_main(main, "walk bench")
