#!/usr/bin/env python3
"""Block runs at the corner and the logic trained on the real-number model."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pavdrive.bench import run_main  # noqa: E402
from pavdrive import simulate  # noqa: E402
from pavdrive import stimulus  # noqa: E402
from pavdrive.measure import MeasureError, bits as measure_bits, duty, eye, raw as measure_raw  # noqa: E402
from pavdrive.measure import response  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
WORD_CLOCK = 1e-9
EDGE = 15e-12
SOURCE_OHMS = 100
TIE_OHMS = 1000
STEP = 1e-12

# DCC duty at these codes, linear between them
DCC_CODES = (0, 16, 32, 48, 63)
DCC_RUN = 1.1e-9

# filter: settled at 45/55 from its initial condition, stepped to 55/45
DUTY_LOW = 0.45
DUTY_HIGH = 0.55
FILTER_STEP_AT = 3e-9
FILTER_STOP = 33e-9
RIPPLE_WINDOW = (2e-9, 3e-9)
SETTLE_FRACTION = 1 / 32

# comparator: one decision from the operating point, as in the block bench
CLOCK_RISE = 0.2e-9
CLOCK_HIGH = 1.0e-9
DECISION_STOP = 1.4e-9
HELD_UNTIL = CLOCK_RISE + 1.9 * CLOCK_HIGH
OFFSET_RANGE = 0.040
OFFSET_STEPS = 8
SMALL_INPUT = 1e-3

# data path: idle, zeros, then PRBS7 for the pulse fit and a check
IDLE_RELEASE_BITS = 32
SETTLE_BITS = 8
SPAN_BITS = 16
FIT_BITS = 64
CHECK_BITS = 16
STEPS = 50
# the clock path's delay at typical, which places the data and the samples on the slots
DATA_DELAY = 80e-12
RETIME_CLOCK = {0: "p270", 1: "p0", 2: "p90", 3: "p180"}
JUNCTION = "i(v.xfe.xlaser.vjunc)"

DAC_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SETTLE_WAIT_MAX = 255
TRAIN_LIMIT = 0xFFFF
MODEL_SKIP_BITS = SPAN_BITS


# cells of the block runs behind the training, and of the data path behind the model eye
BLOCK_CELLS = ("clkbuf", "dcc", "dutyfilt", "dutycmp")
DATA_PATH_CELLS = ("dff", "mux4", "tapsel", "predrv", "txseg", "idac_mod", "idac_bias", "vcasc", "term")


class BenchError(Exception):
    pass


def code_levels(prefix, value, width=6):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


def includes(setup, *extra):
    files = [setup.header, setup.netlist, *extra]
    return [f".include {path}" for path in files]


def clock(name, node, rise):
    """A 50% phase behind the source impedance, its rising 50% point at rise."""
    delay = (rise - EDGE / 2) % PERIOD
    return (f"V{name} {node}_source 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g}"
            f" {PERIOD:.6g})\nR{name} {node}_source {node} {SOURCE_OHMS}")


def used_cells(setup, folder, text):
    """The deck with its netlist cut to the cells it calls, written beside it."""
    netlist_line = f".include {setup.netlist}"
    if netlist_line not in text.splitlines():
        raise BenchError("the deck does not include the netlist")
    others = [Path(name) for name in re.findall(r"(?m)^\.include (\S+)$", text)
              if Path(name) not in (setup.header, setup.netlist)]
    cells = folder / "cells.spice"
    cells.write_text(simulate.used_cells(setup.netlist.read_text(), setup.netlist.parent, text,
                                         *(path.read_text() for path in others)))
    return "\n".join(f".include {cells}" if line == netlist_line else line for line in text.splitlines()) + "\n"


def checked_run(setup, deck_path, text, raw=None):
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(used_cells(setup, deck_path.parent, text))
    return simulate.run(deck_path, raw)


def needs_subckts(netlist, names):
    text = Path(netlist).read_text()
    missing = [name for name in names if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise BenchError(f"{netlist} has no subckt {', '.join(missing)}")


# DCC

def dcc_deck(setup, codes):
    """The I pair as in the lane: P0 and P180 through their buffers into one DCC and its loads."""
    lines = ["model bench: DCC output duty at the codes of the table", "",
             *includes(setup, ROOT / "benches" / "blocks" / "clk_load.sp"),
             f".param wire_scale={setup.wire_scale}",
             # Plain Newton never converges here, so each operating point starts with gmin stepping.
             ".options noopiter", "", "Vvdd vdd 0 {vdd}", "",
             "* 50% phases, 15 ps edges behind 100 ohm",
             clock("phase0", "p0_in", 0), clock("phase180", "p180_in", 2 * UI), "",
             "* code from 1 kohm logic outputs"]
    for node, _ in code_levels("dcc", 0):
        lines += [f"V{node} {node}_source 0 0", f"R{node} {node}_source {node} {TIE_OHMS}"]
    codes_ports = " ".join(node for node, _ in code_levels("dcc", 0))
    lines += ["", "Xbuf0 p0_in p0_buf vdd 0 clkbuf", "Xbuf180 p180_in p180_buf vdd 0 clkbuf",
              f"Xdcc p0_buf p180_buf p0 p180 {codes_ports} vdd 0 dcc",
              "* serializer clock load on both phases",
              "Xload_p0 p0 vdd 0 clk_load", "Xload_p180 p180 vdd 0 clk_load",
              "", ".control", "let half = @vvdd[dc] / 2"]
    for code in codes:
        for node, level in code_levels("dcc", code):
            lines.append(f"alter v{node} dc = {level} * @vvdd[dc]")
        # sentinels, because a failed meas keeps the value it had before
        lines += [f"tran {STEP:.6g} {DCC_RUN:.6g} 0 {STEP:.6g}",
                  "let rise = -1", "let fall = -1",
                  "meas tran rise when v(p0)=half rise=3",
                  "meas tran fall when v(p0)=half fall=3",
                  f"echo dcc {code} $&rise $&fall", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def high_fraction(rise, fall):
    if rise <= 0 or fall <= 0:
        raise BenchError("a DCC edge was not found")
    high = (fall - rise) % PERIOD
    return high / PERIOD


def measure_dcc(setup):
    log, cpu = checked_run(setup, setup.folder / "dcc" / "dcc.sp", dcc_deck(setup, DCC_CODES))
    found = {int(code): [float(value) for value in values.split()]
             for code, values in re.findall(r"(?m)^dcc (\d+) (.+)$", log)}
    if sorted(found) != sorted(DCC_CODES):
        raise BenchError(f"the DCC run printed codes {sorted(found)}, not {list(DCC_CODES)}")
    points = [high_fraction(*found[code]) for code in DCC_CODES]
    table = response.table_from_points(DCC_CODES, points)
    if min(table[code + 1] - table[code] for code in range(63)) <= 0:
        raise BenchError("the measured DCC duty does not rise with the code")
    # The Q pair is the same cell behind the same buffers and loads, so it shares the I pair's table.
    return {"i": table, "q": list(table)}, cpu


# Duty detector

def filter_deck(setup):
    """A 4 GHz pair stepping from 45/55 to 55/45 into the filter, comparator idle as its load."""
    extra = DUTY_HIGH - DUTY_LOW
    start = FILTER_STEP_AT + DUTY_LOW * PERIOD
    vdd = setup.vdd

    def pulse(name, plus, minus, low, high, delay, width):
        return (f"V{name} {plus} {minus} PULSE({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g}"
                f" {width:.6g} {PERIOD:.6g})")

    # A second source in series adds the extra high time right behind each fall, from the step
    # on, so the pair keeps its 15 ps edges through the change.
    lines = ["model bench: duty filter step", "", *includes(setup), f".param wire_scale={setup.wire_scale}", "",
             "Vvdd vdd 0 {vdd}", "",
             pulse("ckp_base", "ckp_join", "0", 0, "{vdd}", 0, DUTY_LOW * PERIOD - EDGE),
             pulse("ckp_extra", "ckp_source", "ckp_join", 0, "{vdd}", start, extra * PERIOD - EDGE),
             f"Rckp ckp_source ckp {SOURCE_OHMS}",
             pulse("ckn_base", "ckn_join", "0", "{vdd}", 0, 0, DUTY_LOW * PERIOD - EDGE),
             pulse("ckn_extra", "ckn_source", "ckn_join", 0, "{-vdd}", start, extra * PERIOD - EDGE),
             f"Rckn ckn_source ckn {SOURCE_OHMS}", "",
             "* comparator in precharge, as between decisions",
             "Vclk clk_source 0 0", f"Rclk clk_source clk {SOURCE_OHMS}",
             "Vswap swap_source 0 0", f"Rswap swap_source swap {SOURCE_OHMS}", "",
             "Xfilter ckp ckn avgp avgn 0 dutyfilt",
             "Xcomparator avgp avgn swap clk out vdd 0 dutycmp", "",
             f".ic v(xfilter.midp)={vdd * DUTY_LOW:.6g} v(avgp)={vdd * DUTY_LOW:.6g}"
             f" v(xfilter.midn)={vdd * (1 - DUTY_LOW):.6g} v(avgn)={vdd * (1 - DUTY_LOW):.6g}",
             ".save v(avgp) v(avgn)",
             f".tran {STEP:.6g} {FILTER_STOP:.6g} 0 {2 * STEP:.6g}", ".end", ""]
    return "\n".join(lines)


def measure_filter(setup):
    folder = setup.folder / "filter"
    raw_path = folder / "filter.raw"
    _, cpu = checked_run(setup, folder / "filter.sp", filter_deck(setup), raw_path)
    raw = measure_raw.read(raw_path)
    time = raw.time
    if time[-1] < FILTER_STOP * 0.999:
        raise BenchError(f"the filter run stopped at {time[-1]:.4g} s")
    difference = raw.vector("v(avgp)") - raw.vector("v(avgn)")
    before = (2 * DUTY_LOW - 1) * setup.vdd
    after = (2 * DUTY_HIGH - 1) * setup.vdd
    step_time = FILTER_STEP_AT + DUTY_LOW * PERIOD
    tau1, tau2, misfit = response.fit_two_poles(time, difference, step_time, before, after)
    ripple = duty.peak_to_peak(time, difference, *RIPPLE_WINDOW, detrend=True)
    settling = response.settling_from_poles(tau1, tau2, SETTLE_FRACTION)
    return dict(tau1=tau1, tau2=tau2, misfit=misfit, ripple=ripple, settling=settling), cpu


def comparator_deck(setup, difference, held=None, stop=DECISION_STOP, saves=("v(out)", "v(clk)")):
    """The comparator behind the filter, its inputs at VDD/2 plus and minus half the difference."""
    # Gear, because the trapezoidal rule stalls at the swap edge at one crossed corner.
    lines = ["model bench: comparator decision", "", ".options seed=1", *includes(setup),
             f".param wire_scale={setup.wire_scale}", ".options method=gear", "", "Vvdd vdd 0 {vdd}",
             f"Vinp inp_source 0 {{vdd/2+{difference / 2:.9g}}}",
             f"Vinn inn_source 0 {{vdd/2-{difference / 2:.9g}}}",
             f"Rinp inp_source ckp {SOURCE_OHMS}", f"Rinn inn_source ckn {SOURCE_OHMS}",
             "Xfilter ckp ckn avgp avgn 0 dutyfilt",
             f"Vclk clk_source 0 PULSE(0 {{vdd}} {CLOCK_RISE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g}"
             f" {CLOCK_HIGH - EDGE:.6g} {2 * CLOCK_HIGH:.6g})",
             "Vswap swap_source 0 0",
             f"Rclk clk_source clk {SOURCE_OHMS}", f"Rswap swap_source swap {SOURCE_OHMS}",
             "Xcomparator avgp avgn swap clk out vdd 0 dutycmp", ""]
    if held is not None:
        lines.append(f".ic v(xcomparator.hold)={'{vdd}' if held else 0}"
                     f" v(xcomparator.hold_b)={0 if held else '{vdd}'}")
    lines += [".save " + " ".join(saves), f".tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}", ".end", ""]
    return "\n".join(lines)


def measure_comparator(setup):
    folder = setup.folder / "comparator"
    cpu = 0.0
    runs = iter(range(1000))

    def decide(difference):
        nonlocal cpu
        place = folder / f"decision{next(runs)}"
        _, seconds = checked_run(setup, place / "run.sp", comparator_deck(setup, difference), place / "run.raw")
        cpu += seconds
        raw = measure_raw.read(place / "run.raw")
        if raw.time[-1] < DECISION_STOP * 0.999:
            raise BenchError(f"{place}: the run stopped early")
        level = raw.vector("v(out)")[-1]
        if level > 0.9 * setup.vdd:
            return True
        if level < 0.1 * setup.vdd:
            return False
        raise BenchError(f"{place}: out at {level:.3f} V is no logic level")

    offset = duty.threshold(decide, -OFFSET_RANGE, OFFSET_RANGE, OFFSET_STEPS)

    delays = []
    for difference in (SMALL_INPUT, -SMALL_INPUT):
        held = difference < 0
        place = folder / ("delay_falling" if held else "delay_rising")
        _, seconds = checked_run(setup, place / "run.sp", comparator_deck(setup, difference, held=held, stop=HELD_UNTIL),
                                 place / "run.raw")
        cpu += seconds
        raw = measure_raw.read(place / "run.raw")
        delays.append(duty.delay(raw.time, raw.vector("v(clk)"), raw.vector("v(out)"), setup.vdd / 2,
                                 True, not held))
    return dict(offset=offset, decision=max(delays)), cpu


# Output stage and far end

STAGE_PORTS = ("main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0"
               " tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0")


def pulse_pattern():
    """Line bits of the pulse run and the first UI of its fitted and checked parts."""
    fit_from = IDLE_RELEASE_BITS + SETTLE_BITS + SPAN_BITS
    check_from = fit_from + FIT_BITS
    bits = [0] * (IDLE_RELEASE_BITS + SETTLE_BITS) + stimulus.prbs7(SPAN_BITS + FIT_BITS + CHECK_BITS) + [0] * 4
    return bits, dict(fit_from=fit_from, check_from=check_from)


def data_path_deck(setup, codes, bits, setting=simulate.PULSE_SETTINGS[0]):
    """Retime flops, both 4:1 muxes and the clock path into the output stage and the far end.

    setting is the solver options and the largest time step. Every source is a B source, which
    sets no breakpoint, with its ramp corners rounded.
    """
    options, largest = setting
    phases = ["p0_in", "p90_in", "p180_in", "p270_in"]
    lines = ["model bench: data path pulse response through the far end", "",
             *includes(setup, ROOT / "lane" / "clocking.sp", ROOT / "lane" / "outstage.sp",
                       ROOT / "benches" / "farend.sp"),
             f".param wire_scale={setup.wire_scale}", f".options {options}",
             ".nodeset v(pada)=0.9 v(padb)=1.1 v(xfe.cathode)=0.95 v(xfe.replica_cathode)=1.15", "",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", "",
             "* four 50% phases, 15 ps edges behind 100 ohm, started as a divide-by-two leaves reset"]
    lines += stimulus.quadrature(phases, PERIOD, PERIOD, EDGE, "{vdd}", SOURCE_OHMS, breakpoints=False,
                                 corner=stimulus.ROUNDED_CORNER)

    # Lane k's flop takes line bit 4c + k on the phase one slot ahead of its main slot. Its input
    # changes two UI before that edge, which leaves two UI either side for the clock path's delay.
    lines.append("* retimed lanes, as the lane's serializer ends")
    for lane in range(4):
        lines += stimulus.pwl_source(f"next{lane}", f"next{lane}", bits[lane::4], (lane + 1) * UI + DATA_DELAY, PERIOD,
                                     EDGE, 0, "{vdd}", SOURCE_OHMS, corner=stimulus.ROUNDED_CORNER)
        lines.append(f"xr{lane} next{lane} {RETIME_CLOCK[lane]} lane{lane} lane{lane}_b vdd 0 dff")
    lines += ["xmain lane0 lane1 lane2 lane3 p0 p90 p180 p270 main mainb vdd 0 mux4",
              "xpost lane3 lane0 lane1 lane2 p0 p90 p180 p270 post postb vdd 0 mux4", ""]

    lines.append("* idle, then data; static codes from 1 kohm logic outputs")
    release = IDLE_RELEASE_BITS * UI
    lines += stimulus.pwl_source("idle", "idle", [1, 0], release, PERIOD, EDGE, 0, "{vdd}", TIE_OHMS,
                                 corner=stimulus.ROUNDED_CORNER)
    for name, width in (("dcci", 6), ("dccq", 6), ("mod", 6), ("bias", 6), ("tap", 4)):
        for node, level in code_levels(name, codes[name], width):
            lines.append(f"Rtie_{node} {node} {'vdd' if level else '0'} {TIE_OHMS}")
    codes_ports = [node for name in ("dcci", "dccq") for node, _ in code_levels(name, 0)]
    lines += ["", "xclk " + " ".join(phases + codes_ports + ["p0", "p90", "p180", "p270", "vdd", "0"]) + " clocking",
              f"xout {STAGE_PORTS} outstage", "xfe pada padb vanode farend", "",
              f".save {JUNCTION}",
              f".tran {STEP:.6g} {len(bits) * UI + DATA_DELAY + PERIOD:.6g} 0 {largest:.6g}", ".end", ""]
    return "\n".join(lines)


def measure_pulse(setup, codes):
    bits, places = pulse_pattern()
    folder = setup.folder / "pulse"
    raw_path = folder / "pulse.raw"
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = simulate.run_settings(folder / "pulse.sp",
                                   lambda setting: used_cells(setup, folder, data_path_deck(setup, codes, bits, setting)),
                                   raw_path, "pulse run", settings=simulate.PULSE_SETTINGS)
    raw = measure_raw.read(raw_path)
    time = raw.time
    if time[-1] < (len(bits) * UI + DATA_DELAY) * 0.999:
        raise BenchError(f"the pulse run stopped at {time[-1]:.4g} s")
    junction = raw.vector(JUNCTION) * 1e3

    # The stage is not linear (its edges differ and the diode curves), and after a long run of
    # zeros its low level keeps sinking for tens of UI. A lone bit after a long run therefore
    # misstates the pulse, so the pulse is fitted to ordinary data.
    fitted = response.bit_samples(time, junction, DATA_DELAY + places["fit_from"] * UI, UI, FIT_BITS, STEPS)
    baseline, pulse, misfit = response.fit_pulse(fitted, bits, places["fit_from"], SPAN_BITS, STEPS)

    # check against the following PRBS7 bits of the same run
    model = response.superpose(baseline, pulse, bits[:places["check_from"] + CHECK_BITS], STEPS)
    model = model[places["check_from"] * STEPS:]
    measured = response.bit_samples(time, junction, DATA_DELAY + places["check_from"] * UI, UI, CHECK_BITS, STEPS)
    check = dict(rms_ma=float(np.sqrt(np.mean((model - measured) ** 2))),
                 peak_ma=float(np.max(np.abs(model - measured))))
    tail = float(np.max(np.abs(pulse[-STEPS:])))
    return dict(pulse=pulse, baseline=baseline, misfit=misfit, check=check, tail=tail), cpu


def dac_deck(setup, points):
    """Both DACs at held pads, every segment on pad A; points are (mod, bias) codes."""
    lines = ["model bench: DAC currents with the pads held at 1.0 V", "",
             *includes(setup, ROOT / "lane" / "outstage.sp"), f".param wire_scale={setup.wire_scale}",
             # Plain Newton never converges here, so each operating point starts with gmin stepping.
             ".options noopiter", "",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u",
             "Vmain main_source 0 {vdd}", f"Rmain main_source main {SOURCE_OHMS}",
             "Vmainb mainb_source 0 0", f"Rmainb mainb_source mainb {SOURCE_OHMS}",
             "Vpost post 0 0", "Vpostb postb 0 {vdd}", "Vidle idle 0 0",
             "Vpada pada 0 1.0", "Vpadb padb 0 1.0"]
    for name in ("mod", "bias"):
        lines += [f"V{node} {node} 0 0" for node, _ in code_levels(name, 0)]
    lines += ["", f"Xout {STAGE_PORTS.replace('tap3 tap2 tap1 tap0', '0 0 0 0')} outstage", "", ".control"]
    for index, (mod, bias) in enumerate(points):
        for name, value in (("mod", mod), ("bias", bias)):
            for node, bit in code_levels(name, value):
                lines.append(f"alter v{node} dc = {bit} * @vvdd[dc]")
        lines += ["op", f"echo dac {mod} {bias} $&i(vpada) $&i(vpadb)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_dacs(setup, codes):
    """Each DAC's table: the current at DAC_CODES and at the loaded code, linear between."""
    mod_codes = sorted(set(DAC_CODES) | {codes["mod"]})
    bias_codes = sorted(set(DAC_CODES) | {codes["bias"]})
    points = [(code, 0) for code in mod_codes] + [(0, code) for code in bias_codes]
    log, cpu = checked_run(setup, setup.folder / "dac" / "dac.sp", dac_deck(setup, points))
    found = {}
    for mod, bias, pad_a, pad_b in re.findall(r"(?m)^dac (\d+) (\d+) (\S+) (\S+)\s*$", log):
        found[(int(mod), int(bias))] = (-float(pad_a) * 1e3, -float(pad_b) * 1e3)
    missing = [point for point in points if point not in found]
    if missing:
        raise BenchError(f"the DAC run printed no current at {missing}")
    # Modulation is the total sunk from both pads with the bias DAC at zero. Bias is pad B's
    # current with the modulation at zero, where every segment steers to pad A.
    modulation = response.table_from_points(mod_codes, [sum(found[(code, 0)]) for code in mod_codes])
    bias = response.table_from_points(bias_codes, [found[(0, code)][1] for code in bias_codes])
    for name, table in (("modulation", modulation), ("bias", bias)):
        if min(table[code + 1] - table[code] for code in range(63)) <= 0:
            raise BenchError(f"the measured {name} DAC current does not rise with the code")
    return dict(mod=modulation, bias=bias, points=len(mod_codes) + len(bias_codes)), cpu


