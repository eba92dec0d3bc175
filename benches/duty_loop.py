#!/usr/bin/env python3
"""Closed duty loop in one transient: DCC and detector on transistors, pavdrive_logic in Icarus."""

import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive.bench import run_main  # noqa: E402
from pavdrive import simulate  # noqa: E402
from pavdrive.measure import duty, raw as measure_raw  # noqa: E402

spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
duty_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty_bench)

WRAPPER = ROOT / "benches" / "duty_loop" / "duty_loop.sv"
SOURCE_OHMS = duty_bench.SOURCE_OHMS

# 44 word clocks cover the filter's 41.8 ns settling to 1/32 at typical; slow needs 55
SETTLE_WAIT = {"typical": 44, "fast": 44, "slow": 56}
LENGTH_CAP = 900e-9
READ_BEFORE_END = 0.6e-9

# The loop keeps the 1 ps step of its recorded runs, and reads its residuals with straight lines.
STEP = 1e-12


class LoopError(Exception):
    pass


def chain(pair, seed):
    """One pair as in the duty bench, with its codes, swap and clock from the logic's bridges."""
    high = duty_bench.INPUT_HIGH[pair]
    width = f"{{{high}*{duty_bench.PERIOD:.6g}-{duty_bench.EDGE:.6g}}}"
    lines = [
        f"* {pair.upper()} pair",
        duty_bench.pulse(f"ckp_{pair}", f"ckp_source_{pair}", 0, "{vdd}", width),
        duty_bench.pulse(f"ckn_{pair}", f"ckn_source_{pair}", "{vdd}", 0, width),
        f"Rckp_{pair} ckp_source_{pair} ckp_in_{pair} {SOURCE_OHMS}",
        f"Rckn_{pair} ckn_source_{pair} ckn_in_{pair} {SOURCE_OHMS}",
        f"Xbuf_p_{pair} ckp_in_{pair} buf_p_{pair} vdd 0 clkbuf",
        f"Xbuf_n_{pair} ckn_in_{pair} buf_n_{pair} vdd 0 clkbuf",
        f"Xdcc_{pair} buf_p_{pair} buf_n_{pair} ckp_{pair} ckn_{pair} "
        + " ".join(f"code{bit}_{pair}" for bit in range(5, -1, -1)) + " vdd 0 dcc",
        f"Xload_p_{pair} ckp_{pair} vdd 0 clk_load", f"Xload_n_{pair} ckn_{pair} vdd 0 clk_load",
        f"Xfilter_{pair} ckp_{pair} ckn_{pair} avgp_{pair} avgn_{pair} 0 dutyfilt",
    ]
    lines += [f"Rcode{bit}_{pair} code{bit}_drive_{pair} code{bit}_{pair} {SOURCE_OHMS}" for bit in range(5, -1, -1)]
    lines += [f"Xcomparator_{pair} avgp_{pair} avgn_{pair} swap clk out_{pair} vdd 0 dutycmp",
              f"Xsync_{pair} out_{pair} vdd 0 logic_input", ""]
    return lines


