#!/usr/bin/env python3
"""FinFET stress of one kit sequential cell, driven and loaded by kit inverters, at one corner."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import kitcell  # noqa: E402
from pavdrive import kit, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.corners import CORNERS  # noqa: E402
from pavdrive.measure import raw as measure_raw, stress  # noqa: E402

SUFFIX = re.compile(r"_ASAP7_75t_(R|L|SL)$")

# Pins by role, as the kit's sequential cells name them
SUPPLIES = ("VSS", "VDD")
CLOCK = "CLK"
DATA = ("D", "ENA")
SCAN_ENABLE = "SE"
SCAN_IN = "SI"
ACTIVE_LOW = ("RESETN", "SETN")
OUTPUTS = ("Q", "QN", "GCLK")
INVERTED_OUTPUTS = ("QN",)
# The value each async pin forces on a plain (not inverted) output while it is low
FORCES = {"RESETN": 0, "SETN": 1}

# Data clocked through the cell: both values, runs of one and two cycles of each. The data pin
# changes once a cycle, at the cycle's phase in PHASES (fractions of a period after the clock
# rise), so that each phase sees a rise and a fall: a change early and late in the high and in the
# low half of the clock.
FUNCTIONAL = (0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1)
PHASES = (0.25, 0.9, 0.75, 0.4)
# Scan cycles of --exercise: SE high, SI and D opposite, so the output shows which one it took
SCAN_SI = (1, 0, 0, 1)
# Async pins of --exercise: low from this phase to the next in their cycle
PULSE = (0.25, 0.6)
# An output sample counts as a level below 25% or above 75% of the supply
LOW_FRACTION = 0.25
HIGH_FRACTION = 0.75
# Samples are taken just before a clock edge, at least this long (in periods) after an input change
SAMPLE_PHASES = (0.45, 0.95)
SETTLE_PERIODS = 0.15
# No input changes closer than this (in periods) to a clock edge
EDGE_KEEPOUT = 0.05
# Kinds of cell, from the name: what the clock does to the stored value
KINDS = (("DFFASRH", "rise"), ("SDFH", "rise"), ("DFFH", "rise"), ("SDFL", "fall"), ("DFFL", "fall"),
         ("DHL", "latch_high"), ("DLL", "latch_low"), ("ICG", "gate"))

DEFAULT_PERIOD = 500e-12
SOURCE_OHMS = 100
EDGE = 15e-12
STEP = 1e-12


# Cell and pins

def library_of(cell):
    """Flavour (R, L or SL) and kit netlist of a cell, from its name."""
    match = SUFFIX.search(cell)
    if not match:
        raise BenchError(f"{cell} is not named as an ASAP7 7.5-track cell (..._ASAP7_75t_R, _L or _SL)")
    return match[1], kit.cell_netlist(match[1])


def cell_pins(text, cell):
    """Pins of CELL in the order of its .subckt line in the netlist text."""
    try:
        logical = kitcell.logical_lines(text)
    except kitcell.KitCellError as error:
        raise BenchError(str(error)) from None
    lines = [line for line in logical
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(lines) != 1:
        raise BenchError(f"{cell} has {len(lines)} .subckt lines in its netlist, not one")
    pins = [word for word in lines[0].split()[2:] if "=" not in word and word.lower() != "params:"]
    if not pins:
        raise BenchError(f"{cell} has no pins")
    return pins


@dataclass
class Roles:
    data: str
    outputs: list
    scan_enable: str = None
    scan_in: str = None
    active_low: list = field(default_factory=list)


def pin_roles(cell, pins):
    """Role of every pin; a pin the bench cannot drive stops it."""
    upper = [pin.upper() for pin in pins]
    if len(set(upper)) != len(upper):
        raise BenchError(f"{cell} names a pin twice: {' '.join(pins)}")
    if pins != upper:
        raise BenchError(f"{cell} has pins in lower case, which the bench does not know: {' '.join(pins)}")
    known = set(SUPPLIES) | {CLOCK, SCAN_ENABLE, SCAN_IN} | set(DATA) | set(ACTIVE_LOW) | set(OUTPUTS)
    unknown = [pin for pin in pins if pin not in known]
    if unknown:
        raise BenchError(f"{cell} has pins the bench cannot drive: {' '.join(unknown)}")
    for needed in SUPPLIES + (CLOCK,):
        if needed not in pins:
            raise BenchError(f"{cell} has no {needed} pin")
    data = [pin for pin in pins if pin in DATA]
    if len(data) != 1:
        raise BenchError(f"{cell} has {len(data)} data pins (D or ENA), not one")
    outputs = [pin for pin in pins if pin in OUTPUTS]
    if not outputs:
        raise BenchError(f"{cell} has no output (Q, QN or GCLK)")
    if SCAN_IN in pins and SCAN_ENABLE not in pins:
        raise BenchError(f"{cell} has a scan input but no scan enable")
    return Roles(data[0], outputs, SCAN_ENABLE if SCAN_ENABLE in pins else None,
                 SCAN_IN if SCAN_IN in pins else None, [pin for pin in pins if pin in ACTIVE_LOW])


def cell_kind(cell):
    """What the clock does in CELL, from its name: rise or fall (edge flops), latch_high or
    latch_low (latches open while CLK is high or low), gate (clock gate)."""
    base = SUFFIX.sub("", cell)
    for prefix, kind in KINDS:
        if base.startswith(prefix):
            return kind
    raise BenchError(f"{cell} is no kind of sequential cell that the bench knows (flop, latch, clock gate)")


# Stimulus

@dataclass
class Plan:
    """Input levels over time, with the clock they are timed against.

    changes[pin] lists (time, level) with the level at t = 0 first; tied[pin] is a pin's fixed
    level. The clock rises at first_rise + k period for k below cycles and falls half a period
    later; samples are the moments at which the outputs are checked, one a cycle.
    """
    changes: dict
    tied: dict
    first_rise: float
    period: float
    cycles: int
    samples: list = field(default_factory=list)

    @property
    def stop(self):
        return self.first_rise + self.cycles * self.period

    def level(self, pin, moment):
        if pin in self.tied:
            return self.tied[pin]
        value = None
        for when, level in self.changes[pin]:
            if when > moment:
                break
            value = level
        return value

    def clock_high(self, moment):
        if moment < self.first_rise:
            return False
        return (moment - self.first_rise) % self.period < self.period / 2


def plan_for(roles, period, first_rise, exercise=False, phases=PHASES):
    """Input levels cycle by cycle: the data pin toggling at the cycles' phases, the scan and
    async pins tied inactive or, with exercise, toggled and pulsed after the data cycles."""
    data = list(FUNCTIONAL)
    scan_enable = [0] * len(data)
    scan_in = [0] * len(data)
    pulses = []
    if exercise and roles.scan_enable:
        scan_in = [1 - bit for bit in data] + list(SCAN_SI)
        data += [1 - bit for bit in SCAN_SI]
        scan_enable += [1] * len(SCAN_SI)
    if exercise:
        # each async pin low in the middle of three cycles of the data it overrides
        for pin in roles.active_low:
            value = FORCES[pin]
            pulses.append((pin, len(data) + 1))
            data += [1 - value] * 3
            scan_enable += [0] * 3
            scan_in += [value] * 3
    cycles = len(data)

    def changes_of(levels):
        changes = [(0.0, levels[0])]
        for cycle in range(1, cycles):
            if levels[cycle] != levels[cycle - 1]:
                phase = phases[cycle % len(phases)]
                changes.append((first_rise + (cycle + phase) * period, levels[cycle]))
        return changes

    changes = {roles.data: changes_of(data)}
    tied = {}
    for pin, levels, idle in ((roles.scan_enable, scan_enable, 0), (roles.scan_in, scan_in, 0)):
        if pin:
            if exercise:
                changes[pin] = changes_of(levels)
            else:
                tied[pin] = idle
    for pin in roles.active_low:
        if exercise:
            cycle = next(start for name, start in pulses if name == pin)
            changes[pin] = [(0.0, 1), (first_rise + (cycle + PULSE[0]) * period, 0),
                            (first_rise + (cycle + PULSE[1]) * period, 1)]
        else:
            tied[pin] = 1
    plan = Plan(changes, tied, first_rise, period, cycles)
    check_timing(plan)
    plan.samples = sample_moments(plan)
    return plan


def check_timing(plan):
    """No input may change within EDGE_KEEPOUT of a clock edge, or the expected outputs are guesses."""
    half = plan.period / 2
    for pin, changes in plan.changes.items():
        for when, _ in changes[1:]:
            offset = (when - plan.first_rise) % half
            if min(offset, half - offset) < EDGE_KEEPOUT * plan.period:
                raise BenchError(f"{pin} changes at {when:.4g} s, too near a clock edge")
            if when >= plan.stop:
                raise BenchError(f"{pin} changes at {when:.4g} s, after the run")


def sample_moments(plan):
    """One moment a cycle, just before a clock edge and settled after the last input change."""
    changes = sorted(when for pin_changes in plan.changes.values() for when, _ in pin_changes[1:])
    moments = []
    for cycle in range(plan.cycles):
        best = None
        for phase in SAMPLE_PHASES:
            moment = plan.first_rise + (cycle + phase) * plan.period
            before = [when for when in changes if when <= moment]
            settled = moment - before[-1] if before else moment
            if best is None or settled > best[0]:
                best = (settled, moment)
        if best[0] < SETTLE_PERIODS * plan.period:
            raise BenchError(f"cycle {cycle} has no moment settled after its input changes")
        moments.append(best[1])
    return moments


def selected(plan, roles, moment):
    """The value the cell takes in at a moment: SI under scan enable, 1 for a clock gate's test
    enable, else the data pin."""
    if roles.scan_enable and plan.level(roles.scan_enable, moment):
        return plan.level(roles.scan_in, moment) if roles.scan_in else 1
    return plan.level(roles.data, moment)


def forced(plan, roles, moment):
    """The value an async pin holds a plain output at, or None; two at once are not planned."""
    low = [pin for pin in roles.active_low if plan.level(pin, moment) == 0]
    if len(low) > 1:
        raise BenchError(f"{' and '.join(low)} are low together at {moment:.4g} s")
    return FORCES[low[0]] if low else None


def expected_output(kind, plan, roles, moment):
    """Level of a plain (not inverted) output at a moment by the cell's kind, or None if unknown."""
    if kind not in dict(KINDS).values():
        raise BenchError(f"unknown kind of cell {kind!r}")
    events = []
    for cycle in range(plan.cycles):
        rise = plan.first_rise + cycle * plan.period
        events += [(rise, "rise"), (rise + plan.period / 2, "fall")]
    for pin in roles.active_low:
        events += [(when, "async") for when, _ in plan.changes.get(pin, [])[1:]]
    captures = {"rise": "rise", "fall": "fall", "latch_high": "fall", "latch_low": "rise", "gate": "rise"}
    state = None
    for when, what in sorted(events):
        if when > moment:
            break
        value = forced(plan, roles, when)
        if value is not None:
            state = value
        elif what == captures[kind]:
            state = selected(plan, roles, when)
    value = forced(plan, roles, moment)
    if value is not None:
        return value
    high = plan.clock_high(moment)
    if (kind == "latch_high" and high) or (kind == "latch_low" and not high):
        return selected(plan, roles, moment)
    if kind == "gate":
        return state if high else 0
    return state