# Real-number model in Icarus

def model_eye_samples(folder, dacs, pulse, codes, line_bits):
    """Run model/dac.sv and model/outstage.sv over the line bits; junction samples in mA."""
    folder.mkdir(parents=True, exist_ok=True)
    modulation = dacs["mod"][codes["mod"]]
    bias = dacs["bias"][codes["bias"]]
    for name in ("mod", "bias"):
        (folder / f"dac_{name}.txt").write_text("".join(f"{value:.9g}\n" for value in dacs[name]))
    pulse_file = folder / "pulse.txt"
    pulse_file.write_text(f"{pulse['baseline']:.9g} {modulation:.9g} {bias:.9g}\n"
                          + "\n".join(f"{value:.9g}" for value in pulse["pulse"]) + "\n")
    bits_file = folder / "line_bits.txt"
    bits_file.write_text("".join(f"{bit}\n" for bit in line_bits))

    sample = UI / STEPS * 1e12
    bench = f"""`timescale 1ps/1fs
module model_bench;
    logic sample_clk = 1'b0;
    logic line_bit = 1'b0;
    logic line [{len(line_bits)}];
    real modulation_ma, bias_ma, junction_ma;
    int out;

    dac #(.TABLE("{folder / 'dac_mod.txt'}"), .FULL_IN_IDLE(1'b1)) modulation_dac (
        .code(6'd{codes['mod']}), .idle(1'b0), .current_ma(modulation_ma));
    dac #(.TABLE("{folder / 'dac_bias.txt'}")) bias_dac (
        .code(6'd{codes['bias']}), .idle(1'b0), .current_ma(bias_ma));
    outstage #(.PULSE_FILE("{pulse_file}"), .SPAN({SPAN_BITS}), .STEPS({STEPS})) stage (
        .sample_clk(sample_clk), .line_bit(line_bit), .modulation_ma(modulation_ma), .bias_ma(bias_ma),
        .junction_ma(junction_ma));

    initial begin
        $readmemb("{bits_file}", line);
        out = $fopen("{folder / 'junction.txt'}", "w");
        for (int index = 0; index < {len(line_bits)}; index++) begin
            line_bit = line[index];
            for (int step = 0; step < {STEPS}; step++) begin
                #({sample / 2:.6f}) sample_clk = 1'b1;
                #({sample / 2:.6f}) sample_clk = 1'b0;
                $fdisplay(out, "%.9f", junction_ma);
            end
        end
        $fclose(out);
        $finish;
    end
endmodule
"""
    (folder / "model_bench.sv").write_text(bench)
    sources = [ROOT / "model" / "dac.sv", ROOT / "model" / "outstage.sv", folder / "model_bench.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_bench.vvp"),
                               *map(str, sources)], capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(folder / "model_bench.vvp")], capture_output=True, text=True,
                         check=False, cwd=folder)
    (folder / "model_bench.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL)", ran.stdout + ran.stderr):
        raise BenchError(f"the model run failed, see {folder / 'model_bench.log'}")
    samples = np.loadtxt(folder / "junction.txt", ndmin=1)
    if samples.size != len(line_bits) * STEPS:
        raise BenchError(f"the model wrote {samples.size} samples, not {len(line_bits) * STEPS}")
    return samples


