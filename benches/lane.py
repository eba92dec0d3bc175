#!/usr/bin/env python3
"""PRBS7 through the whole transmitter lane, its far end and the 16:8 stage's output flops."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import kitcell  # noqa: E402
from pavdrive import simulate, stimulus  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402

UI = 62.5e-12
PHASE_PERIOD = 4 * UI
CK2_PERIOD = 8 * UI
EDGE = 15e-12
CORNER = stimulus.ROUNDED_CORNER
SOURCE_OHMS = 100
TIE_OHMS = 1000
STEP = 1e-12

IDLE_RELEASE = 2e-9
COMPARE_START = 3.5e-9
# Bit n leaves the serializer about this long after the CK2 rise that launches its byte.
LAUNCH_TO_LINE = 531.25e-12
# The sent list starts this many UI after COMPARE_START, so a serializer a few UI faster than
# planned still shows a latency of zero or more.
LATENCY_MARGIN_BITS = 4
TAIL_BITS = 24

CK2_FALL = 218.75e-12
# CK2 does not pass through the clock path, which delays the four phases by 80 ps at typical
# (68 ps fast, 98 ps slow), so the bench's clock source moves CK2 by the typical delay.
CLOCK_INSERTION = 80e-12
BLOCKS = ("clocking", "serializer", "outstage")
FLOP = "DFFHQNx1_ASAP7_75t_R"
JUNCTION = "i(v.xfe.xlaser.vjunc)"

# Registers of the 8:4 retimer: name, clock and data as seen at its pins, and the clock period.
RETIMER = ([(f"w{bit}", "v(ck2b)", f"v(d{bit})", CK2_PERIOD) for bit in range(8)] +
           [(f"u{bit}", "v(ck2)", f"v(xtx.xser.w{bit + 4})", CK2_PERIOD) for bit in range(4)] +
           [("sel1", "v(xtx.p90)", "v(ck2)", PHASE_PERIOD), ("sel2", "v(xtx.p180)", "v(ck2)", PHASE_PERIOD),
            ("sel3", "v(xtx.p270)", "v(xtx.xser.sel1)", PHASE_PERIOD),
            ("sel0", "v(xtx.p0)", "v(xtx.xser.sel2_b)", PHASE_PERIOD)] +
           [(f"r{lane}", f"v(xtx.{phase})", f"v(xtx.xser.next{lane})", PHASE_PERIOD)
            for lane, phase in enumerate(("p270", "p0", "p90", "p180"))])

# static codes in port order and their widths
CODE_WIDTHS = {"dcci": 6, "dccq": 6, "mod": 6, "bias": 6, "tap": 4}
# Codes for a run by hand with --corner. Under the sign-off the codes and the data come from the
# logic trained on the model (benches/model.py --lane).
HAND_CODES = {"dcci": 32, "dccq": 32, "mod": 63, "bias": 0, "tap": 3}


def code_bits(prefix, value, width):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


def block_files(behavioural):
    """Each block's transistor netlist, or its stand-in where one is asked for by name."""
    files = {}
    for block in BLOCKS:
        if block in behavioural:
            files[block] = ROOT / "benches" / "behavioural" / f"{block}.sp"
        else:
            files[block] = ROOT / "lane" / f"{block}.sp"
    return files


def own_netlist(path):
    path.write_text(simulate.cell_text() + kitcell.convert(FLOP))
    return path


