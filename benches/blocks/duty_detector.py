#!/usr/bin/env python3
"""Block bench of the duty detector: dutyfilt ripple, settling and gain; dutycmp offset, delay and stress."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import mismatch, simulate  # noqa: E402
from pavdrive.bench import BenchError, run_main  # noqa: E402
from pavdrive.measure import duty, raw as measure_raw, stress  # noqa: E402

PERIOD = 250e-12
EDGE = 15e-12
SOURCE_OHMS = 100
STEP = 1e-12

# filter run: settle at 45/55, step to 55/45, settle again
DUTY_LOW = 45
DUTY_HIGH = 55
DUTY_STEP_AT = 90e-9
FILTER_STOP = 260e-9
WINDOW = 10e-9

# comparator runs: one decision from the operating point, clock low (precharge) before it
CLOCK_RISE = 0.2e-9
CLOCK_HIGH = 1.0e-9
DECISION_STOP = 1.4e-9
# out is read just before the second rising clock edge
HELD_UNTIL = CLOCK_RISE + 1.9 * CLOCK_HIGH
OFFSET_RANGE = 0.040
OFFSET_STEPS = 10
SMALL_INPUT = 1e-3
FIRST_SEED = 1
WORKERS = 2

CELLS = ("dutyfilt", "dutycmp")


# Run set-up

def header_vdd(path):
    match = re.search(r"(?im)^\.param\b.*\bvdd\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise BenchError(f"{path} sets no vdd")
    return float(match[1])


def setup(args):
    outdir = args.outdir or (ROOT / "build" / "blocks" / f"duty_{args.corner}" if args.corner else None)
    return simulate.setup("duty", args.corner, outdir=outdir, cells=CELLS)


def run_ngspice(deck, folder):
    """Run one deck in its own folder and return the raw file."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    simulate.run(path, folder / "run.raw")
    return folder / "run.raw"


# Decks

def pulse(name, plus, minus, low, high, delay, width):
    return (f"V{name} {plus} {minus} PULSE({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g}"
            f" {width:.6g} {PERIOD:.6g})")


