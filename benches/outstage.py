#!/usr/bin/env python3
"""Output stage and far end from reset through every release, register write and return to idle at post codes 3 and 10, and the supply orders: FinFET stress."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import mismatch, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.codes import (LOW_MIN_MA, POST_MAX, TARGET_MAX, TARGET_MIN, WIDTHS as CODE_WIDTHS,  # noqa: E402
                            bias_code, clamp_code, drive_codes)

UI = 62.5e-12
EDGE = 15e-12
CODE_EDGE = 50e-12
SOURCE_OHMS = 100
TIE_OHMS = 1000
STEP = 10e-12
JUNCTION = "i(v.xfe.xlaser.vjunc)"
REPLICA = "i(v.xfe.xreplica.vjunc)"
SEEDS = range(1, 13)

# Sparse first: under KLU the steady operating points at ff_stack_0c and the data transient at
# slow, VANODE 2.755 V and 85 C failed before the sparse retry passed, which cost 250 and 60 CPU
# seconds, and sparse is no slower on this deck.
SETTINGS = simulate.SOLVER_SETTINGS[2:] + simulate.SOLVER_SETTINGS[:2]
# Device currents converge to 1 nA rather than 1 pA. At fast and 85 C this cut the data
# transient's Newton iterations by 7% and moved no worst pair by more than 0.1 mV.
TRANSIENT_SETTINGS = tuple(f"{options} abstol=1e-9" for options in SETTINGS)

BIAS_PROBE = 16

# the idle pair, which the logic drives in reset and walks back to before tx_idle rises
IDLE_CODES = {"mod": 63, "bias": 0}

# the lane's post code and the largest that the clamp passes
POSTS = (3, POST_MAX)

RESET_UI = 8
IDLE_UI = 12
TAIL_UI = 48
WORD_UI = 16
# The logic loads the post code on its first word clock in Taps and releases tx_idle TapsHold = 8
# word clocks later. The release reads the idle predrivers after that whole hold: at fast, VANODE
# 2.755 V, 0 C with every resistor 15% high, holds of 4 and 2 word clocks took the worst release
# 0.3 and 1.9 mV under it.
TAPS_HOLD = 8
# From enable low the logic spends at least 5 word clocks at post 0 before the load (Off, Ramp at
# bias 0, Train under the DCC override), and longer where the bias ramps or the DCC trains. At the
# same point 64 word clocks read every data phase within 0.1 mV of 5, at three times the cost.
OFF_HOLD = 5
# Enable low reaches the sequencer a word clock after its register write, so a fault's idle with
# the post code kept lasts at least two word clocks.
FAULT_HOLD = 2
# The serializer runs in idle, so data toggles under the idle predrivers and a release can land
# on an edge; in reset it sends zeros.
IDLE_BITS = [1, 0] * 6

# Long runs settle through the far end; single bits after runs and alternating bits give the
# largest overshoot. Each data phase starts and ends on a long run of zeros, which leaves the
# laser at its lowest settled level, and the idle release lands on it.
PATTERN = ([0] * 24 + [1] * 16 + [1, 0] * 8 + [0] * 10 + [1] + [0] * 10 + [1] * 10 + [0] + [1] * 10
           + [0] * 24)
# a register write lands on alternating bits, then the runs settle at the new codes
STEP_PATTERN = [1, 0] * 4 + [0] * 12 + [1] * 12 + [0] * 12

# Supply ramps of the power-up cases, with reset held. A microsecond is faster than any
# regulator's start, and slow against the 50 ns of the vcasc divider.
POWER_RAMP = 1e-6
POWER_HOLD = 0.5e-6
# Steps of 20 ns once left a tap-select inverter's output up to 90 mV over VDD through the holds at
# FF and 85 C (0.8268 V on one pair), where 2 ns read the settled inverter. On the present cells
# 10 ns reads every figure of 2 ns within 0.1 mV at a quarter of the cost, and the reset check
# below stops the bench if the held state drifts from its operating point again.
POWER_STEP = 10e-9
IREF_A = 100e-6
# On the cells that held the tap-select inverter over VDD, 10 ns steps sat 9.8 mV off the operating
# point in the last 100 ns of the reset holds. Steps of 2 ns there, and of up to 20 ns on the present
# cells, stayed within 0.35 mV.
RESET_WINDOW = 100e-9
RESET_TOLERANCE = 1e-3
# (name, supplies in the order they come up, in the order they go down)
POWER_ORDERS = (
    ("VDD, iref, VANODE up; VANODE, VDD, iref down", ("vdd", "iref", "vanode"), ("vanode", "vdd", "iref")),
    ("iref, VDD, VANODE up; VANODE, iref, VDD down", ("iref", "vdd", "vanode"), ("vanode", "iref", "vdd")),
)
# orders that break the power-up rule, run on request to show why it stands
FORBIDDEN_ORDERS = (
    ("iref late: VDD, VANODE, iref up; iref, VANODE, VDD down", ("vdd", "vanode", "iref"), ("iref", "vanode", "vdd")),
    ("VDD late: iref, VANODE, VDD up; VDD, VANODE, iref down", ("iref", "vanode", "vdd"), ("vdd", "vanode", "iref")),
)
SUPPLY_NAMES = {"vdd": "VDD", "iref": "iref", "vanode": "VANODE"}


def power_rule_holds(up, down):
    """VDD, iref and reset up before VANODE, and VANODE down before VDD and iref."""
    for order in (up, down):
        if sorted(order) != sorted(SUPPLY_NAMES):
            raise BenchError(f"a supply order names each of {', '.join(SUPPLY_NAMES)} once, not {order}")
    return up[-1] == "vanode" and down[0] == "vanode"


def steps_pwl(events, edge):
    """PWL text for a logic level that takes events [(time, level)], the first at time 0."""
    points = [(0.0, events[0][1])]
    for time, level in events[1:]:
        if level == points[-1][1]:
            continue
        # A change closer to the one before than the edge would give ngspice a step in zero time.
        if time - edge / 2 < points[-1][0] - 1e-18:
            raise BenchError(f"a change at {time:.6g} s comes under {edge:g} s after the one before")
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    words = [f"{time:.9g} {'{vdd}' if level else 0}" for time, level in points]
    return "PWL(" + " ".join(words) + ")"


def largest_bias_codes(targets=range(TARGET_MIN, TARGET_MAX + 1), post_code=0):
    """(mod, bias, target) of the largest bias code that any register value gives, lowest target first."""
    best = None
    for target in targets:
        for request in range(64):
            _, mod, bias, _ = drive_codes(target, request, post_code)
            if best is None or bias > best[1]:
                best = (mod, bias, target)
    return best


def calibration_points(clamp):
    return [(clamp, 0), (clamp, BIAS_PROBE)]


def alter_codes(setup, codes):
    """alter lines that set the code ports, codes {name: value}."""
    return [f"alter vcode_{name}{bit} dc = {setup.vdd * ((value >> bit) & 1):g}"
            for name, value in codes.items() for bit in range(CODE_WIDTHS[name])]


def low_level_codes(levels, clamp):
    """The codes whose settled laser low level is the lowest at or above LOW_MIN_MA.

    levels maps (mod, bias) to the junction current in mA with every bit low at one post code (the
    main segments on the replica side, the post segments on the laser's), at that post code's clamp
    with no bias and with BIAS_PROBE LSB of bias. The modulation DAC's legs are binary weighted and
    both shares of the segments scale with the code, so the low level does to within about 1%; the
    data phase prints the level that it reached. Where the clamp itself leaves the laser under the
    limit, the bias is raised instead.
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
    """Phases of the run and the level of every driven port over time, on the UI grid.

    taps_hold and off_hold are in word clocks: the post code's load ahead of each release, and
    the time at post 0 between enable low and the next load.
    """

    def __init__(self, taps_hold=TAPS_HOLD, off_hold=OFF_HOLD):
        self.taps_hold, self.off_hold = taps_hold, off_hold
        self.phases = []
        self.codes = {"mod": [(0.0, IDLE_CODES["mod"])], "bias": [(0.0, IDLE_CODES["bias"])], "tap": [(0.0, 0)]}
        self.idle = [(0.0, 1)]
        self.bits = []
        self.loaded = None
        self.cleared = 0.0

    @property
    def time(self):
        return len(self.bits) * UI

    def _codes(self, codes):
        for name, value in codes.items():
            self.codes[name].append((self.time, value))

    def _phase(self, name, start, bits, count):
        self.bits += (list(bits) + [0] * count)[:count]
        self.phases.append((name, start, self.time))

    def hold_idle(self, name, count, bits=IDLE_BITS, keep_post=False):
        """Idle from now on for count UI of bits, then zeros.

        From data the idle codes come in the same word clock, with post 0 (enable low) or with the
        post code kept (a fault).
        """
        start = self.time
        if self.idle[-1][1] == 0:
            self.idle.append((start, 1))
            self._codes(IDLE_CODES if keep_post else {**IDLE_CODES, "tap": 0})
            self.loaded = self.loaded if keep_post else None
            if not keep_post:
                self.cleared = start
        self._phase(name, start, bits, count)

    def clear_post(self, name, count, bits=IDLE_BITS):
        """Enable low while idle: post back to 0 for count UI."""
        if self.idle[-1][1] != 1:
            raise BenchError(f"{name}: the post code is cleared only in idle")
        start = self.time
        self._codes({"tap": 0})
        self.loaded, self.cleared = None, start
        self._phase(name, start, bits, count)

    def load_post(self, name, post, bits=IDLE_BITS):
        """Taps: the post code in while idle, held taps_hold word clocks up to the release."""
        if self.idle[-1][1] != 1 or self.loaded is not None:
            raise BenchError(f"{name}: the post code is loaded once in idle, after enable low")
        if self.time - self.cleared < self.off_hold * WORD_UI * UI - 1e-15:
            raise BenchError(f"{name}: the load comes under {self.off_hold} word clocks after enable low")
        start = self.time
        self._codes({"tap": post})
        self.loaded = start
        self._phase(name, start, bits, self.taps_hold * WORD_UI)

    def data(self, name, codes, pattern):
        """Codes stepped now (with the release, if idle), then pattern."""
        start = self.time
        if self.idle[-1][1] == 1:
            if self.loaded is None or start - self.loaded < self.taps_hold * WORD_UI * UI - 1e-15:
                raise BenchError(f"{name}: a release needs the post code loaded {self.taps_hold} word clocks ahead")
            self.idle.append((start, 0))
        self._codes(codes)
        self.bits += list(pattern)
        self.phases.append((name, start, self.time))

    @property
    def stop(self):
        return self.time

    def data_events(self, delay_bits=0):
        """Events of main (post with delay_bits = 1): bit n holds from n UI on."""
        bits = [0] * delay_bits + self.bits + [0] * 2
        return [(0.0, bits[0])] + [(index * UI, bit) for index, bit in enumerate(bits) if index]

    def phase_at(self, time):
        for name, start, stop in self.phases:
            if start <= time < stop:
                return name
        return self.phases[-1][0]


def post_codes(post, low_limit):
    """Codes of one post code's part of the data run; low_limit is the pair measured at that post code."""
    mod = clamp_code(post)
    return {"post": post, "clamp": {"mod": mod, "bias": bias_code(mod)}, "low_limit": dict(low_limit),
            "largest": largest_bias_codes(post_code=post), "largest_default": largest_bias_codes([TARGET_MAX], post)}


def data_schedule(parts, taps_hold=TAPS_HOLD, off_hold=OFF_HOLD):
    """Reset, then for each post code every release, a register write and back in data and every
    return to idle: three with enable low (post back to 0) and one as after a fault (post kept).
    The first post code also takes a write of the second in data and back."""
    schedule = Schedule(taps_hold, off_hold)
    off = off_hold * WORD_UI
    schedule.hold_idle("reset", RESET_UI, [])
    schedule.hold_idle(f"idle, bias {parts[0]['largest_default'][1]} requested", max(IDLE_UI, off))
    for index, codes in enumerate(parts):
        post, clamp, low_limit = codes["post"], codes["clamp"], codes["low_limit"]
        label = f"post {post}"
        if index:
            schedule.clear_post(f"{label}: enable low in idle, post 0", off)
        mod, bias, _ = codes["largest_default"]
        schedule.load_post(f"{label} loaded in idle", post)
        schedule.data(f"{label}: data at mod {mod} bias {bias}", {"mod": mod, "bias": bias}, PATTERN)
        schedule.hold_idle(f"{label}: idle, post 0", off)
        schedule.load_post(f"{label} loaded in idle", post)
        schedule.data(f"{label}: data at the clamp, mod {clamp['mod']} bias {clamp['bias']}", clamp, PATTERN)
        schedule.data(f"{label}: register write in data, mod {mod} bias {bias}", {"mod": mod, "bias": bias},
                      STEP_PATTERN)
        schedule.data(f"{label}: register write back, mod {clamp['mod']} bias {clamp['bias']}", clamp, STEP_PATTERN)
        if index == 0 and len(parts) > 1:
            other = parts[1]
            schedule.data(f"{label}: register write in data, post {other['post']}, mod {other['clamp']['mod']} bias"
                          f" {other['clamp']['bias']}", {**other["clamp"], "tap": other["post"]}, STEP_PATTERN)
            schedule.data(f"{label}: register write back, post {post}, mod {clamp['mod']} bias {clamp['bias']}",
                          {**clamp, "tap": post}, STEP_PATTERN)
        schedule.hold_idle(f"{label}: idle, post kept", FAULT_HOLD * WORD_UI, keep_post=True)
        schedule.clear_post(f"{label}: enable low in idle, post 0", off)
        schedule.load_post(f"{label} loaded in idle", post)
        schedule.data(f"{label}: data at the laser low-level limit, mod {low_limit['mod']} bias {low_limit['bias']}",
                      low_limit, PATTERN)
        schedule.hold_idle(f"{label}: idle, post 0", off)
        schedule.load_post(f"{label} loaded in idle", post)
        mod, bias, _ = codes["largest"]
        schedule.data(f"{label}: data at the largest bias code, mod {mod} bias {bias}", {"mod": mod, "bias": bias},
                      STEP_PATTERN + [0] * 12)
        last = index == len(parts) - 1
        schedule.hold_idle(f"{label}: idle, post {'0' if last else 'kept'}",
                           TAIL_UI if last else FAULT_HOLD * WORD_UI, keep_post=not last)
    return schedule


class PowerSchedule:
    """Supply ramps of the given orders one after the other, reset held throughout."""

    def __init__(self, orders, forbidden=False):
        for label, up, down in orders:
            if power_rule_holds(up, down) == forbidden:
                raise BenchError(f"{label}: the order {'keeps' if forbidden else 'breaks'} the power-up rule")
        self.phases = []
        self.levels = {name: [(0.0, 0)] for name in SUPPLY_NAMES}
        time = POWER_HOLD
        for label, up, down in orders:
            for direction, names in (("up", up), ("down", down)):
                for name in names:
                    level = 1 if direction == "up" else 0
                    self.levels[name].append((time, 1 - level))
                    self.levels[name].append((time + POWER_RAMP, level))
                    self.phases.append((f"{label}: {SUPPLY_NAMES[name]} {direction}", time,
                                        time + POWER_RAMP + POWER_HOLD))
                    time += POWER_RAMP + POWER_HOLD
        self.stop = time

    def pwl(self, name, full):
        return "PWL(" + " ".join(f"{time:.9g} {full if level else 0}" for time, level in self.levels[name]) + ")"

    def phase_at(self, time):
        for name, start, stop in self.phases:
            if start <= time < stop:
                return name
        return "all supplies down" if time >= self.phases[-1][2] else "before the first ramp"


def source_lines(schedule):
    lines = ["* data from the main and post muxes, post one UI behind"]
    for node, delay, invert in (("main", 0, False), ("mainb", 0, True), ("post", 1, False), ("postb", 1, True)):
        events = [(time, 1 - bit if invert else bit) for time, bit in schedule.data_events(delay)]
        lines += [f"Vdata_{node} {node}_source 0 {steps_pwl(events, EDGE)}",
                  f"Rdata_{node} {node}_source {node} {SOURCE_OHMS}"]
    lines += ["", "* idle and codes from logic outputs"]
    lines += [f"Vidle idle_source 0 {steps_pwl(schedule.idle, EDGE)}", f"Ridle idle_source idle {TIE_OHMS}"]
    for name, events in schedule.codes.items():
        for bit in range(CODE_WIDTHS[name]):
            levels = [(time, (value >> bit) & 1) for time, value in events]
            lines += [f"Vcode_{name}{bit} {name}{bit}_source 0 {steps_pwl(levels, CODE_EDGE)}",
                      f"Rcode_{name}{bit} {name}{bit}_source {name}{bit} {TIE_OHMS}"]
    return lines


def power_source_lines(schedule):
    """Supplies and iref ramped, and every logic output in reset, which follows VDD."""
    lines = ["* supplies and reference current, ramped",
             f"Vvdd vdd 0 {schedule.pwl('vdd', '{vdd}')}",
             f"Vvanode vanode 0 {schedule.pwl('vanode', '{vanode}')}",
             f"Iiref 0 iref {schedule.pwl('iref', f'{IREF_A:g}')}", "",
             "* data held low, idle and the reset codes from logic outputs on VDD"]
    for node, high in (("main", False), ("mainb", True), ("post", False), ("postb", True)):
        lines.append(f"Rdata_{node} {'vdd' if high else 0} {node} {SOURCE_OHMS}")
    lines.append(f"Ridle vdd idle {TIE_OHMS}")
    for name, width in CODE_WIDTHS.items():
        value = IDLE_CODES.get(name, 0)
        for bit in range(width):
            lines.append(f"Rcode_{name}{bit} {'vdd' if (value >> bit) & 1 else 0} {name}{bit} {TIE_OHMS}")
    return lines


STEADY_SUPPLIES = ["* supplies and reference current",
                   "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", f"Iiref 0 iref {IREF_A:g}"]


def deck_text(setup, sources, analysis, saves=(), control=(), options=simulate.SOLVER_SETTINGS[0],
              supplies=STEADY_SUPPLIES, netlist=None, seed=None, nodeset=()):
    ports = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
             " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")
    lines = ["pavdrive output stage, reset to data", ""]
    if seed is not None:
        # ngspice keeps the first seed that it reads, so this one goes ahead of the header's.
        lines.append(f".options seed={seed}")
    lines += [f".include {setup.header}", f".include {netlist or setup.netlist}",
              f".include {ROOT / 'lane' / 'outstage.sp'}", f".include {ROOT / 'benches' / 'farend.sp'}",
              f".param wire_scale={setup.wire_scale}", f".options {options}", ""]
    lines += list(supplies) + [""]
    lines += sources + ["", "* output stage and far end", f"xout {ports} outstage", "xfe pada padb vanode farend", ""]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [f".nodeset v({node})={volts:.9g}" for node, volts in nodeset]
    lines += [analysis, *control, ".end", ""]
    return "\n".join(lines)