def check_outputs(kind, plan, roles, pin, got):
    """Compare an output's sampled levels with the expected ones; a mismatch stops the bench."""
    if len(got) != len(plan.samples):
        raise BenchError(f"{len(got)} samples for {len(plan.samples)} moments")
    wrong = []
    checked = 0
    for moment, seen in zip(plan.samples, got):
        want = expected_output(kind, plan, roles, moment)
        if want is None:
            continue
        if pin in INVERTED_OUTPUTS:
            want = 1 - want
        checked += 1
        if seen != want:
            wrong.append(f"{moment * 1e9:.3f} ns: {seen} for {want}")
    if wrong:
        raise BenchError(f"output {pin} does not follow the inputs as a {kind} cell: {'; '.join(wrong)}")
    if checked < len(plan.samples) // 2:
        raise BenchError(f"only {checked} of {len(plan.samples)} samples of {pin} could be checked")
    return checked


def sampled_levels(time, wave, moments, vdd):
    """Logic level of a waveform at each moment: 0, 1, or None between 25% and 75% of VDD."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BenchError("a waveform and its time axis differ in length or are empty")
    if not np.all(np.diff(time) >= 0):
        raise BenchError("the time axis goes backwards")
    if not np.all(np.isfinite(wave)):
        raise BenchError("a waveform holds NaN or infinity")
    if vdd <= 0:
        raise BenchError(f"the supply must be positive, not {vdd}")
    levels = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise BenchError(f"a sample at {moment:.4g} s lies outside the run")
        volts = float(np.interp(moment, time, wave))
        levels.append(0 if volts < LOW_FRACTION * vdd else 1 if volts > HIGH_FRACTION * vdd else None)
    return levels


def transition_times(time, wave, low, high):
    """Mean 10-90 rise and 90-10 fall times of a waveform between the levels low and high, s.

    A transition counts from its last crossing of the first level to its crossing of the other.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise BenchError("a waveform and its time axis differ in length or are empty")
    if not low < high:
        raise BenchError("the low level must lie below the high level")
    if not np.all(np.isfinite(wave)):
        raise BenchError("a waveform holds NaN or infinity")

    def crossings(level, rising):
        above = wave > level
        places = np.flatnonzero(above[1:] != above[:-1])
        places = places[above[places + 1] == rising]
        fraction = (level - wave[places]) / (wave[places + 1] - wave[places])
        return time[places] + fraction * (time[places + 1] - time[places])

    result = []
    for rising in (True, False):
        starts = crossings(low if rising else high, rising)
        ends = crossings(high if rising else low, rising)
        spans = []
        for end in ends:
            before = starts[starts <= end]
            if before.size:
                spans.append(end - before[-1])
        if not spans:
            raise BenchError(f"the waveform has no whole {'rise' if rising else 'fall'}")
        result.append(float(np.mean(spans)))
    return tuple(result)


