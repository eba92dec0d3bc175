#!/usr/bin/env python3
"""Output stage and far end from reset through idle, the bias ramp and worst-case data: FinFET stress."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import LOW_MIN_MA, WIDTHS as CODE_WIDTHS, bias_code, clamp_code  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
CODE_EDGE = 50e-12
SOURCE_OHMS = 100
TIE_OHMS = 1000
STEP = 2e-12
JUNCTION = "i(v.xfe.xlaser.vjunc)"
REPLICA = "i(v.xfe.xreplica.vjunc)"

BIAS_PROBE = 16

RESET = 1e-9
RAMP_STEP = 2e-9
LOAD = 1e-9
IDLE_AGAIN = 1e-9
LOAD_AGAIN = 1e-9
TAIL = 0.25e-9

# Long runs settle through the far end; single bits after runs and alternating bits give the
# largest overshoot. Each data phase starts and ends on a long run of zeros, which leaves the
# laser at its lowest settled level, and the idle release lands on it.
PATTERN = ([0] * 24 + [1] * 16 + [1, 0] * 8 + [0] * 10 + [1] + [0] * 10 + [1] * 10 + [0] + [1] * 10
           + [0] * 24)


def steps_pwl(events, edge):
    """PWL text for a logic level that takes events [(time, level)], the first at time 0."""
    points = [(0.0, events[0][1])]
    for time, level in events[1:]:
        if level == points[-1][1]:
            continue
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    words = [f"{time:.9g} {'{vdd}' if level else 0}" for time, level in points]
    return "PWL(" + " ".join(words) + ")"


def calibration_points(clamp):
    return [(clamp, 0), (clamp, BIAS_PROBE)]


def low_level_codes(levels, clamp):
    """The codes whose settled laser low level is the lowest at or above LOW_MIN_MA.

    levels maps (mod, bias) to the junction current in mA with every segment on the replica side,
    at the clamp with no bias and with BIAS_PROBE LSB of bias. The modulation DAC's legs are binary
    weighted, so the low level scales with the code to within about 1%; the data phase prints
    the level that it reached. Where the clamp itself leaves the laser under the limit, the
    bias is raised instead.
    """
    at_clamp = levels[(clamp, 0)]
    per_bias = (levels[(clamp, BIAS_PROBE)] - at_clamp) / BIAS_PROBE
    if not (at_clamp > 0 and per_bias > 0):
        raise BenchError(f"the DACs do not raise the laser's low level: {levels}")
    if at_clamp >= LOW_MIN_MA:
        return math.ceil(LOW_MIN_MA / at_clamp * clamp - 1e-9), 0
    bias = math.ceil((LOW_MIN_MA - at_clamp) / per_bias - 1e-9)
    if bias > 63:
        raise BenchError(f"the bias DAC cannot lift the laser's low level to {LOW_MIN_MA} mA")
    return clamp, bias


class Schedule:
    """Phases of the run and the level of every driven port over time."""

    def __init__(self, codes_a, codes_b):
        self.phases = []
        self.codes = {name: [(0.0, 0)] for name in CODE_WIDTHS}
        self.idle = [(0.0, 1)]
        bits = []

        def phase(name, start, stop):
            self.phases.append((name, start, stop))

        def on_grid(time):
            return math.ceil(time / UI - 1e-6) * UI

        phase("reset", 0.0, RESET)
        time = RESET
        for code in range(1, codes_a["bias"] + 1):
            self.codes["bias"].append((time, code))
            time += RAMP_STEP
        phase("bias ramp", RESET, time)
        self.codes["mod"].append((time, codes_a["mod"]))
        self.codes["tap"].append((time, codes_a["tap"]))
        release = on_grid(time + LOAD)
        phase("load", time, release)

        bits += [0] * round(release / UI)
        self.idle.append((release, 0))
        bits += PATTERN
        stop = release + len(PATTERN) * UI
        phase("data, modulation at the clamp", release, stop)

        self.idle.append((stop, 1))
        load = stop + IDLE_AGAIN
        self.codes["mod"].append((load, codes_b["mod"]))
        self.codes["bias"].append((load, codes_b["bias"]))
        self.codes["tap"].append((load, codes_b["tap"]))
        release = on_grid(load + LOAD_AGAIN)
        phase("idle", stop, load)
        phase("load", load, release)
        bits += [0] * round((release - stop) / UI)
        self.idle.append((release, 0))
        bits += PATTERN
        stop = release + len(PATTERN) * UI
        phase("data, laser low level at the limit", release, stop)
        self.stop = stop + TAIL
        phase("tail", stop, self.stop)
        self.bits = bits + [0] * (round(TAIL / UI) + 2)

    def data(self, delay_bits=0):
        """Events of main (post with delay_bits = 1): bit n holds from n UI on."""
        bits = [0] * delay_bits + self.bits
        return [(0.0, bits[0])] + [(index * UI, bit) for index, bit in enumerate(bits) if index]

    def phase_at(self, time):
        for name, start, stop in self.phases:
            if start <= time < stop:
                return name
        return self.phases[-1][0]


def source_lines(schedule):
    lines = ["* data from the main and post muxes, post one UI behind"]
    for node, delay, invert in (("main", 0, False), ("mainb", 0, True), ("post", 1, False), ("postb", 1, True)):
        events = [(time, 1 - bit if invert else bit) for time, bit in schedule.data(delay)]
        lines += [f"Vdata_{node} {node}_source 0 {steps_pwl(events, EDGE)}",
                  f"Rdata_{node} {node}_source {node} {SOURCE_OHMS}"]
    lines += ["", "* idle and static codes from logic outputs"]
    lines += [f"Vidle idle_source 0 {steps_pwl(schedule.idle, EDGE)}", f"Ridle idle_source idle {TIE_OHMS}"]
    for name, events in schedule.codes.items():
        for bit in range(CODE_WIDTHS[name]):
            levels = [(time, (value >> bit) & 1) for time, value in events]
            lines += [f"Vcode_{name}{bit} {name}{bit}_source 0 {steps_pwl(levels, CODE_EDGE)}",
                      f"Rcode_{name}{bit} {name}{bit}_source {name}{bit} {TIE_OHMS}"]
    return lines


def deck_text(setup, sources, analysis, saves=(), control=(), options=simulate.SOLVER_SETTINGS[0]):
    ports = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
             " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")
    lines = ["pavdrive output stage, reset to data", "",
             f".include {setup.header}", f".include {setup.netlist}",
             f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
             f".param wire_scale={setup.wire_scale}", f".options {options}", "",
             "* supplies and reference current",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", ""]
    lines += sources + ["", "* output stage and far end", f"xout {ports} outstage", "xfe pada padb vanode farend", ""]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [analysis, *control, ".end", ""]
    return "\n".join(lines)


def calibrate(setup, clamp):
    """Laser low level (every segment on the replica side) over the calibration points, in mA."""
    points = calibration_points(clamp)
    sources = ["* static levels, changed by alter below",
               "Vdata_main main_source 0 0", f"Rdata_main main_source main {SOURCE_OHMS}",
               "Vdata_mainb mainb_source 0 {vdd}", f"Rdata_mainb mainb_source mainb {SOURCE_OHMS}",
               "Vdata_post post_source 0 0", f"Rdata_post post_source post {SOURCE_OHMS}",
               "Vdata_postb postb_source 0 {vdd}", f"Rdata_postb postb_source postb {SOURCE_OHMS}",
               "Vidle idle_source 0 0", f"Ridle idle_source idle {TIE_OHMS}"]
    for name, width in CODE_WIDTHS.items():
        for bit in range(width):
            sources += [f"Vcode_{name}{bit} {name}{bit}_source 0 0",
                        f"Rcode_{name}{bit} {name}{bit}_source {name}{bit} {TIE_OHMS}"]
    control = [".control"]
    for index, (mod, bias) in enumerate(points):
        for name, value in (("mod", mod), ("bias", bias)):
            for bit in range(6):
                control.append(f"alter vcode_{name}{bit} dc = {setup.vdd * ((value >> bit) & 1):g}")
        control += ["op", f"let point{index} = {JUNCTION}", f"echo calibration {index} $&point{index}"]
    control.append(".endc")
    deck = setup.folder / "calibration.sp"
    text, cpu = simulate.run_settings(deck, lambda options: deck_text(setup, sources, "", control=control,
                                                                      options=options), label="calibration")
    found = dict(re.findall(r"(?m)^calibration (\d+) (\S+)\s*$", text))
    if len(found) != len(points):
        raise BenchError(f"the calibration printed {len(found)} of {len(points)} points, see {deck.with_suffix('.log')}")
    levels = {}
    for index, point in enumerate(points):
        value = float(found[str(index)]) * 1e3
        if not math.isfinite(value):
            raise BenchError(f"calibration point {point} is not a number")
        levels[point] = value
    return levels, cpu


def pad_window(time, schedule, pads):
    lines = []
    for label, volts in pads:
        for word, index in (("lowest", int(volts.argmin())), ("highest", int(volts.argmax()))):
            lines.append(f"information: pad {label} {word} {volts[index]:.4f} V at {time[index] * 1e9:.4f} ns"
                         f" ({schedule.phase_at(time[index])})")
    return lines


def phase_figures(time, schedule, junction, replica, pada, padb):
    lines = []
    for name, start, stop in schedule.phases:
        window = (time >= start) & (time < stop)
        if not window.any():
            continue
        lines.append(f"information: {name} {start * 1e9:.3f} to {stop * 1e9:.3f} ns, laser"
                     f" {junction[window].min() * 1e3:.3f} to {junction[window].max() * 1e3:.3f} mA, replica"
                     f" {replica[window].min() * 1e3:.3f} to {replica[window].max() * 1e3:.3f} mA, pad A"
                     f" {pada[window].min():.4f} to {pada[window].max():.4f} V, pad B"
                     f" {padb[window].min():.4f} to {padb[window].max():.4f} V")
    # Idle from the operating point: pad B over the last nanosecond of reset shows whether it settled.
    last = (time >= RESET - 1e-9) & (time < RESET)
    if last.any():
        lines.append(f"information: pad B in reset {padb[last][-1]:.4f} V, moved"
                     f" {(padb[last].max() - padb[last].min()) * 1e3:.3f} mV over its last ns")
    return lines


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--vanode", type=float, help="anode rail, V (default: the corner's)")
    parser.add_argument("--temp", type=float, help="temperature, C (default: the corner's)")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1, help="wire loads estimated or doubled")
    return parser.parse_args()


def main():
    args = arguments()
    if not args.corner and (args.vanode is not None or args.temp is not None):
        raise BenchError("--vanode and --temp go with --corner")
    setup = simulate.setup("outstage", args.corner, args.vanode, args.temp, args.outdir, wire_scale=args.wire_scale)
    from pavdrive.measure import raw as measure_raw, stress

    print(f"corner {setup.corner}, vanode {setup.vanode:g} V, {setup.temp:g} C, wire loads x{setup.wire_scale}, "
          f"run folder {setup.folder}")
    codes_a = {"mod": clamp_code(0), "tap": 0}
    codes_a["bias"] = bias_code(codes_a["mod"])
    levels, calibration_cpu = calibrate(setup, codes_a["mod"])
    mod_b, bias_b = low_level_codes(levels, codes_a["mod"])
    codes_b = {"mod": mod_b, "bias": bias_b, "tap": 0}
    print(f"information: settled laser low level at the operating point {levels[(codes_a['mod'], 0)]:.3f} mA"
          f" at mod {codes_a['mod']} bias 0, {levels[(codes_a['mod'], BIAS_PROBE)]:.3f} mA at bias {BIAS_PROBE}")
    print(f"information: data at the clamp with mod {codes_a['mod']} bias {codes_a['bias']} post 0,"
          f" at the low-level limit with mod {codes_b['mod']} bias {codes_b['bias']} post 0")

    schedule = Schedule(codes_a, codes_b)
    deck = setup.folder / "outstage.sp"
    analysis = f".tran {args.step:.6g} {schedule.stop:.6g} 0 {args.step:.6g}"
    sources = source_lines(schedule)
    # The device list needs the deck's own instances, so a first copy is written without saves.
    deck.write_text(deck_text(setup, sources, analysis, [JUNCTION]))
    devices = stress.devices_from_netlist([deck], ["xout"])
    saves = [JUNCTION, REPLICA, "v(pada)", "v(padb)"]
    saves += [name for name in stress.vector_names(devices) if name not in saves]
    raw_path = setup.folder / "outstage.raw"
    _, cpu = simulate.run_settings(deck, lambda options: deck_text(setup, sources, analysis, saves, options=options),
                                   raw_path, "stress run")
    raw = measure_raw.read(raw_path, names=saves)
    time = raw.time
    if time[-1] < schedule.stop * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.4g} s of {schedule.stop:.4g} s")
    pada, padb = raw.vector("v(pada)"), raw.vector("v(padb)")
    junction, replica = raw.vector(JUNCTION), raw.vector(REPLICA)

    worst = stress.scan(raw, devices)
    for line in phase_figures(time, schedule, junction, replica, pada, padb):
        print(line)
    for line in pad_window(time, schedule, (("A", pada), ("B", padb))):
        print(line)
    print(f"information: worst stress on {worst.device} ({worst.pair}) at {worst.time * 1e9:.4f} ns"
          f" ({schedule.phase_at(worst.time)}), {len(devices)} FinFETs scanned")
    print(f"information: {cpu + calibration_cpu:.0f} CPU seconds, {len(time)} time points")
    print(f"stress_max_v = {worst.max_v:.4f}")


if __name__ == "__main__":
    run_main(main, "outstage bench")