def calibrate(setup, posts):
    """Laser low level with every bit low over the calibration points of each post code, in mA.

    Returns {post: {(mod, bias): mA}}, the steady states and the CPU seconds.
    """
    points = [(post, *point) for post in posts for point in calibration_points(clamp_code(post))]
    sources = static_sources()
    control = [".control"]
    for index, (post, mod, bias) in enumerate(points):
        control += alter_codes(setup, {"tap": post, "mod": mod, "bias": bias})
        control += ["op", f"let point{index} = {JUNCTION}", f"echo calibration {index} $&point{index}",
                    f"print all > calibration{index}.txt"]
    control.append(".endc")
    deck = setup.folder / "calibration.sp"
    for index in range(len(points)):
        (setup.folder / f"calibration{index}.txt").unlink(missing_ok=True)
    text, cpu = simulate.run_settings(deck, lambda options: deck_text(setup, sources, "", control=control,
                                                                      options=options), label="calibration",
                                      settings=SETTINGS)
    found = dict(re.findall(r"(?m)^calibration (\d+) (\S+)\s*$", text))
    if len(found) != len(points):
        raise BenchError(f"the calibration printed {len(found)} of {len(points)} points, see {deck.with_suffix('.log')}")
    levels = {post: {} for post in posts}
    for index, (post, mod, bias) in enumerate(points):
        value = float(found[str(index)]) * 1e3
        if not math.isfinite(value):
            raise BenchError(f"calibration point {(post, mod, bias)} is not a number")
        levels[post][(mod, bias)] = value
    from pavdrive.measure import stress

    # The calibration points are steady data states too, every bit low at the clamp.
    devices = stress.devices_from_netlist([deck], ["xout"])
    steady = [(f"steady data at post {post}, every bit 0, mod {mod} bias {bias}",
               worst_static(read_printed(setup.folder / f"calibration{index}.txt"), devices, f"point {index}"))
              for index, (post, mod, bias) in enumerate(points)]
    return levels, steady, cpu