def model_eye(folder, dacs, pulse, codes, line_bits, first_bit):
    """Eye of the model's junction current over the line bits from first_bit on."""
    samples = model_eye_samples(folder, dacs, pulse, codes, line_bits)
    time = np.arange(samples.size) * (UI / STEPS)
    start = first_bit * UI
    sent = list(line_bits[first_bit:])
    stop = time[-1]
    result = measure_bits.compare(time, samples, sent, UI, start, max_latency_bits=8)
    opening = eye.measure(time, samples, UI, start, stop, sent, result.latency_bits, phase_hint=result.phase_ui)
    return dict(height_ma=opening.height, width_ui=opening.width_ui, errors=result.errors,
                compared=result.compared, latency=result.latency_bits)


# Training on the model

def train(folder, corner_vdd, dcc_tables, detector, comparator, line_bits):
    from pavdrive import logicsim

    settle_words = math.ceil(detector["settling"] / WORD_CLOCK)
    settle_wait = min(SETTLE_WAIT_MAX, settle_words)
    if settle_words > SETTLE_WAIT_MAX:
        print(f"information: the settling needs {settle_words} word clocks, the wait register holds "
              f"{SETTLE_WAIT_MAX}")
    pairs = [logicsim.PairModel(duty=dcc_tables[pair], tau1_ns=detector["tau1"] * 1e9,
                                tau2_ns=detector["tau2"] * 1e9, ripple_mv=detector["ripple"] * 1e3,
                                offset_mv=comparator["offset"] * 1e3,
                                decision_ns=comparator["decision"] * 1e9, vdd=corner_vdd)
             for pair in ("i", "q")]
    # The time-out limit is lifted, so a slow filter shows as word clocks and is not cut at the limit.
    result = logicsim.train(folder, pairs[0], pairs[1], settle_wait,
                            registers={"train_limit": TRAIN_LIMIT}, line_bits=line_bits)
    return result, settle_wait


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS), help="own header and netlist; without it "
                        "the run takes SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--lane", action="store_true", help="go on to the whole transistor lane and compare")
    parser.add_argument("--lane-bits", type=int, default=270, help="bits in the lane's compare window")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1,
                        help="wire loads of the lane run (the block runs keep 1)")
    parser.add_argument("--block-wire-scale", type=int, choices=(1, 2), default=1,
                        help="wire loads of the block runs that the model is fitted to")
    return parser.parse_args()