def filter_deck(header, netlist, vdd):
    """The clock pair at 45/55 stepping to 55/45, into the filter and the comparator's inputs."""
    low = DUTY_LOW / 100
    extra = (DUTY_HIGH - DUTY_LOW) / 100
    # A second source in series adds the extra high time right behind each fall, from the step on,
    # so the pair keeps its 15 ps edges through the change.
    lines = [
        "duty filter: ripple, settling and gain", "",
        f".include {header}", f".include {netlist}", ".param wire_scale=1", "",
        "Vvdd vdd 0 {vdd}", "",
        "* clock pair behind 100 ohm",
        pulse("ckp_base", "ckp_join", "0", 0, "{vdd}", 0, low * PERIOD - EDGE),
        pulse("ckp_extra", "ckp_source", "ckp_join", 0, "{vdd}", DUTY_STEP_AT + low * PERIOD,
              extra * PERIOD - EDGE),
        f"Rckp ckp_source ckp {SOURCE_OHMS}",
        pulse("ckn_base", "ckn_join", "0", "{vdd}", 0, 0, low * PERIOD - EDGE),
        pulse("ckn_extra", "ckn_source", "ckn_join", 0, "{-vdd}", DUTY_STEP_AT + low * PERIOD,
              extra * PERIOD - EDGE),
        f"Rckn ckn_source ckn {SOURCE_OHMS}", "",
        "* comparator idle in precharge, as between decisions",
        "Vclk clk_source 0 0", f"Rclk clk_source clk {SOURCE_OHMS}",
        "Vswap swap_source 0 0", f"Rswap swap_source swap {SOURCE_OHMS}", "",
        "Xfilter ckp ckn avgp avgn 0 dutyfilt",
        "Xcomparator avgp avgn swap clk out vdd 0 dutycmp", "",
        "* filters start at the mean of their phase",
        f".ic v(xfilter.midp)={vdd * low:.6g} v(avgp)={vdd * low:.6g}"
        f" v(xfilter.midn)={vdd * (1 - low):.6g} v(avgn)={vdd * (1 - low):.6g}",
        ".save v(avgp) v(avgn) v(ckp) v(ckn)",
        f".tran {STEP:.6g} {FILTER_STOP:.6g} 0 {2 * STEP:.6g}",
        ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist, difference, swap, seed=None, held=None,
                    stop=DECISION_STOP, swap_toggle=None, saves=None):
    """The comparator behind the filter, its inputs at VDD/2 plus and minus half the difference."""
    # Trapezoidal integration stalls at the swap edge at FF, 85 C and 0.665 V (time step too
    # small at 10 ns); Gear runs through it, as a half step does.
    # The seed goes ahead of the header, because ngspice keeps the first seed it reads and the
    # sign-off header sets one of its own.
    lines = ["duty comparator: decisions", ""]
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += [f".include {header}", f".include {netlist}", ".param wire_scale=1", ".options method=gear"]
    lines += ["", "Vvdd vdd 0 {vdd}",
              "* input levels behind 100 ohm and the filter",
              f"Vinp inp_source 0 {{vdd/2+{difference / 2:.9g}}}",
              f"Vinn inn_source 0 {{vdd/2-{difference / 2:.9g}}}",
              f"Rinp inp_source ckp {SOURCE_OHMS}", f"Rinn inn_source ckn {SOURCE_OHMS}",
              "Xfilter ckp ckn avgp avgn 0 dutyfilt", "",
              "* one decision a clock period, 15 ps edges behind 100 ohm",
              f"Vclk clk_source 0 PULSE(0 {{vdd}} {CLOCK_RISE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g}"
              f" {CLOCK_HIGH - EDGE:.6g} {2 * CLOCK_HIGH:.6g})"]
    if swap_toggle is None:
        lines.append(f"Vswap swap_source 0 {'{vdd}' if swap else 0}")
    else:
        first, second = ("{vdd}", 0) if swap else (0, "{vdd}")
        lines.append(f"Vswap swap_source 0 PULSE({first} {second} {swap_toggle:.6g} {EDGE:.6g}"
                     f" {EDGE:.6g} {2 * swap_toggle - EDGE:.6g} {4 * swap_toggle:.6g})")
    lines += [f"Rclk clk_source clk {SOURCE_OHMS}", f"Rswap swap_source swap {SOURCE_OHMS}",
              "Xcomparator avgp avgn swap clk out vdd 0 dutycmp", ""]
    if held is not None:
        lines.append(f".ic v(xcomparator.hold)={'{vdd}' if held else 0}"
                     f" v(xcomparator.hold_b)={0 if held else '{vdd}'}")
    lines.append(".save " + " ".join(saves) if saves else ".save v(out) v(clk)")
    lines += [f".tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}", ".end", ""]
    return "\n".join(lines)


# Filter

def measure_filter(header, netlist, folder, vdd):
    raw = measure_raw.read(run_ngspice(filter_deck(header, netlist, vdd), folder / "filter"))
    time = raw.time
    if time[-1] < FILTER_STOP * 0.999:
        raise BenchError(f"the filter run stopped at {time[-1]:.4g} s")
    plus, minus = raw.vector("v(avgp)"), raw.vector("v(avgn)")
    difference = plus - minus
    before = (DUTY_STEP_AT - WINDOW, DUTY_STEP_AT)
    after = (FILTER_STOP - WINDOW, FILTER_STOP)

    ripples = [duty.peak_to_peak(time, wave, *window, detrend=True) for wave in (plus, minus)
               for window in (before, after)]
    level_before = duty.mean(time, difference, *before)
    level_after = duty.mean(time, difference, *after)
    settling = duty.settling_time(time, difference, DUTY_STEP_AT, level_before, level_after)
    gain = duty.gain_per_percent(DUTY_LOW, level_before, DUTY_HIGH, level_after)
    differential = max(duty.peak_to_peak(time, difference, *window, detrend=True) for window in (before, after))
    common = duty.mean(time, (plus + minus) / 2, *after)
    return dict(ripple=max(ripples), differential=differential, settling=settling, gain=gain,
                before=level_before, after=level_after, common=common)