def read_printed(path):
    """Node voltages that ngspice's print all wrote to a file."""
    if not path.is_file():
        raise BenchError(f"ngspice printed no operating point to {path}")
    volts = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2:
            raise BenchError(f"{path}: cannot read the line {line!r}")
        volts[words[0].strip().lower()] = float(words[1])
    return volts


def static_sources():
    """Every driven port as a static source, for operating points set by alter."""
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
    return sources


def steady_states(parts):
    """(name, post, mod, bias, bit) of the steady data states beyond the calibration's: a run of equal
    bits that never ends, at the lowest modulation code, whose bleed under the off cascode is the least."""
    states = []
    for codes in parts:
        post, (mod, bias) = codes["post"], codes["largest"][:2]
        states += [(f"steady data at post {post}, every bit {bit}, mod {mod} bias {bias}", post, mod, bias, bit)
                   for bit in (0, 1)]
    return states


def steady_stress(setup, states, netlist=None, seed=None):
    """Worst pair of each steady data state, from operating points: [(name, StressResult)], CPU s."""
    from pavdrive.measure import stress

    control = [".control"]
    for index, (_, post, mod, bias, bit) in enumerate(states):
        control += alter_codes(setup, {"tap": post, "mod": mod, "bias": bias})
        for node, level in (("main", bit), ("mainb", 1 - bit), ("post", bit), ("postb", 1 - bit)):
            control.append(f"alter vdata_{node} dc = {setup.vdd * level:g}")
        # ngspice's own warnings land in the log between the printed lines, so each goes to a file.
        control += ["op", f"print all > steady{index}.txt"]
    control.append(".endc")
    deck = setup.folder / "steady.sp"
    for index in range(len(states)):
        (setup.folder / f"steady{index}.txt").unlink(missing_ok=True)
    text, cpu = simulate.run_settings(deck, lambda options: deck_text(
        setup, static_sources(), "", control=control, options=options, netlist=netlist, seed=seed), label="steady",
        settings=SETTINGS)
    devices = stress.devices_from_netlist([deck], ["xout"])
    results = []
    for index, (name, *_) in enumerate(states):
        volts = read_printed(setup.folder / f"steady{index}.txt")
        results.append((name, worst_static(volts, devices, f"state {index}")))
    return results, cpu