# Deck

def pwl_text(changes, edge, high, invert=False):
    """PWL(...) of a source holding each (time, level) of changes from its time on; the level at
    t = 0 comes first, and each change is a ramp of length edge centred on its time."""
    if not changes or changes[0][0] != 0:
        raise BenchError("a source's changes must start with its level at t = 0")
    if edge <= 0:
        raise BenchError("a source's edge must be positive")
    points = []
    last = None
    for index, (when, level) in enumerate(changes):
        if level not in (0, 1):
            raise BenchError(f"a source's level must be 0 or 1, not {level!r}")
        volts = high if level != invert else 0
        if index == 0:
            points.append((0.0, volts))
        elif level != last:
            start = when - edge / 2
            if start <= points[-1][0]:
                raise BenchError(f"changes at {when:.4g} s come closer than an edge to the one before")
            points += [(start, points[-1][1]), (when + edge / 2, volts)]
        last = level
    words = [f"{when:.9g} {volts}" for when, volts in points]
    return "PWL(\n" + "\n".join("+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)) + " )"


def clock_source(name, node, first_rise, period, edge, inverted):
    """A 50% clock whose rising 50% point (as the cell sees it) falls at first_rise + k period."""
    if not 0 < edge < period / 2:
        raise BenchError(f"the clock edge {edge:g} s must be positive and shorter than half a period")
    delay = first_rise - edge / 2
    if delay < 0:
        raise BenchError("the first clock rise comes before half an edge")
    width = period / 2 - edge
    low, high = ("{vdd}", 0) if inverted else (0, "{vdd}")
    return f"V{name} {node} 0 PULSE({low} {high} {delay:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})"