# Comparator

def decision(header, netlist, folder, difference, swap, seed, vdd):
    raw = measure_raw.read(run_ngspice(comparator_deck(header, netlist, difference, swap, seed), folder))
    out = raw.vector("v(out)")
    if raw.time[-1] < DECISION_STOP * 0.999:
        raise BenchError(f"{folder}: the run stopped early")
    level = out[-1]
    if level > 0.9 * vdd:
        return True
    if level < 0.1 * vdd:
        return False
    raise BenchError(f"{folder}: out at {level:.3f} V is no logic level {DECISION_STOP * 1e9:g} ns in")


def offset(header, netlist, folder, seed, swap, vdd):
    """Input difference at which out turns high, for one seed and swap setting."""
    runs = iter(range(1000))

    def decide(difference):
        return decision(header, netlist, folder / f"seed{seed}_swap{swap}_{next(runs)}", difference,
                        swap, seed, vdd)

    return duty.threshold(decide, -OFFSET_RANGE, OFFSET_RANGE, OFFSET_STEPS)


def decision_delay(header, netlist, folder, vdd, difference, devices_of):
    """Clock edge to out for a small input that turns the held decision over; and its stress."""
    held = difference < 0
    saves = ["v(out)", "v(clk)"]
    deck = comparator_deck(header, netlist, difference, False, held=held, stop=HELD_UNTIL,
                           saves=saves)
    name = "delay_" + ("falling" if held else "rising")
    devices = devices_of(deck, folder / name)
    deck = comparator_deck(header, netlist, difference, False, held=held, stop=HELD_UNTIL,
                           saves=saves + [v for v in stress.vector_names(devices) if v not in saves])
    raw = measure_raw.read(run_ngspice(deck, folder / name))
    time, out = raw.time, raw.vector("v(out)")
    seconds = duty.delay(time, raw.vector("v(clk)"), out, vdd / 2, True, not held)
    # held through the precharge half until the next rising edge
    if (out[-1] > vdd / 2) == held:
        raise BenchError(f"{name}: out did not hold its decision through the precharge")
    return seconds, stress.scan(raw, devices)


def toggling_stress(header, netlist, folder, devices_of):
    """Decisions with the swap turning between them, so the latch resolves to each side in turn."""
    periods = 6
    stop = CLOCK_RISE + 2 * CLOCK_HIGH * periods
    saves = ["v(out)"]
    deck = comparator_deck(header, netlist, 0.02, False, stop=stop,
                           swap_toggle=2 * CLOCK_HIGH, saves=saves)
    devices = devices_of(deck, folder / "stress")
    deck = comparator_deck(header, netlist, 0.02, False, stop=stop,
                           swap_toggle=2 * CLOCK_HIGH,
                           saves=saves + [v for v in stress.vector_names(devices) if v not in saves])
    raw = measure_raw.read(run_ngspice(deck, folder / "stress"))
    return stress.scan(raw, devices)


def measure_comparator(header, netlist, folder, vdd, seeds, offsets=True):
    def devices_of(deck, place):
        place.mkdir(parents=True, exist_ok=True)
        (place / "devices.sp").write_text(deck)
        return stress.devices_from_netlist([place / "devices.sp"], ["xcomparator"])

    # decision time and stress without mismatch
    delays = []
    worst = []
    for difference in (SMALL_INPUT, -SMALL_INPUT):
        seconds, scanned = decision_delay(header, netlist, folder, vdd, difference, devices_of)
        delays.append(seconds)
        worst.append(scanned)
    worst.append(toggling_stress(header, netlist, folder, devices_of))

    result = dict(delays=delays, stress=max(worst, key=lambda result: result.max_v))
    if not offsets:
        return result

    # offsets over the seeds, mismatch on every FinFET
    text, count = mismatch.with_mismatch(netlist.read_text())
    drawn = folder / "cells_mismatch.spice"
    drawn.write_text(text)
    jobs = [(seed, swap) for seed in seeds for swap in (0, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda job: offset(header, drawn, folder / "offset", *job, vdd), jobs))
    result.update(offsets=dict(zip(jobs, found)), devices=count)
    return result


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--outdir", type=Path, help="run folder (default build/blocks/duty_CORNER)")
    parser.add_argument("--part", choices=("filter", "comparator", "decision", "both"),
                        help="decision: the comparator's delay and stress without the offset search", default="both")
    parser.add_argument("--seeds", type=int, default=12, help="mismatch seeds, from seed 1")
    return parser.parse_args()