def worst_static(volts, devices, label):
    """Largest |Vds|, |Vgs| or |Vgd| of the devices at one set of node voltages."""
    from pavdrive.measure.stress import StressResult

    def level(net):
        if net == "0":
            return 0.0
        if net not in volts or not math.isfinite(volts[net]):
            raise BenchError(f"{label}: no voltage of node {net}")
        return volts[net]

    worst = None
    for device in devices:
        drain, gate, source = (level(net) for net in (device.drain, device.gate, device.source))
        for pair, value in (("vds", drain - source), ("vgs", gate - source), ("vgd", gate - drain)):
            if worst is None or abs(value) > worst.max_v:
                worst = StressResult(abs(value), device.name, pair, 0.0)
    return worst


def pad_window(time, schedule, pads):
    lines = []
    for label, volts in pads:
        for word, index in (("lowest", int(volts.argmin())), ("highest", int(volts.argmax()))):
            lines.append(f"information: pad {label} {word} {volts[index]:.4f} V at {time[index] * 1e9:.4f} ns"
                         f" ({schedule.phase_at(time[index])})")
    return lines


def phase_figures(time, schedule, junction, replica, pada, padb, unit=1e-9, unit_name="ns"):
    lines = []
    for name, start, stop in schedule.phases:
        window = (time >= start) & (time < stop)
        if not window.any():
            continue
        lines.append(f"information: {name} {start / unit:.3f} to {stop / unit:.3f} {unit_name}, laser"
                     f" {junction[window].min() * 1e3:.3f} to {junction[window].max() * 1e3:.3f} mA, replica"
                     f" {replica[window].min() * 1e3:.3f} to {replica[window].max() * 1e3:.3f} mA, pad A"
                     f" {pada[window].min():.4f} to {pada[window].max():.4f} V, pad B"
                     f" {padb[window].min():.4f} to {padb[window].max():.4f} V")
    return lines