def pulse(name, node, rise, period, vdd_first=False, breakpoints=True):
    """A 50% clock through the source impedance, its rising 50% point at rise mod period.

    With breakpoints=False it is a B source of the same wave with rounded ramp corners.
    """
    if not breakpoints:
        first = (rise - EDGE / 2 - CORNER / 2) % period + EDGE / 2 + CORNER / 2
        return "\n".join(stimulus.clock_source(name, node, first, period, EDGE, "{vdd}", SOURCE_OHMS,
                                                start_high=vdd_first, corner=CORNER)) + "\n"
    delay = (rise - EDGE / 2) % period
    width = period / 2 - EDGE
    low, high = ("{vdd}", 0) if vdd_first else (0, "{vdd}")
    return (f"V{name} {node}_source 0 PULSE({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g}"
            f" {width:.6g} {period:.6g})\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def ip_devices(devices, ip_top="xtx", kit_prefix="xflop"):
    """The FinFETs of the IP's own cells: every device below the lane instance.

    Every other device must belong to a kit flop of the 16:8 stage, and the IP must hold some.
    """
    own = [device for device in devices if device.name.lower().startswith(f"{ip_top}.")]
    strays = [device.name for device in devices
              if not device.name.lower().startswith((f"{ip_top}.", kit_prefix))]
    if strays:
        raise BenchError(f"FinFETs outside the lane and the kit flops: {', '.join(strays[:4])}")
    if not own:
        raise BenchError(f"no FinFET below {ip_top}")
    return own


def schedule(bits_compared, ck2_fall):
    """Times of the run and the PRBS7 bits that it needs."""
    first_launch = (ck2_fall + CK2_PERIOD / 2) % CK2_PERIOD
    first_line = first_launch + LAUNCH_TO_LINE
    stop = COMPARE_START + (bits_compared + TAIL_BITS) * UI
    total = int((stop - first_line) / UI) + 2 * stimulus.LANES
    total += -total % stimulus.LANES
    first_sent = int(round((COMPARE_START - first_line) / UI)) + LATENCY_MARGIN_BITS
    return dict(first_launch=first_launch, stop=stop, total=total, first_sent=first_sent)


def check_codes(codes):
    if set(codes) != set(CODE_WIDTHS):
        raise BenchError(f"codes must be exactly {', '.join(CODE_WIDTHS)}, not {', '.join(sorted(codes))}")
    for name, value in codes.items():
        if not isinstance(value, int) or not 0 <= value < 2 ** CODE_WIDTHS[name]:
            raise BenchError(f"{name} code {value!r} does not fit {CODE_WIDTHS[name]} bits")


def deck_text(files, bits, times, wire_scale, saves, ck2_fall, codes, step=None,
              setting=simulate.LANE_SETTINGS[0]):
    """The lane deck under one solver setting (options and largest step); step overrides its step."""
    options, largest = setting
    largest = largest if step is None else step
    phases = ["p0_in", "p90_in", "p180_in", "p270_in"]
    lines = ["pavdrive lane, PRBS7 at 16 Gb/s", ""]
    lines += [f".include {files[key]}" for key in ("header", "netlist", "lane", *BLOCKS, "farend")]
    lines += [f".param wire_scale={wire_scale}",
              # 1 Gohm from every node gives the retimer's dynamic nodes a DC path, so the
              # operating point converges at fast; it loads a node by 1 nA at most.
              f".options {options}",
              # Without a start near the idle levels of the pads and cathodes, every stepping
              # method can end with the laser diode reversed (typical with KLU, slow without).
              ".nodeset v(pada)=0.9 v(padb)=1.1 v(xfe.cathode)=0.95 v(xfe.replica_cathode)=1.15", ""]

    # The kit flops have a supply of their own, so the lane's energy leaves them out.
    lines += ["* supplies", "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Vlogic logic 0 {vdd}", ""]

    lines.append("* quarter-rate phases, started as a divide-by-two leaves reset")
    lines += stimulus.quadrature(phases, PHASE_PERIOD, PHASE_PERIOD, EDGE, "{vdd}", SOURCE_OHMS,
                                 breakpoints=False, corner=CORNER) + [""]
    lines.append("* CK2 pair")
    lines.append(pulse("ck2", "ck2", ck2_fall + CK2_PERIOD / 2, CK2_PERIOD, breakpoints=False))
    lines.append(pulse("ck2b", "ck2b", ck2_fall + CK2_PERIOD / 2, CK2_PERIOD, vdd_first=True, breakpoints=False))

    lines.append("* 16:8 stage output flops, data inverted for QN")
    for lane, lane_levels in enumerate(stimulus.lane_bits(bits)):
        first_change = times["first_launch"] + CK2_PERIOD / 2
        lines += stimulus.pwl_source(f"data{lane}", f"data{lane}", lane_levels, first_change, CK2_PERIOD, EDGE, 0,
                                     "{vdd}", SOURCE_OHMS, invert=True, corner=CORNER)
        lines.append(f"xflop{lane} 0 logic ck2 data{lane} d{lane} {FLOP}")
    lines.append("")

    lines.append("* static codes")
    for prefix, width in CODE_WIDTHS.items():
        for node, level in code_bits(prefix, codes[prefix], width):
            lines.append(f"Rtie_{node} {node} {'vdd' if level else '0'} {TIE_OHMS}")
    lines.append("")

    lines += ["* idle until warm, reference current",
              *stimulus.pwl_source("idle", "idle", [1, 0], IDLE_RELEASE, CK2_PERIOD, EDGE, 0, "{vdd}", SOURCE_OHMS,
                                   corner=CORNER),
              "Iiref 0 iref 100u", ""]

    ports = ([f"d{lane}" for lane in range(8)] + ["ck2", "ck2b"] + phases
             + [node for prefix, width in CODE_WIDTHS.items() for node, _ in code_bits(prefix, 0, width)]
             + ["idle", "iref", "pada", "padb", "vanode", "vdd", "0"])
    lines += ["* lane and far end", "xtx " + " ".join(ports) + " pavdrive_tx",
              "xfe pada padb vanode farend", ""]

    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [f".tran {STEP:.6g} {times['stop']:.6g} 0 {largest:.6g}", ".end", ""]
    return "\n".join(lines)


def save_list(measure_stress, deck, top):
    devices = measure_stress.devices_from_netlist([deck], top)
    saves = [JUNCTION, "v(pada)", "v(padb)", "v(vdd)", "v(vanode)", "i(vvdd)", "i(vvanode)"]
    return devices, saves + [name for name in measure_stress.vector_names(devices) if name not in saves]


def eye_plot(path, time, signal, start, stop, phase, corner, bits, notes):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = (time >= start) & (time <= stop)
    folded = ((time[window] - start - (phase - 0.5) * UI) % (2 * UI)) / UI
    current = signal[window] * 1e3
    breaks = np.flatnonzero(np.diff(folded) < 0) + 1
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=90)
    for piece_time, piece_current in zip(np.split(folded, breaks), np.split(current, breaks)):
        axes.plot(piece_time, piece_current, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("junction current (mA)")
    axes.set_title(f"Laser junction eye, {corner}, {bits} bits, schematic" + "".join(f"\n{note}" for note in notes),
                   fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS), help="own header and netlist; without it the "
                        "run takes SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    parser.add_argument("--outdir", type=Path, help="run folder (default build/lane/CORNER)")
    parser.add_argument("--behavioural", default="", help="comma list of blocks taken from benches/behavioural")
    parser.add_argument("--bits", type=int, default=300, help="bits in the compare window")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1)
    parser.add_argument("--png", type=Path, help="eye plot")
    parser.add_argument("--step", type=float, help="largest time step, s (default that of each solver setting)")
    return parser.parse_args()


