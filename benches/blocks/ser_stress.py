#!/usr/bin/env python3
"""FinFET stress of the clock path, the serializer and the 16:8 stage's kit flops at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import kitcell  # noqa: E402
import lane  # noqa: E402
from pavdrive import simulate, stimulus  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.measure import raw as measure_raw, stress  # noqa: E402

CELLS = ("clkbuf", "dcc", "dff", "mux2", "mux4")
LIMIT = 0.77
# the settled figure starts here
SETTLE = 1e-9
TAPS = """* transistor copy of 32 tap-select inputs on each output
.subckt tap_inputs in vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2 m=32
N2 out in vss vss nmos_lvt l=20n nfin=2 m=32
C1 in vss 4.8f
C2 out vss 4.8f
.ends
"""


def expanded_text(path, depth=0):
    """Text of a netlist with its .include files in place."""
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    pieces = []
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = Path(path).parent / target
            if not target.is_file():
                raise BenchError(f"{path} includes {target}, which is missing")
            pieces.append(expanded_text(target, depth + 1))
        else:
            pieces.append(line)
    return "\n".join(pieces)


def flop_ports(text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise BenchError(f"{cell} is not in its netlist")
    ports = [port.upper() for port in match[1].split()]
    for needed in ("VSS", "VDD", "CLK", "D"):
        if needed not in ports:
            raise BenchError(f"{cell} has no {needed} port")
    outputs = [port for port in ports if port in ("Q", "QN")]
    if len(outputs) != 1 or len(ports) != 5:
        raise BenchError(f"{cell} is not a plain flop with one Q or QN ({' '.join(ports)})")
    return ports


def flop_netlist(args, folder):
    if args.flop_netlist:
        path = args.flop_netlist.resolve()
        if not path.is_file():
            raise BenchError(f"cannot read {path}")
        text = path.read_text()
    else:
        netlist = args.kit_netlist
        options = dict(junctions=not args.bare, resistor_floor=args.resistor_floor)
        text = kitcell.convert(args.flop, netlist, **options)
        if args.clock_buffer:
            text += "\n" + kitcell.convert(args.clock_buffer, netlist, **options)
        path = folder / "kit.spice"
        path.write_text(text)
    return path, text


def deck_text(args, files, ports, ck2_fall, bits, stop):
    phases = ["p0_in", "p90_in", "p180_in", "p270_in"]
    lines = ["pavdrive clock path, serializer and 16:8 kit flops, FinFET stress", ""]
    lines += [f".include {path}" for path in files]
    lines += [f".param wire_scale={args.wire_scale}",
              # as the lane deck: the kit cells' micro-ohm resistors need KLU and a shunt
              ".options klu method=gear rshunt=1e9", "",
              "Vvdd vdd 0 {vdd}", "Vlogic logic 0 {vdd}", ""]

    lines.append("* quarter-rate phases, started as a divide-by-two leaves reset, and the CK2 pair")
    lines += stimulus.quadrature(phases, lane.PHASE_PERIOD, lane.PHASE_PERIOD, lane.EDGE, "{vdd}", lane.SOURCE_OHMS)
    lines.append(lane.pulse("ck2", "ck2", ck2_fall + lane.CK2_PERIOD / 2, lane.CK2_PERIOD))
    lines.append(lane.pulse("ck2b", "ck2b", ck2_fall + lane.CK2_PERIOD / 2, lane.CK2_PERIOD, vdd_first=True))

    clock = "ck2"
    if args.clock_buffer:
        lines.append(f"xckbuf 0 logic ck2 ck2_flops {args.clock_buffer}")
        clock = "ck2_flops"

    lines.append("* 16:8 stage output flops")
    inverted = "QN" in ports
    first_launch = (ck2_fall + lane.CK2_PERIOD / 2) % lane.CK2_PERIOD
    for index, levels in enumerate(stimulus.lane_bits(bits)):
        source = stimulus.pwl(levels, first_launch + lane.CK2_PERIOD / 2, lane.CK2_PERIOD, lane.EDGE,
                              0, "{vdd}", invert=inverted)
        nets = {"VSS": "0", "VDD": "logic", "CLK": clock, "D": f"data{index}", "Q": f"d{index}",
                "QN": f"d{index}"}
        lines += [f"Vdata{index} data{index}_source 0 {source}",
                  f"Rdata{index} data{index}_source data{index} {lane.SOURCE_OHMS}",
                  f"xflop{index} " + " ".join(nets[port] for port in ports) + f" {args.flop}"]
    lines.append("")

    lines.append("* DCC codes at mid scale")
    codes = [f"dcc{pair}{bit}" for pair in "iq" for bit in reversed(range(6))]
    for node in codes:
        lines.append(f"Rtie_{node} {node} {'vdd' if node.endswith('5') else '0'} {lane.TIE_OHMS}")
    lines.append("")

    lines += ["xclk " + " ".join(phases + codes) + " p0 p90 p180 p270 vdd 0 clocking",
              "xser " + " ".join(f"d{index}" for index in range(8))
              + " ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd 0 serializer",
              TAPS] + [f"xload_{net} {net} vdd 0 tap_inputs" for net in ("main", "mainb", "post", "postb")]
    return lines


def crossings_of(time, wave, level, rising=None):
    above = wave > level
    places = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        places = places[above[places + 1] == rising]
    fraction = (level - wave[places]) / (wave[places + 1] - wave[places])
    return time[places] + fraction * (time[places + 1] - time[places])


def clock_to_q(raw, clock, half):
    """Delays from each clock rise to the flop outputs' crossings that follow it within half a period."""
    time = raw.time
    rises = crossings_of(time, raw.vector(f"v({clock})"), half, rising=True)
    delays = []
    for index in range(8):
        for moment in crossings_of(time, raw.vector(f"v(d{index})"), half):
            before = rises[rises < moment]
            if moment > SETTLE and before.size and moment - before[-1] < lane.CK2_PERIOD / 2:
                delays.append(moment - before[-1])
    if not delays:
        raise BenchError("the kit flops' outputs never change after a clock rise")
    return np.array(delays)