def deck(header, cells, seed, pairs, presets, vdd, binary):
    lines = [f"duty loop: seed {seed}, pairs {', '.join(pairs)}", "",
             f".options seed={seed}", f".include {header}", f".include {cells}", ".param wire_scale=1", "",
             "Vvdd vdd 0 {vdd}", "",
             "* swap and comparator clock, shared by both pairs",
             f"Rswap swap_drive swap {SOURCE_OHMS}", f"Rclk clk_drive clk {SOURCE_OHMS}", ""]
    for pair in pairs:
        lines += chain(pair, seed)
    if "q" not in pairs:
        lines += ["* no Q pair: its decisions stay low", "Vout_q out_q 0 0", ""]

    # bridges and the logic
    code_bits = {pair: [f"{pair}{bit}" for bit in range(5, -1, -1)] for pair in ("i", "q")}
    digital_out = ["done", "clk_bit", "swap_bit"] + code_bits["i"] + code_bits["q"] + ["ready", "fault"]
    analog_out = ["done_v", "clk_drive", "swap_drive"]
    for pair in ("i", "q"):
        analog_out += [f"code{bit}_drive_{pair}" if pair in pairs else f"unused{bit}_{pair}" for bit in range(5, -1, -1)]
    analog_out += ["ready_v", "fault_v"]
    half = vdd / 2
    lines += [
        "* logic: bridges with 15 ps edges; the analog side drives through 100 ohm",
        f".model to_bits adc_bridge(in_low={half:.6g} in_high={half:.6g} rise_delay=1p fall_delay=1p)",
        f".model to_volts dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=15p t_fall=15p)",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{binary}\"] delay=1p",
        "Adecisions [out_i out_q] [det_i det_q] to_bits",
        f"Alogic [det_i det_q] [{' '.join(digital_out)}] sequencer",
        f"Adrivers [{' '.join(digital_out)}] [{' '.join(analog_out)}] to_volts", "",
        "* filters preset at the phase means of code 32, where they settle during reset",
    ]
    for pair in pairs:
        plus, minus = presets[pair]
        lines.append(f".ic v(xfilter_{pair}.midp)={plus:.9g} v(avgp_{pair})={plus:.9g}"
                     f" v(xfilter_{pair}.midn)={minus:.9g} v(avgn_{pair})={minus:.9g}")
    saves = ["v(clk)", "v(swap)", "v(done_v)", "v(ready_v)", "v(fault_v)"]
    for pair in pairs:
        saves += [f"v(ckp_{pair})", f"v(ckn_{pair})", f"v(avgp_{pair})", f"v(avgn_{pair})", f"v(out_{pair})"]
    lines += ["", ".control", f"stop when v(done_v) > {half:.6g}",
              f"tran {STEP:.6g} {LENGTH_CAP:.6g} 0 {STEP:.6g}",
              f"write run.raw {' '.join(saves)}", "rusage totaltime", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text):
    decisions = [dict(time=float(m[1]), swapped=int(m[2]), code_i=int(m[3]), out_i=int(m[4]),
                      code_q=int(m[5]), out_q=int(m[6]))
                 for m in re.finditer(r"loop decision at ([0-9.]+) ns: swap (\d), i (\d+) -> ([01x]), "
                                      r"q (\d+) -> ([01x])", text)
                 if "x" not in (m[4], m[6])]
    result = re.search(r"loop result at ([0-9.]+) ns: ready ([01]) fault_timeout ([01]) dcc_i (\d+) dcc_q (\d+)", text)
    if not result:
        raise LoopError("the log holds no loop result line: the sequencer did not finish inside the run")
    return decisions, dict(time=float(result[1]), ready=int(result[2]), fault=int(result[3]),
                           dcci=int(result[4]), dccq=int(result[5]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS), required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--pairs", default="i", help="pairs on transistors: i or i,q")
    args = parser.parse_args()
    pairs = [name.strip() for name in args.pairs.split(",") if name.strip()]
    if not pairs or pairs[0] != "i" or any(name not in ("i", "q") for name in pairs):
        raise LoopError("--pairs must be i or i,q")

    setup = simulate.setup("duty_loop", args.corner, outdir=ROOT / "build" / "duty_loop" / f"{args.corner}_seed{args.seed}")
    bench = duty_bench.Bench(setup, pairs)

    # filter presets from a short run of each pair at code 32
    presets = {}
    for pair in pairs:
        short = duty_bench.Pair(bench, args.seed, pair)
        try:
            measured = short.duty(32)
        finally:
            short.close()
        presets[pair] = (measured["mean_ckp"], measured["mean_ckn"])

    folder = setup.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "duty_loop.vvp"
    settle = SETTLE_WAIT[setup.corner]
    done = subprocess.run(["iverilog", "-g2012", "-s", "duty_loop", f"-Pduty_loop.SETTLE_WAIT={settle}", "-o", str(binary),
                           *map(str, sorted((ROOT / "rtl").glob("*.sv"))), str(WRAPPER)],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()}")
    path = folder / "run.sp"
    path.write_text(deck(setup.header, bench.cells, args.seed, pairs, presets, setup.vdd, binary))
    text, cpu = simulate.run(path)
    decisions, result = parse_log(text)
    raw_path = folder / "run.raw"
    if not raw_path.exists():
        raise LoopError(f"{raw_path} was not written")
    raw = measure_raw.read(raw_path)
    end = raw.time[-1]
    if raw.vector("v(done_v)")[-1] < setup.vdd / 2:
        raise LoopError(f"the run ended at {end * 1e9:.1f} ns before the sequencer finished")

    print(f"corner {setup.corner}, seed {args.seed}, pairs {', '.join(p.upper() for p in pairs)}, settling wait "
          f"{settle} word clocks, schematic netlist with mismatch")
    for step in decisions:
        print(f"decision at {step['time']:.1f} ns: {'swapped' if step['swapped'] else 'straight'}, "
              f"I code {step['code_i']} -> {step['out_i']}, Q code {step['code_q']} -> {step['out_q']}")
    print(f"result at {result['time']:.1f} ns: ready {result['ready']}, fault_timeout {result['fault']}, "
          f"dcc_i {result['dcci']}, dcc_q {result['dccq']}")
    for pair in pairs:
        for phase in ("ckp", "ckn"):
            fraction, _ = duty.duty_cycle(raw.time, raw.vector(f"v({phase}_{pair})"), setup.vdd / 2,
                                          duty_bench.PERIOD, end - READ_BEFORE_END)
            print(f"loop_residual_{pair}_{phase}_pct = {duty.error_pct(fraction):+.4f}")
    print(f"loop_cpu_min = {cpu / 60:.1f}")
    print(f"loop_simulated_ns = {end * 1e9:.1f}")


if __name__ == "__main__":
    run_main(main, "duty loop")