def phase_stress(raw, devices, schedule):
    """Worst pair in each phase, as information lines."""
    from pavdrive.measure import raw as measure_raw, stress

    lines = []
    for name, start, stop in schedule.phases:
        window = (raw.time >= start) & (raw.time < stop)
        if window.sum() > 1:
            part = measure_raw.Raw(raw.path, raw.title, raw.names, raw.data[window].copy())
            worst = stress.scan(part, devices)
            lines.append(f"information: {name}: worst {worst.max_v:.4f} V on {worst.device} ({worst.pair})")
    return lines


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--vanode", type=float, help="anode rail, V (default: the corner's)")
    parser.add_argument("--temp", type=float, help="temperature, C (default: the corner's)")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step of the data run, s")
    parser.add_argument("--power-step", type=float, default=POWER_STEP, help="largest time step of the power run, s")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1, help="wire loads estimated or doubled")
    parser.add_argument("--seeds", type=int, default=0,
                        help="threshold mismatch over the first N fixed seeds (default none)")
    parser.add_argument("--taps-hold", type=int, default=TAPS_HOLD,
                        help=f"word clocks from the post code's load to the release, at least {TAPS_HOLD}")
    parser.add_argument("--off-hold", type=int, default=OFF_HOLD,
                        help=f"word clocks at post 0 from enable low to the post code's load, at least {OFF_HOLD}")
    parser.add_argument("--forbidden", action="store_true",
                        help="run the supply orders that break the power-up rule instead, as information")
    return parser.parse_args()