def main():
    args = arguments()
    if args.seeds < 1:
        raise BenchError("at least one seed")
    bench = setup(args)
    folder, header, netlist = bench.folder, bench.header, bench.netlist
    vdd = header_vdd(header)
    print(f"corner {bench.corner}, vdd {vdd:g} V, schematic netlists {netlist}", flush=True)

    if args.part in ("filter", "both"):
        result = measure_filter(header, netlist, folder, vdd)
        print(f"filter: difference {result['before'] * 1e3:.3f} mV at {DUTY_LOW}/{100 - DUTY_LOW}, "
              f"{result['after'] * 1e3:.3f} mV at {DUTY_HIGH}/{100 - DUTY_HIGH}, common mode "
              f"{result['common'] * 1e3:.1f} mV, differential ripple {result['differential'] * 1e3:.4f} mV pp")
        print(f"filter_ripple_mv = {result['ripple'] * 1e3:.4f}")
        print(f"filter_settling_ns = {result['settling'] * 1e9:.3f}")
        print(f"filter_gain_mv_per_pct = {result['gain'] * 1e3:.4f}")

    if args.part == "decision":
        result = measure_comparator(header, netlist, folder, vdd, [], offsets=False)
        worst = result["stress"]
        print(f"worst stress on {worst.device} ({worst.pair}) at {worst.time * 1e9:.4g} ns")
        print(f"comparator_decision_ns = {max(result['delays']) * 1e9:.4f}")
        print(f"comparator_stress_max_v = {worst.max_v:.4f}")

    if args.part in ("comparator", "both"):
        seeds = list(range(FIRST_SEED, FIRST_SEED + args.seeds))
        result = measure_comparator(header, netlist, folder, vdd, seeds)
        print(f"mismatch: delvtrand on {result['devices']} FinFETs, {mismatch.sigma_mv_per_fin():g} mV "
              "per fin scaled by 1/sqrt(fins)")
        offsets = result["offsets"]
        for seed in seeds:
            straight, swapped = offsets[(seed, 0)], offsets[(seed, 1)]
            print(f"seed {seed}: offset {straight * 1e3:+.3f} mV straight, {swapped * 1e3:+.3f} mV swapped, "
                  f"sum {(straight + swapped) * 1e3:+.3f} mV")
        straight = [offsets[(seed, 0)] for seed in seeds]
        swapped = [offsets[(seed, 1)] for seed in seeds]
        if len(seeds) > 1 and len(set(straight)) == 1:
            raise BenchError("every seed gave the same offset, so the seeds did not reach the mismatch")
        sums = [a + b for a, b in zip(straight, swapped)]
        worst = result["stress"]
        print(f"worst stress on {worst.device} ({worst.pair}) at {worst.time * 1e9:.4g} ns")
        print(f"comparator_seeds = {len(seeds)}")
        print(f"comparator_sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
        print(f"comparator_offset_straight_worst_mv = {duty.worst_magnitude(straight)[0] * 1e3:.3f}")
        print(f"comparator_offset_swapped_worst_mv = {duty.worst_magnitude(swapped)[0] * 1e3:.3f}")
        print(f"comparator_offset_rms_mv = {(sum(v * v for v in straight) / len(straight)) ** 0.5 * 1e3:.3f}")
        print(f"comparator_swap_sum_worst_mv = {duty.worst_magnitude(sums)[0] * 1e3:.3f}")
        print(f"comparator_decision_ns = {max(result['delays']) * 1e9:.4f}")
        print(f"comparator_stress_max_v = {worst.max_v:.4f}")


if __name__ == "__main__":
    run_main(main, "duty detector bench")