def deck_lines(args, cell, roles, plan, pins, driver, files, first_rise, stop):
    period = args.period
    lines = [f"kit sequential cell {cell}, FinFET stress", ""]
    lines += [f".include {path}" for path in files]
    lines += ["", f".param wire_scale={args.wire_scale}", "Vvdd vdd 0 {vdd}", ""]
    wires = []

    # clock: source, its impedance, then clock_stages kit inverters, each driving fanout loads
    stages = args.clock_stages
    lines.append(f"* clock through {stages} kit inverter(s), each with a fanout of {args.fanout}")
    lines.append(clock_source("clk", "clk_source", first_rise, period, args.clock_edge, stages % 2 == 1))
    lines.append(f"Rclk clk_source clk_s0 {args.source_ohms:g}")
    for stage in range(1, stages + 1):
        output = "clk" if stage == stages else f"clk_s{stage}"
        lines.append(f"xclk_drv{stage} 0 vdd clk_s{stage - 1} {output} {driver}")
        wires.append(output)
        if stage < stages:
            for load in range(1, args.fanout):
                lines.append(f"xclk_fan{stage}_{load} 0 vdd clk_s{stage} clk_s{stage}_fan{load} {driver}")
                wires.append(f"clk_s{stage}_fan{load}")
    lines.append("")

    for pin, changes in plan.changes.items():
        # inverted at the source, as the kit inverter inverts it again
        source = pwl_text(changes, args.data_edge, "{vdd}", invert=True)
        lines += [f"V{pin.lower()} {pin.lower()}_source 0 {source}",
                  f"R{pin.lower()} {pin.lower()}_source {pin.lower()}_s0 {args.source_ohms:g}"]
    lines.append("")

    for copy in range(args.fanout):
        nets = {"VSS": "0", "VDD": "vdd", CLOCK: "clk"}
        for pin in plan.changes:
            net = f"{pin.lower()}_{copy}"
            lines.append(f"x{pin.lower()}_drv{copy} 0 vdd {pin.lower()}_s0 {net} {driver}")
            nets[pin] = net
            wires.append(net)
        for pin, level in plan.tied.items():
            nets[pin] = "vdd" if level else "0"
        for pin in roles.outputs:
            net = f"{pin.lower()}_{copy}"
            lines.append(f"x{pin.lower()}_load{copy} 0 vdd {net} {pin.lower()}_{copy}_load {driver}")
            nets[pin] = net
            wires += [net, f"{pin.lower()}_{copy}_load"]
        missing = [pin for pin in pins if pin not in nets]
        if missing:
            raise BenchError(f"{cell}: no net for {' '.join(missing)}")
        lines.append(f"xdut{copy} " + " ".join(nets[pin] for pin in pins) + f" {cell}")
    lines.append("")

    lines.append("* wire loads")
    lines += [f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}" for net in wires]
    lines.append("")
    return lines