def setup(args):
    behavioural = {name.strip() for name in args.behavioural.split(",") if name.strip()}
    if behavioural - set(BLOCKS):
        raise BenchError(f"unknown block in --behavioural: {', '.join(sorted(behavioural - set(BLOCKS)))}")
    if behavioural and not args.corner:
        raise BenchError("a behavioural stand-in is never run under sign-off; use --corner")
    if args.corner:
        folder = (args.outdir or ROOT / "build" / "lane" / args.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        simulate.own_header(args.corner, header)
        netlist = own_netlist(folder / "netlist.spice")
        corner = args.corner
    else:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; give --corner to run outside signoff") from None
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"cannot read {path}")
    return corner, folder, lane_files(header, netlist, behavioural)


def lane_files(header, netlist, behavioural=()):
    """Every file of the lane's deck; a lost device or a missing file is refused."""
    if "IS MISSING" in Path(netlist).read_text():
        raise BenchError(f"{netlist} holds a device that the netlister lost (IS MISSING)")
    files = {"header": Path(header), "netlist": Path(netlist), "lane": ROOT / "lane" / "txlane.sp",
             **block_files(set(behavioural)), "farend": ROOT / "benches" / "farend.sp"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return files


def bits_needed(bits_compared, on_transistors=BLOCKS):
    """Line bits that a run with this compare window sends, from its first byte on."""
    ck2_fall = CK2_FALL + (CLOCK_INSERTION if "clocking" in on_transistors else 0.0)
    return schedule(bits_compared, ck2_fall)["total"]


def retimer_windows(raw, start, stop):
    """Setup and hold of every register of the 8:4 retimer from start to stop, and the tightest."""
    from pavdrive.measure import windows

    vdd = float(np.median(raw.vector("v(vdd)")))
    found = {}
    for name, clock, data, period in RETIMER:
        found[name] = windows.window(raw.time, raw.vector(clock), raw.vector(data), vdd / 2, start, stop, period)
    for group in ("w", "u", "sel", "r"):
        members = [name for name in found if name.rstrip("0123456789") == group]
        print(f"retimer {group}: setup " + " ".join(f"{found[name].setup * 1e12:.1f}" for name in members) +
              ", hold " + " ".join(f"{found[name].hold * 1e12:.1f}" for name in members) + " ps")
    return windows.tightest(found)


def run_lane(corner, folder, files, codes, line_bits, bits_compared=300, wire_scale=1, step=None, png=None):
    """Run the lane on these codes and line bits, print its figures, and return them with the window."""
    from pavdrive.measure import bits as measure_bits
    from pavdrive.measure import edges, energy, eye, raw as measure_raw, stress

    check_codes(codes)
    on_transistors = [block for block in BLOCKS if files[block].parent.name == "lane"]
    print(f"corner {corner}, blocks on transistors: {', '.join(on_transistors) or 'none'}, "
          f"far end {files['farend'].relative_to(ROOT)}, wire loads x{wire_scale}")
    print("codes " + ", ".join(f"{name} {value}" for name, value in codes.items()))

    ck2_fall = CK2_FALL + (CLOCK_INSERTION if "clocking" in on_transistors else 0.0)
    times = schedule(bits_compared, ck2_fall)
    if len(line_bits) < times["total"]:
        raise BenchError(f"the run needs {times['total']} line bits and got {len(line_bits)}")
    if any(bit not in (0, 1) for bit in line_bits):
        raise BenchError("a line bit is neither 0 nor 1")
    bits = list(line_bits[:times["total"]])

    deck = folder / "lane.sp"
    flops = [f"xflop{lane}" for lane in range(8)]
    # The device list needs the deck's own instances, so a first copy is written without saves.
    deck.write_text(deck_text(files, bits, times, wire_scale, [JUNCTION], ck2_fall, codes, step))
    devices, saves = save_list(stress, deck, ["xtx"] + flops)

    raw_path = folder / "lane.raw"
    _, cpu = simulate.run_settings(
        deck, lambda setting: deck_text(files, bits, times, wire_scale, saves, ck2_fall, codes, step, setting),
        raw_path, "lane run", settings=simulate.LANE_SETTINGS)
    raw = measure_raw.read(raw_path, names=saves)
    time = raw.time
    if time[-1] < times["stop"] * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.4g} s of {times['stop']:.4g} s")
    junction = raw.vector(JUNCTION)
    end = time[-1]

    # data at the junction
    sent = bits[times["first_sent"]:]
    # In a short run a late latency compares so few bits that it can match by chance.
    result = measure_bits.compare(time, junction, sent, UI, COMPARE_START,
                                  max_latency_bits=min(64, bits_compared // 2))
    opening = eye.measure(time, junction, UI, COMPARE_START, end, sent, result.latency_bits,
                          phase_hint=result.phase_ui)
    print(f"latency {result.latency_bits} UI after the compare start at {COMPARE_START * 1e9:g} ns, "
          f"sampling phase {result.phase_ui:.3f} UI, threshold {result.threshold * 1e3:.3f} mA")
    transitions = edges.bit_edges(time, junction, sent, UI, COMPARE_START, result.latency_bits, result.phase_ui)
    print(f"junction edges: {transitions.rises} rising and {transitions.falls} falling, {transitions.partial} partial, "
          f"20-80% of {transitions.low * 1e3:.3f} to {transitions.high * 1e3:.3f} mA")

    # stress over every FinFET of the run, the kit flops of the 16:8 stage included
    if not devices:
        raise BenchError("no FinFET found in the run")
    worst = stress.scan(raw, devices)
    print(f"worst stress on {worst.device} ({worst.pair}) at {worst.time * 1e9:.4g} ns")
    own = stress.scan(raw, ip_devices(devices))
    print(f"worst stress of the IP cells on {own.device} ({own.pair}) at {own.time * 1e9:.4g} ns")

    (setup, setup_name), (hold, hold_name) = retimer_windows(raw, COMPARE_START, end)
    print(f"tightest retimer setup on {setup_name}, hold on {hold_name}")

    supplies = [(raw.vector("v(vdd)"), raw.vector("i(vvdd)")), (raw.vector("v(vanode)"), raw.vector("i(vvanode)"))]
    joules = energy.per_bit(time, supplies, COMPARE_START, end, UI)
    core, anode = (energy.per_bit(time, [supply], COMPARE_START, end, UI) for supply in supplies)

    if png:
        notes = ["wire loads doubled"] if wire_scale == 2 else []
        behavioural = [block for block in BLOCKS if block not in on_transistors]
        if behavioural:
            notes.append("behavioural " + ", ".join(behavioural))
        eye_plot(png, time, junction, COMPARE_START, end, opening.centre_ui, corner, result.compared, notes)

    figures = {
        "bits_compared": result.compared,
        "bit_errors": result.errors,
        "eye_height_ma": opening.height * 1e3,
        "eye_width_ui": opening.width_ui,
        "stress_max_v": worst.max_v,
        "stress_ip_max_v": own.max_v,
        "retimer_setup_ps": setup * 1e12,
        "retimer_hold_ps": hold * 1e12,
        "energy_pj_per_bit": joules * 1e12,
        "energy_vdd_pj_per_bit": core * 1e12,
        "energy_vanode_pj_per_bit": anode * 1e12,
        "junction_rise_ps": transitions.rise * 1e12,
        "junction_fall_ps": transitions.fall * 1e12,
        "junction_rise_slowest_ps": transitions.slowest_rise * 1e12,
        "junction_fall_slowest_ps": transitions.slowest_fall * 1e12,
        "cpu_s_per_bit": cpu / (times["stop"] / UI),
    }
    print(f"cpu seconds: lane run {cpu:.1f} for {times['stop'] * 1e9:.4g} ns")
    print(f"bits_compared = {figures['bits_compared']}")
    print(f"bit_errors = {figures['bit_errors']}")
    for name in ("eye_height_ma", "eye_width_ui", "stress_max_v", "stress_ip_max_v", "retimer_setup_ps", "retimer_hold_ps",
                 "energy_pj_per_bit", "energy_vdd_pj_per_bit", "energy_vanode_pj_per_bit", "junction_rise_ps",
                 "junction_fall_ps", "junction_rise_slowest_ps", "junction_fall_slowest_ps", "cpu_s_per_bit"):
        print(f"{name} = {figures[name]:.4f}")
    window = dict(time=time, junction=junction, sent=sent, latency_bits=result.latency_bits,
                  compare_start=COMPARE_START, end=end, first_sent=times["first_sent"])
    return figures, window


def main():
    args = arguments()
    corner, folder, files = setup(args)
    if not args.corner:
        raise BenchError("under the sign-off the lane takes its codes and data from the logic trained on "
                         "the model: run benches/model.py --lane")
    on_transistors = [block for block in BLOCKS if files[block].parent.name == "lane"]
    line_bits = stimulus.prbs7(bits_needed(args.bits, on_transistors))
    run_lane(corner, folder, files, dict(HAND_CODES), line_bits, args.bits, args.wire_scale, args.step, args.png)


if __name__ == "__main__":
    run_main(main, "lane bench")