def power_attempts(step):
    """Solver settings of the power run, each with its analysis.

    As the laser's diode turns off at the fall of VANODE, steps of 50 ns ended in a time step too
    small under every solver setting (typical, 0 C), where 20 ns and 10 ns converged, so the later
    attempts also shorten the largest step.
    """
    return [(options, step / factor) for options, factor in zip(TRANSIENT_SETTINGS, (1, 2, 4))]


def reset_hold_end(schedule, label):
    """End of the hold after VANODE up in one order, where every supply is up and reset held."""
    ends = [stop for name, _, stop in schedule.phases if name == f"{label}: VANODE up"]
    if len(ends) != 1:
        raise BenchError(f"the supply schedule has no single hold after VANODE up in {label!r}")
    return ends[0]


def reset_nodeset(raw, schedule):
    """Node voltages at the end of the first hold with every supply up and reset held.

    That is the data run's first state, so they serve as its operating point's starting guess,
    which otherwise takes about 2,700 Newton iterations of gmin stepping.
    """
    end = reset_hold_end(schedule, POWER_ORDERS[0][0])
    index = int((raw.time <= end).nonzero()[0][-1])
    nodes = []
    for name in raw.names:
        if name.startswith("v(") and name.endswith(")"):
            volts = float(raw.vector(name)[index])
            if not math.isfinite(volts):
                raise BenchError(f"the power run's {name} is not a number at {raw.time[index]:.4g} s")
            nodes.append((name[2:-1], volts))
    if not nodes:
        raise BenchError("the power run saved no node voltage")
    return nodes


def reset_drift(power, schedule, data):
    """Largest distance of the power run's held reset state from the data run's operating point.

    Both orders end their VANODE ramp in the state that the data run starts in, so over the last
    RESET_WINDOW of each of those holds every node must sit at the data run's first point.
    Returns (volts, node, time).
    """
    worst = None
    for label, *_ in POWER_ORDERS:
        end = reset_hold_end(schedule, label)
        window = (power.time >= end - RESET_WINDOW - 1e-15) & (power.time <= end + 1e-15)
        if window.sum() < 2:
            raise BenchError(f"the power run has fewer than two points in the last {RESET_WINDOW * 1e9:g} ns"
                             f" of the reset hold in {label!r}")
        for name in power.names:
            if not name.startswith("v("):
                continue
            if name not in data:
                raise BenchError(f"the data run saved no {name}")
            start = float(data.vector(name)[0])
            gaps = abs(power.vector(name)[window] - start)
            if not (math.isfinite(start) and math.isfinite(float(gaps.max()))):
                raise BenchError(f"{name} is not a number in the reset hold of {label!r} or at the data run's start")
            place = int(gaps.argmax())
            if worst is None or gaps[place] > worst[0]:
                worst = (float(gaps[place]), name, float(power.time[window][place]))
    if worst is None:
        raise BenchError("the power run saved no node voltage")
    return worst