def kit_text(args, cell, netlist, driver):
    options = dict(junctions=not args.bare, resistor_floor=args.resistor_floor)
    try:
        # the scale is the cell's alone: its drivers and loads keep the estimate as it is
        text = kitcell.convert(cell, netlist, junction_scale=args.junction_scale,
                               perimeters=not args.areas_only, **options)
        driver_text = kitcell.convert(driver, netlist, **options)
    except kitcell.KitCellError as error:
        raise BenchError(str(error)) from None
    return text, driver_text


# Run

def run(args):
    cell = args.cell
    flavour, netlist = library_of(cell)
    if args.netlist:
        netlist = args.netlist
    driver = f"{args.driver}_ASAP7_75t_{flavour}"
    if args.fanout < 1 or args.clock_stages < 1:
        raise BenchError("fanout and clock stages must be at least 1")
    if not args.source_ohms > 0:
        raise BenchError("the sources' impedance must be positive")
    if args.period <= 4 * max(args.clock_edge, args.data_edge):
        raise BenchError("the period must be more than four source edges")
    values = CORNERS[args.corner]
    vdd = values["vdd"]

    tag = args.tag or f"{cell}_{args.corner}"
    folder = (args.outdir or ROOT / "build" / "kit_flop_stress" / tag).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulate.own_header(args.corner, folder / "header.spice")
    text, driver_text = kit_text(args, cell, netlist, driver)
    (folder / "cell.spice").write_text(text)
    (folder / "driver.spice").write_text(driver_text)
    pins = cell_pins(text, cell)
    roles = pin_roles(cell, pins)
    kind = cell_kind(cell)
    first_rise = args.period / 2
    plan = plan_for(roles, args.period, first_rise, args.exercise, args.phases)
    stop = plan.stop
    files = [folder / "header.spice", folder / "cell.spice", folder / "driver.spice"]
    body = deck_lines(args, cell, roles, plan, pins, driver, files, first_rise, stop)

    deck = folder / "stress.sp"
    deck.write_text("\n".join(body + [".end", ""]))
    cell_tops = [f"xdut{copy}" for copy in range(args.fanout)]
    others = sorted({line.split()[0].lower() for line in body
                     if line.lower().startswith("x") and not line.lower().startswith("xdut")})
    cell_devices = stress.devices_from_netlist([deck], cell_tops)
    other_devices = stress.devices_from_netlist([deck], others)
    watched = ["v(clk)", "v(vdd)"] + [f"v({pin.lower()}_{copy})" for copy in range(args.fanout)
                                      for pin in list(plan.changes) + roles.outputs]
    names = stress.vector_names(cell_devices + other_devices)
    saves = watched + [name for name in names if name not in watched]
    tail = [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    tail += [f".tran {args.step:.6g} {stop:.6g} 0 {args.step:.6g}", ".end", ""]

    def text_for(options):
        return "\n".join(body + [f".options {options}"] + tail)

    raw_path = folder / "stress.raw"
    settings = simulate.SOLVER_SETTINGS if not args.solver else (args.solver,)
    _, cpu = simulate.run_settings(deck, text_for, raw_path, label=f"{cell} run", settings=settings)
    options_used = next(line for line in deck.read_text().splitlines() if line.startswith(".options"))
    raw = measure_raw.read(raw_path, names=saves)
    time = raw.time
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")

    # the cell must work: each output follows the selected input, cycle by cycle
    checked = 0
    for copy in range(args.fanout):
        for pin in roles.outputs:
            got = sampled_levels(time, raw.vector(f"v({pin.lower()}_{copy})"), plan.samples, vdd)
            try:
                checked += check_outputs(kind, plan, roles, pin, got)
            except BenchError as error:
                raise BenchError(f"{cell} (copy {copy}): {error}") from None

    worst = stress.scan(raw, cell_devices)
    whole = stress.scan(raw, cell_devices + other_devices)
    late = measure_raw.Raw(raw.path, raw.title, raw.names, raw.data[time >= first_rise + args.period])
    settled = stress.scan(late, cell_devices)
    device = next(item for item in cell_devices if item.name == worst.device)
    row = int(np.argmin(np.abs(time - worst.time)))

    def volts(net):
        return 0.0 if net in stress.GROUND else float(raw.vector(f"v({net})")[row])

    terminals = {role: (getattr(device, role), volts(getattr(device, role))) for role in ("drain", "gate", "source")}
    rise, fall = transition_times(time[time >= first_rise], raw.vector("v(clk)")[time >= first_rise],
                                  0.1 * vdd, 0.9 * vdd)

    print(f"cell {cell} ({' '.join(pins)}), corner {args.corner} ({values['process']}, {vdd} V, "
          f"{values['temp']} C), {len(cell_devices)} FinFETs in {args.fanout} cop{'y' if args.fanout == 1 else 'ies'}")
    print(f"junction {'areas' if args.areas_only else 'areas and perimeters'} x{args.junction_scale:g}"
          f"{' (bare: none)' if args.bare else ''}, "
          f"clock through {args.clock_stages} {driver} of fanout {args.fanout}, source edges "
          f"{args.clock_edge * 1e12:g} ps (clock) and {args.data_edge * 1e12:g} ps, {args.source_ohms:g} ohm, "
          f"period {args.period * 1e12:g} ps, {plan.cycles} cycles, "
          f"{'set, reset and scan pins exercised' if args.exercise else 'set, reset and scan pins tied inactive'}")
    print(f"information, CLK at the cell: 10-90 rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps; "
          + f"{checked} output samples as a {kind} cell expects")
    print(f"worst: {worst.max_v:.4f} V on {worst.device} ({worst.pair}) at {worst.time * 1e9:.4f} ns; "
          + ", ".join(f"{role} {net} {value:+.4f} V" for role, (net, value) in terminals.items()))
    print(f"information, after the first cycle: {settled.max_v:.4f} V on {settled.device} ({settled.pair});"
          f" drivers and loads included: {whole.max_v:.4f} V on {whole.device} ({whole.pair})")
    # an equals sign would read as a figure
    print(f"information, solver {options_used.replace('=', ' ')}, cpu seconds {cpu:.1f}")
    print(f"kit_cell_stress_v = {worst.max_v:.4f}")

    if args.json:
        result = dict(cell=cell, flavour=flavour, corner=args.corner, junction_scale=args.junction_scale,
                      areas_only=args.areas_only, wire_scale=args.wire_scale, phases=list(args.phases),
                      bare=args.bare, fanout=args.fanout, clock_stages=args.clock_stages,
                      clock_edge_ps=args.clock_edge * 1e12, data_edge_ps=args.data_edge * 1e12,
                      period_ps=args.period * 1e12, cycles=plan.cycles, step_ps=args.step * 1e12,
                      exercise=args.exercise, max_v=worst.max_v, device=worst.device, pair=worst.pair,
                      time_ns=worst.time * 1e9,
                      terminals={role: [net, value] for role, (net, value) in terminals.items()},
                      settled_max_v=settled.max_v, all_max_v=whole.max_v, all_device=whole.device,
                      clk_rise_ps=rise * 1e12, clk_fall_ps=fall * 1e12, kind=kind, checked=checked,
                      options=options_used, cpu_s=cpu)
        args.json.parent.mkdir(parents=True, exist_ok=True)
        partial = args.json.with_name(f".{args.json.name}.partial")
        partial.write_text(json.dumps(result, indent=1) + "\n")
        partial.replace(args.json)


def positive_seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"must be a positive time: {text}")
    return value


