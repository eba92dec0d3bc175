#!/usr/bin/env python3
"""Trial pulse fit through the retime flops, muxes and clock path, for the model's eye against the lane's."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lane  # noqa: E402
import model  # noqa: E402
from pavdrive import simulate, stimulus  # noqa: E402
from pavdrive.measure import raw as measure_raw, response  # noqa: E402

UI = model.UI
# clock path delay of the four phases (the lane bench's figures)
INSERTION = {"typical": 80e-12, "slow": 98e-12, "fast": 68e-12}
RETIME_CLOCK = {0: "p270", 1: "p0", 2: "p90", 3: "p180"}
CODES = dict(mod=63, bias=0, tap=3, dcci=32, dccq=32)


def deck(setup, bits, insertion):
    phases = ["p0_in", "p90_in", "p180_in", "p270_in"]
    lines = ["trial pulse run: retime flops, muxes, clock path, output stage and far end", "",
             *model.includes(setup, ROOT / "lane" / "clocking.sp", ROOT / "lane" / "outstage.sp",
                             ROOT / "benches" / "farend.sp"),
             ".param wire_scale=1", f".options {model.STAGE_OPTIONS}",
             ".nodeset v(pada)=0.9 v(padb)=1.1 v(xfe.cathode)=0.95 v(xfe.replica_cathode)=1.15", "",
             "Vvdd vdd 0 {vdd}", "Vvanode vanode 0 {vanode}", "Iiref 0 iref 100u", ""]
    lines += [lane.pulse(f"phase{index}", node, index * UI, 4 * UI) for index, node in enumerate(phases)]

    # Lane k's flop takes bit 4c + k on the phase one slot ahead of its main slot, so its input
    # changes two UI before that edge.
    for k in range(4):
        source = stimulus.pwl(bits[k::4], (k + 1) * UI + insertion, 4 * UI, model.EDGE, 0, "{vdd}")
        lines += [f"Vnext{k} next{k}_source 0 {source}", f"Rnext{k} next{k}_source next{k} {model.SOURCE_OHMS}",
                  f"xr{k} next{k} {RETIME_CLOCK[k]} lane{k} lane{k}_b vdd 0 dff"]
    lines += ["xmain lane0 lane1 lane2 lane3 p0 p90 p180 p270 main mainb vdd 0 mux4",
              "xpost lane3 lane0 lane1 lane2 p0 p90 p180 p270 post postb vdd 0 mux4"]

    codes_ports = [node for pair in ("i", "q") for node, _ in model.code_levels(f"dcc{pair}", 0)]
    for pair in ("i", "q"):
        for node, level in model.code_levels(f"dcc{pair}", CODES[f"dcc{pair}"]):
            lines.append(f"Rtie_{node} {node} {'vdd' if level else '0'} {model.TIE_OHMS}")
    lines.append("xclk " + " ".join(phases + codes_ports + ["p0", "p90", "p180", "p270", "vdd", "0"]) + " clocking")

    release = model.IDLE_RELEASE_BITS * UI
    lines += [f"Vidle idle_source 0 PWL(0 {{vdd}} {release - model.EDGE / 2:.6g} {{vdd}}"
              f" {release + model.EDGE / 2:.6g} 0)", f"Ridle idle_source idle {model.TIE_OHMS}"]
    for name, width in (("mod", 6), ("bias", 6), ("tap", 4)):
        for node, level in model.code_levels(name, CODES[name], width):
            lines.append(f"Rtie_{node} {node} {'vdd' if level else '0'} {model.TIE_OHMS}")
    lines += [f"xout {model.STAGE_PORTS} outstage", "xfe pada padb vanode farend", f".save {model.JUNCTION}",
              f".tran {model.STEP:.6g} {len(bits) * UI + insertion + 4 * UI:.6g} 0 {model.STEP:.6g}", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(INSERTION), required=True)
    parser.add_argument("--tables", type=Path, required=True,
                        help="model_eye folder of a model bench run at the corner (its DAC tables)")
    parser.add_argument("--line-bits", type=Path,
                        help="line_bits.txt of a model bench --lane run: model eye over that lane's bits")
    args = parser.parse_args()
    setup = simulate.setup("mux_pulse", args.corner)
    insertion = INSERTION[args.corner]
    bits, places = model.pulse_pattern()

    folder = setup.folder / "pulse"
    _, cpu = model.checked_run(folder / "pulse.sp", deck(setup, bits, insertion), folder / "pulse.raw")
    raw = measure_raw.read(folder / "pulse.raw")
    junction = raw.vector(model.JUNCTION) * 1e3
    fitted = response.bit_samples(raw.time, junction, insertion + places["fit_from"] * UI, UI, model.FIT_BITS,
                                  model.STEPS)
    baseline, pulse, misfit = response.fit_pulse(fitted, bits, places["fit_from"], model.SPAN_BITS, model.STEPS)
    history = bits[:places["check_from"] + model.CHECK_BITS]
    predicted = response.superpose(baseline, pulse, history, model.STEPS)[places["check_from"] * model.STEPS:]
    measured = response.bit_samples(raw.time, junction, insertion + places["check_from"] * UI, UI,
                                    model.CHECK_BITS, model.STEPS)
    print(f"cpu {cpu:.1f} s, fit {misfit:.4f} mA rms, check {np.sqrt(np.mean((predicted - measured) ** 2)):.4f} mA rms")

    # pulse file beside the bench run's DAC tables, for model.model_eye
    out = setup.folder / "model_eye"
    out.mkdir(parents=True, exist_ok=True)
    for name in ("dac_mod.txt", "dac_bias.txt"):
        (out / name).write_text((args.tables / name).read_text())
    taken = (args.tables / "pulse.txt").read_text().split("\n")[0].split()
    (out / "pulse.txt").write_text(f"{baseline:.9g} {taken[1]} {taken[2]}\n"
                                   + "\n".join(f"{value:.9g}" for value in pulse) + "\n")
    print(f"pulse written to {out / 'pulse.txt'}")

    if args.line_bits:
        line_bits = [int(word) for word in args.line_bits.read_text().split()]
        times = lane.schedule(300, lane.CK2_FALL + lane.CLOCK_INSERTION)
        dacs = {name: [float(word) for word in (out / f"dac_{name}.txt").read_text().split()] for name in ("mod", "bias")}
        own = model.model_eye(setup.folder / "model_lane", dacs, dict(baseline=baseline, pulse=pulse), CODES,
                              line_bits[:times["total"]], times["first_sent"])
        print(f"model eye over the lane's bits: {own['height_ma']:.4f} mA, {own['width_ui']:.4f} UI "
              f"({own['compared']} bits, {own['errors']} errors)")


if __name__ == "__main__":
    main()