def run_setup(args):
    """Header, cell netlist and run folder; a run by hand also converts its own kit cells."""
    if not args.corner:
        if args.flop != lane.FLOP or args.bare or args.clock_buffer or args.flop_netlist or args.resistor_floor:
            raise BenchError("flop options need a corner on the command line")
        bench = simulate.setup("ser_stress")
        return bench, [bench.header, bench.netlist]
    outdir = args.outdir or ROOT / "build" / "ser_stress" / args.corner
    # the cells are copied into the run folder, so that a later rescan reads what was simulated
    bench = simulate.setup("ser_stress", args.corner, outdir=outdir, cells=CELLS, cell_folder=args.cells)
    flop_path, _ = flop_netlist(args, bench.folder)
    return bench, [bench.header, bench.netlist, flop_path]


def run(args):
    bench, files = run_setup(args)
    corner, folder = bench.corner, bench.folder
    files += [ROOT / "lane" / "clocking.sp", ROOT / "lane" / "serializer.sp"]
    text = "\n".join(expanded_text(path) for path in files)
    if "IS MISSING" in text:
        raise BenchError("a netlist holds a device that the netlister lost (IS MISSING)")
    ports = flop_ports(text, args.flop)

    ck2_fall = lane.CK2_FALL + lane.CLOCK_INSERTION
    bits = stimulus.prbs7(8 * args.bytes)
    stop = args.bytes * lane.CK2_PERIOD
    body = deck_text(args, files, ports, ck2_fall, bits, stop)

    deck = folder / "lane.sp"
    tops = ["xclk", "xser"] + [f"xflop{index}" for index in range(8)]
    if args.clock_buffer:
        tops.append("xckbuf")
    deck.write_text("\n".join(body + [".end", ""]))
    devices = stress.devices_from_netlist([deck], tops)
    watched = ["v(main)", "v(vdd)", "v(ck2)"] + [f"v(d{index})" for index in range(8)]
    if args.clock_buffer:
        watched.append("v(ck2_flops)")
    saves = watched + [name for name in stress.vector_names(devices) if name not in watched]
    tail = [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    tail += [f".tran {args.step:.6g} {stop:.6g} 0 {args.step:.6g}", ".end", ""]
    deck.write_text("\n".join(body + tail))

    raw_path = folder / "lane.raw"
    _, cpu = simulate.run(deck, raw_path)
    raw = measure_raw.read(raw_path, names=saves)
    time = raw.time
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")

    # the serializer must be running, or a quiet circuit would pass
    main = raw.vector("v(main)")
    half = float(np.mean(raw.vector("v(vdd)"))) / 2
    crossings = int(np.count_nonzero(np.diff(main[time > SETTLE] > half)))
    if crossings < 8:
        raise BenchError(f"main crosses VDD/2 only {crossings} times after {SETTLE * 1e9:g} ns")

    late = measure_raw.Raw(raw.path, raw.title, raw.names, raw.data[time >= SETTLE])
    whole = stress.scan(raw, devices)
    settled = stress.scan(late, devices)
    own = [device for device in devices if not device.name.startswith(("xflop", "xckbuf"))]
    own_whole = stress.scan(raw, own)
    own_settled = stress.scan(late, own)

    # every cell instance on its own, worst first
    groups = {}
    for device in devices:
        groups.setdefault(device.name.rsplit(".", 1)[0], []).append(device)
    rows = sorted(((stress.scan(late, members), name) for name, members in groups.items()),
                  key=lambda row: -row[0].max_v)
    print(f"corner {corner}, flop {args.flop}{' bare' if args.bare else ''}"
          f"{', clock through ' + args.clock_buffer if args.clock_buffer else ''}, "
          f"{len(devices)} FinFETs, {crossings} crossings of main")
    print(f"whole run: {whole.max_v:.4f} V on {whole.device} ({whole.pair}) at {whole.time * 1e9:.4g} ns")
    print(f"after {SETTLE * 1e9:g} ns: {settled.max_v:.4f} V on {settled.device} ({settled.pair})"
          f" at {settled.time * 1e9:.4g} ns")
    print(f"information, clock path and serializer alone: {own_whole.max_v:.4f} V on {own_whole.device}"
          f" ({own_whole.pair}) at {own_whole.time * 1e9:.4g} ns, after {SETTLE * 1e9:g} ns"
          f" {own_settled.max_v:.4f} V on {own_settled.device} ({own_settled.pair})")
    over = [name for result, name in rows if result.max_v > LIMIT]
    print(f"instances above {LIMIT} V after {SETTLE * 1e9:g} ns: {len(over)}")
    for result, name in rows[:args.show]:
        print(f"  {name}: {result.max_v:.4f} V on {result.device} ({result.pair}) at {result.time * 1e9:.4g} ns")
    delays = clock_to_q(raw, "ck2_flops" if args.clock_buffer else "ck2", half)
    print(f"information, kit flop clock-to-q after {SETTLE * 1e9:g} ns: {len(delays)} edges,"
          f" mean {np.mean(delays) * 1e12:.3f} ps, longest {np.max(delays) * 1e12:.3f} ps")
    print(f"cpu seconds: {cpu:.1f}")
    print(f"stress_max_v = {whole.max_v:.4f}")
    print(f"stress_settled_v = {settled.max_v:.4f}")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--outdir", type=Path, help="run folder (default build/ser_stress/CORNER)")
    parser.add_argument("--cells", type=Path, default=ROOT / "build" / "cells", help="cell netlists")
    parser.add_argument("--flop", default=lane.FLOP, help="kit flop of the 16:8 stage")
    parser.add_argument("--kit-netlist", type=Path, help="kit library netlist (default the R library under $PDK_ROOT)")
    parser.add_argument("--flop-netlist", type=Path, help="netlist of the flop, included as it is")
    parser.add_argument("--bare", action="store_true", help="kit cells without junction areas")
    parser.add_argument("--resistor-floor", type=float, help="kit resistors raised to this, ohm")
    parser.add_argument("--clock-buffer", help="kit buffer between CK2 and the flops' clock")
    parser.add_argument("--bytes", type=int, default=9, help="bytes of PRBS7, one every 500 ps")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1)
    parser.add_argument("--step", type=float, default=lane.STEP, help="largest time step, s")
    parser.add_argument("--show", type=int, default=8, help="instances listed")
    return parser.parse_args()


if __name__ == "__main__":
    run_main(lambda: run(arguments()), "stress bench")