def phase_list(text):
    try:
        phases = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None
    if not all(0 < phase < 1 for phase in phases):
        raise argparse.ArgumentTypeError(f"phases lie between 0 and 1: {text}")
    return phases


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell", help="for example DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="fast")
    parser.add_argument("--netlist", type=Path, help="kit netlist (default the one of the cell's suffix)")
    parser.add_argument("--junction-scale", type=float, default=1.0,
                        help="factor on the cell's junction estimate per fin, areas and perimeters")
    parser.add_argument("--areas-only", action="store_true", help="the junction scale leaves the perimeters")
    parser.add_argument("--bare", action="store_true", help="no junction areas, as the kit has it")
    parser.add_argument("--resistor-floor", type=float, help="kit resistors raised to this, ohm")
    parser.add_argument("--driver", default="INVx1", help="kit inverter of the inputs and loads (default INVx1)")
    parser.add_argument("--clock-stages", type=int, default=1, help="kit inverters in the clock path")
    parser.add_argument("--fanout", type=int, default=1,
                        help="loads of each clock inverter: inverters inside the path, cells at CLK")
    parser.add_argument("--clock-edge", type=positive_seconds, default=EDGE, help="clock source edge, s")
    parser.add_argument("--data-edge", type=positive_seconds, default=EDGE, help="other sources' edges, s")
    parser.add_argument("--source-ohms", type=float, default=SOURCE_OHMS, help="sources' impedance, ohm")
    parser.add_argument("--period", type=positive_seconds, default=DEFAULT_PERIOD, help="clock period, s")
    parser.add_argument("--exercise", action="store_true",
                        help="toggle scan enable and scan input and pulse set and reset, after the data cycles")
    parser.add_argument("--phases", type=phase_list, default=PHASES,
                        help="data change points, fractions of a period after the clock rise, taken in "
                             f"turn cycle by cycle (default {','.join(map(str, PHASES))})")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1, help="wire loads as estimated or doubled")
    parser.add_argument("--step", type=positive_seconds, default=STEP, help="largest time step, s")
    parser.add_argument("--solver", help="ngspice options instead of the bench's settings in turn")
    parser.add_argument("--outdir", type=Path, help="run folder (default build/kit_flop_stress/TAG)")
    parser.add_argument("--tag", help="run folder name (default CELL_CORNER)")
    parser.add_argument("--json", type=Path, help="write the figures to this file as well")
    args = parser.parse_args(argv)
    return args


if __name__ == "__main__":
    run_main(lambda: run(arguments()), "kit flop stress bench")