class Run:
    """One transient deck of the bench: write, run, read and scan."""

    def __init__(self, setup, name, schedule, sources, attempts, supplies, netlist=None, seed=None):
        self.setup, self.name, self.schedule = setup, name, schedule
        self.sources, self.attempts, self.supplies = sources, attempts, supplies
        self.netlist, self.seed = netlist, seed
        self.nodeset = ()
        # Every supply starts at zero, so every node does. An operating point of that state is
        # degenerate: after gmin stepping a tap-select node was left 35 mV over VDD for the
        # whole run at fast, which zero initial conditions avoid.
        self.from_zero = name == "power"

    def text(self, saves, attempt=None):
        options, step = attempt or self.attempts[0]
        analysis = f".tran {min(step, 1e-9):.6g} {self.schedule.stop:.6g} 0 {step:.6g}" + " uic" * self.from_zero
        return deck_text(self.setup, self.sources, analysis, saves, options=options, supplies=self.supplies,
                         netlist=self.netlist, seed=self.seed, nodeset=self.nodeset)

    def go(self, folder):
        from pavdrive.measure import raw as measure_raw, stress

        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{self.name}.sp"
        # The device list needs the deck's own instances, so a first copy is written without saves.
        deck.write_text(self.text([JUNCTION]))
        self.devices = stress.devices_from_netlist([deck], ["xout"])
        saves = [JUNCTION, REPLICA, "v(pada)", "v(padb)"]
        saves += [name for name in stress.vector_names(self.devices) if name not in saves]
        raw_path = folder / f"{self.name}.raw"
        _, self.cpu = simulate.run_settings(deck, lambda attempt: self.text(saves, attempt), raw_path,
                                            f"{self.name} run", self.attempts)
        self.raw = measure_raw.read(raw_path, names=saves)
        if self.raw.time[-1] < self.schedule.stop * 0.999:
            raise BenchError(f"the {self.name} run stopped at {self.raw.time[-1]:.4g} s of {self.schedule.stop:.4g} s")
        self.worst = stress.scan(self.raw, self.devices)
        return self

    def report(self, unit=1e-9, unit_name="ns"):
        raw, schedule = self.raw, self.schedule
        pada, padb = raw.vector("v(pada)"), raw.vector("v(padb)")
        lines = phase_figures(raw.time, schedule, raw.vector(JUNCTION), raw.vector(REPLICA), pada, padb,
                              unit, unit_name)
        lines += phase_stress(raw, self.devices, schedule)
        lines += pad_window(raw.time, schedule, (("A", pada), ("B", padb)))
        lines.append(f"information: {self.name} run worst stress on {self.worst.device} ({self.worst.pair}) at"
                     f" {self.worst.time / unit:.4f} {unit_name} ({schedule.phase_at(self.worst.time)}),"
                     f" {len(self.devices)} FinFETs scanned, {self.cpu:.0f} CPU seconds, {len(raw.time)} time points")
        return lines


def runs_for(setup, args, parts, netlist=None, seed=None):
    """The data run and the power run of one netlist.

    One data run goes through both post codes. Two runs, one for each, cost 94 CPU seconds
    against 92 at fast, VANODE 2.755 V, 0 C with every resistor 15% high, for the same figures.
    """
    schedule = data_schedule(parts, args.taps_hold, args.off_hold)
    data = [Run(setup, "outstage", schedule, source_lines(schedule),
                [(options, args.step) for options in TRANSIENT_SETTINGS], STEADY_SUPPLIES, netlist, seed)]
    orders = FORBIDDEN_ORDERS if args.forbidden else POWER_ORDERS
    power_schedule = PowerSchedule(orders, args.forbidden)
    power = Run(setup, "power", power_schedule, power_source_lines(power_schedule), power_attempts(args.power_step),
                [], netlist, seed)
    return ([] if args.forbidden else data) + [power]


def go_all(runs, folder):
    """The power run first, so that the data run starts from its reset state."""
    power = runs[-1].go(folder)
    for run in runs[:-1]:
        run.nodeset = reset_nodeset(power.raw, power.schedule)
        run.go(folder)
        run.drift = reset_drift(power.raw, power.schedule, run.raw)
        volts, node, time = run.drift
        if volts > RESET_TOLERANCE:
            raise BenchError(f"the power run's held reset state is {volts * 1e3:.2f} mV from the data run's operating"
                             f" point on {node} at {time * 1e6:.4f} us, over {RESET_TOLERANCE * 1e3:g} mV: the"
                             f" supply ramps need a smaller --power-step")
    return runs