def main():
    args = arguments()
    if args.lane_bits < 20:
        raise BenchError("the lane's compare window needs at least 20 bits")
    setup = simulate.setup("model", args.corner, outdir=args.outdir, wire_scale=args.block_wire_scale)
    needs_subckts(setup.netlist, BLOCK_CELLS + (DATA_PATH_CELLS if args.lane else ()))
    print(f"corner {setup.corner}, vdd {setup.vdd:g} V, vanode {setup.vanode:g} V, {setup.temp:g} C, "
          f"block runs with wire loads x{setup.wire_scale}, schematic netlist {setup.netlist}", flush=True)
    cpu = {}

    dcc_tables, cpu["dcc"] = measure_dcc(setup)
    for pair in ("i", "q"):
        table = dcc_tables[pair]
        print(f"dcc {pair}: ckp duty {table[0] * 100:.3f}% at code 0, {table[32] * 100:.3f}% at 32, "
              f"{table[63] * 100:.3f}% at 63 ({len(DCC_CODES)} codes run, linear between)")

    # reach of the DCC from code 32 either way, the smaller side of either pair
    dcc_span = min(min(table[63] - table[32], table[32] - table[0]) for table in dcc_tables.values()) * 100

    detector, cpu["filter"] = measure_filter(setup)
    print(f"filter: poles {detector['tau1'] * 1e9:.3f} ns and {detector['tau2'] * 1e9:.3f} ns "
          f"(rms misfit {detector['misfit'] * 100:.3f}% of the step), settling to 1/32 "
          f"{detector['settling'] * 1e9:.2f} ns, ripple {detector['ripple'] * 1e3:.4f} mV pp differential")

    comparator, cpu["comparator"] = measure_comparator(setup)
    print(f"comparator: offset {comparator['offset'] * 1e3:+.3f} mV (no mismatch), decision "
          f"{comparator['decision'] * 1e9:.4f} ns at 1 mV", flush=True)

    lane_module = None
    line_count = 0
    if args.lane:
        import lane as lane_module
        line_count = lane_module.bits_needed(args.lane_bits)
    result, settle_wait = train(setup.folder / "logic", setup.vdd, dcc_tables, detector, comparator, line_count)
    codes = dict(result.codes)
    print("codes " + ", ".join(f"{name} {value}" for name, value in codes.items()) +
          f", settling wait {settle_wait} word clocks")
    print(f"training: straight/swapped {result.straight} / {result.swapped}, time-outs {result.timeout}, "
          f"ready {result.ready}, residual {result.residual_pct}")
    if not result.ready:
        print("information: the logic did not reach ready on the model")

    print(f"dcc_span_pct = {dcc_span:.3f}")
    print(f"duty_train_cycles = {result.train_cycles}", flush=True)
    if not args.lane:
        print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()) +
              f", ngspice total {sum(cpu.values()):.1f}")
        return

    # The data path's runs serve the model eye, which only the lane rows take.
    dacs, cpu["dac"] = measure_dacs(setup, codes)
    print(f"dac: modulation {dacs['mod'][codes['mod']]:.4f} mA at code {codes['mod']} ({dacs['mod'][63]:.4f} mA "
          f"at 63), bias {dacs['bias'][codes['bias']]:.4f} mA at code {codes['bias']} ({dacs['bias'][63]:.4f} mA "
          f"at 63); {dacs['points']} operating points, linear between")

    pulse, cpu["pulse"] = measure_pulse(setup, codes)
    print(f"pulse: baseline {pulse['baseline']:.4f} mA, peak {pulse['pulse'].max():.4f} mA, last UI within "
          f"{pulse['tail'] * 1e3:.2f} uA, fit over {FIT_BITS} PRBS7 bits {pulse['misfit']:.4f} mA rms; against the "
          f"next {CHECK_BITS} bits {pulse['check']['rms_ma']:.4f} mA rms, {pulse['check']['peak_ma']:.4f} mA peak",
          flush=True)

    line_bits = list(result.line_bits)
    if len(line_bits) < line_count:
        raise BenchError(f"the logic recorded {len(line_bits)} line bits, not {line_count}")
    own = model_eye(setup.folder / "model_eye", dacs, pulse, codes, line_bits, MODEL_SKIP_BITS)
    print(f"model eye over {own['compared']} bits: {own['height_ma']:.4f} mA, {own['width_ui']:.4f} UI, "
          f"{own['errors']} errors")
    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()) +
          f", ngspice total {sum(cpu.values()):.1f}", flush=True)
    compare_lane(lane_module, setup, codes, line_bits, args.lane_bits, dacs, pulse, bool(args.corner),
                 args.wire_scale)