def main():
    args = arguments()
    if not args.corner and (args.vanode is not None or args.temp is not None):
        raise BenchError("--vanode and --temp go with --corner")
    if args.seeds < 0 or args.seeds > len(SEEDS):
        raise BenchError(f"--seeds takes 0 to {len(SEEDS)}")
    if args.taps_hold < TAPS_HOLD or args.off_hold < OFF_HOLD:
        raise BenchError(f"the logic holds the post code {TAPS_HOLD} word clocks before a release and spends at"
                         f" least {OFF_HOLD} at post 0 after enable low")
    setup = simulate.setup("outstage", args.corner, args.vanode, args.temp, args.outdir, wire_scale=args.wire_scale)

    print(f"corner {setup.corner}, vdd {setup.vdd:g} V, vanode {setup.vanode:g} V, {setup.temp:g} C,"
          f" wire loads x{setup.wire_scale}, run folder {setup.folder}")
    levels, calibration_steady, calibration_cpu = calibrate(setup, POSTS)
    parts = []
    for post in POSTS:
        clamp = clamp_code(post)
        mod_low, bias_low = low_level_codes(levels[post], clamp)
        codes = post_codes(post, {"mod": mod_low, "bias": bias_low})
        parts.append(codes)
        largest, largest_default = codes["largest"], codes["largest_default"]
        print(f"information: post {post}: clamp mod {clamp} bias {codes['clamp']['bias']}, settled laser low level"
              f" {levels[post][(clamp, 0)]:.3f} mA at bias 0, {levels[post][(clamp, BIAS_PROBE)]:.3f} mA at bias"
              f" {BIAS_PROBE}; largest bias code {largest[1]} at mod {largest[0]} (target {largest[2]}),"
              f" {largest_default[1]} at mod {largest_default[0]} at the default target {largest_default[2]};"
              f" the low-level limit at mod {mod_low} bias {bias_low}")
    print(f"information: each post code loaded {args.taps_hold} word clocks ahead of its release, at least"
          f" {args.off_hold} word clocks after enable low")
    states = steady_states(parts)

    worst = None
    cpu = calibration_cpu
    if args.seeds:
        text, count = mismatch.with_mismatch(setup.netlist.read_text())
        netlist = setup.folder / "netlist_mismatch.spice"
        netlist.write_text(text)
        print(f"information: delvtrand on {count} FinFET cards, {mismatch.sigma_mv_per_fin():g} mV per fin")
        results = []
        for seed in list(SEEDS)[:args.seeds]:
            folder = setup.folder / f"seed{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            runs = go_all(runs_for(setup, args, parts, netlist, seed), folder)
            steady, steady_cpu = steady_stress(dataclasses.replace(setup, folder=folder), states, netlist, seed)
            cpu += sum(run.cpu for run in runs) + steady_cpu
            found = [(run.worst.max_v, run.worst, f"{run.worst.time * 1e9:.4f} ns of the {run.name} run"
                      f" ({run.schedule.phase_at(run.worst.time)})") for run in runs]
            found += [(result.max_v, result, name) for name, result in steady]
            value, top, where = max(found, key=lambda item: item[0])
            results.append((value, seed))
            print(f"information: seed {seed}, worst {value:.4f} V on {top.device} ({top.pair}) at {where}")
        if len({value for value, _ in results}) == 1:
            raise BenchError("every seed gave the same stress, so the mismatch did not act")
        worst, worst_seed = max(results)
        print(f"information: {cpu:.0f} CPU seconds")
        print(f"seeds = {len(results)}")
        print(f"sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
        print(f"worst_seed = {worst_seed}")
        print(f"stress_max_v = {worst:.4f}")
        return

    runs = go_all(runs_for(setup, args, parts), setup.folder)
    for run in runs:
        scale = (1e-6, "us") if run.name == "power" else (1e-9, "ns")
        for line in run.report(*scale):
            print(line)
        cpu += run.cpu
    if args.forbidden:
        print(f"information: {cpu:.0f} CPU seconds in all")
        print(f"information: stress over the forbidden orders {runs[-1].worst.max_v:.4f} V")
        return
    volts, node, time = runs[0].drift
    print(f"information: power run's held reset state within {volts * 1e3:.3f} mV of the data run's operating"
          f" point ({node} at {time * 1e6:.4f} us)")
    steady, steady_cpu = steady_stress(setup, states)
    steady = calibration_steady + steady
    for name, result in steady:
        print(f"information: {name}: worst {result.max_v:.4f} V on {result.device} ({result.pair})")
    cpu += steady_cpu
    costs = {"calibration": calibration_cpu, **{f"{run.name} run": run.cpu for run in runs}, "steady": steady_cpu}
    print("information: CPU seconds, " + ", ".join(f"{name} {value:.1f}" for name, value in costs.items()))
    print(f"information: {cpu:.0f} CPU seconds in all")
    print(f"stress_powerup_v = {runs[-1].worst.max_v:.4f}")
    print(f"stress_max_v = {max([run.worst.max_v for run in runs] + [result.max_v for _, result in steady]):.4f}")


if __name__ == "__main__":
    run_main(main, "outstage bench")