def compare_lane(lane, setup, codes, line_bits, bits_compared, dacs, pulse, own_corner, wire_scale):
    folder = setup.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = setup.netlist
    if own_corner:
        # The sign-off netlist carries the kit flop of the 16:8 stage; an own run adds it here.
        kit = ROOT / "build" / "kit" / f"{lane.FLOP}.sp"
        if not kit.is_file():
            raise BenchError(f"missing {kit}: run make kit")
        netlist = folder / "netlist.spice"
        netlist.write_text(setup.netlist.read_text() + "\n" + kit.read_text())
    files = lane.lane_files(setup.header, netlist)
    figures, window = lane.run_lane(setup.corner, folder, files, codes, line_bits, bits_compared, wire_scale,
                                    png=folder / f"eye_{setup.corner}.png")
    sent_from = window["first_sent"]
    own = model_eye(setup.folder / "model_lane", dacs, pulse, codes, line_bits[:sent_from + len(window["sent"])],
                    sent_from)
    print(f"model eye over the lane's bits: {own['height_ma']:.4f} mA, {own['width_ui']:.4f} UI "
          f"({own['compared']} bits, {own['errors']} errors)")
    height = eye.disagreement_pct(own["height_ma"], figures["eye_height_ma"])
    width = eye.disagreement_pct(own["width_ui"], figures["eye_width_ui"])
    print(f"eye_height_err_pct = {height:.3f}")
    print(f"eye_width_err_pct = {width:.3f}")


if __name__ == "__main__":
    run_main(main, "model bench")
