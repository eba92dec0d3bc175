#!/usr/bin/env python3
"""The datasheet's plots from a sign-off run folder: junction eyes, bathtub, de-emphasis and training."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from scipy.special import erfc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import budget, logicsim, run_folder  # noqa: E402
from pavdrive.run_folder import RunError  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
PATTERN = "PRBS7"
SIZE_IN = (6, 4)
DPI = 100
MOST_BYTES = 100_000
BER_FLOOR = 1e-16
POST_CODES = 11
DEEMPH_MIN_DB = 6.0

SEED_LINE = re.compile(r"^information: seed (\d+), .*dB by code ((?:-?\d+\.\d+ ?)+), (\d+) steps")
FORMULA_LINE = re.compile(r"^information: 20 log10\(32/\(32-2k\)\) by code ((?:-?\d+\.\d+ ?)+)$")


class PlotError(ValueError):
    pass


def save(figure, path):
    """PNG of about 600 x 400 px in a palette of 64 colours, refused over 100 kB."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MOST_BYTES}")
    print(f"wrote {path} ({size} bytes)")


# Junction eyes

def eye(run, corner, commit, out):
    # the lane bench writes its eye into its own lane folder; a copied run may hold it one up
    source = run / "lane" / corner / "lane" / f"eye_{corner}.png"
    if not source.is_file():
        source = run / "lane" / corner / f"eye_{corner}.png"
    if not source.is_file():
        raise RunError(f"missing {source}")
    bits = run_folder.figure(run, "lane", corner, "bits_compared")
    errors = run_folder.figure(run, "lane", corner, "bit_errors")
    height = run_folder.figure(run, "lane", corner, "eye_height_ma")
    width = run_folder.figure(run, "lane", corner, "eye_width_ui")

    figure = plt.figure(figsize=SIZE_IN)
    axes = figure.add_axes([0.0, 0.0, 1.0, 0.86])
    axes.imshow(plt.imread(source), interpolation="lanczos")
    axes.set_axis_off()
    figure.suptitle(f"Laser junction eye at {corner}, {PATTERN}, {bits:.0f} bits, {errors:.0f} errors, schematic\n"
                    f"{height:.3f} mA, {width:.3f} UI, lane bench of the sign-off run of commit {commit}",
                    fontsize=10)
    save(figure, out / f"junction_eye_{corner}.png")


# Bathtub

def q_function(z):
    return 0.5 * erfc(np.asarray(z) / math.sqrt(2))


def bathtub_curve(deterministic_ui, sigma_ui, phase):
    """Error ratio against the sampling phase, one Gaussian tail from each crossing's outer edge."""
    left = q_function((phase - deterministic_ui / 2) / sigma_ui)
    right = q_function((1 - deterministic_ui / 2 - phase) / sigma_ui)
    return np.minimum(left + right, 0.5)


def opening(deterministic_ui, sigma_ui, ratio):
    """Width in UI over which the curve lies at or under ratio."""
    low, high = 1e-6, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if q_function(middle) > ratio else (low, middle)
    return 1 - deterministic_ui - 2 * high * sigma_ui


def budget_split(run, corner):
    """(deterministic UI, random sigma in UI, total at 1e-12) of the duty bench's estimate."""
    terms, total = run_folder.budget(run, corner)
    rj_ps = run_folder.figure(run, "duty", corner, "rj_ps_rms")
    random_ui = budget.random_ui(rj_ps)
    random = [value for _, value, _ in terms if abs(value - random_ui) < 1e-4]
    if len(random) != 1:
        raise PlotError(f"the estimate at {corner} has no single random term of {random_ui:.4f} UI")
    return total - random[0], rj_ps / budget.UI_PS, total


def bathtub(run, commit, out):
    phase = np.linspace(0, 1, 2001)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        deterministic, sigma, total = budget_split(run, corner)
        width = opening(deterministic, sigma, 1e-12)
        # The curve must open at 1e-12 exactly as wide as the bench's estimate leaves the eye.
        if abs(width - (1 - total)) > 2e-3:
            raise PlotError(f"the bathtub at {corner} opens {width:.4f} UI at 1e-12, the estimate leaves "
                            f"{1 - total:.4f} UI")
        axes.semilogy(phase, np.maximum(bathtub_curve(deterministic, sigma, phase), BER_FLOOR),
                      color=COLOURS[corner], label=f"{corner}, {width:.3f} UI open at 1e-12")
    axes.axhline(1e-12, color="black", linewidth=0.6, linestyle="--")
    axes.set_ylim(BER_FLOOR, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("bit error ratio, estimate")
    axes.set_title("Bathtub from the jitter estimate, model, not a measured error rate\n"
                   f"dual-Dirac with 0.3 ps rms random, sign-off run of commit {commit}", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    save(figure, out / "bathtub.png")


# De-emphasis scan

def deemph_scan(text, where="the deemph log"):
    """dB at each post code for every seed, and the formula's values, from one deemph bench log."""
    seeds = {}
    formula = None
    for line in text.splitlines():
        seed, formula_line = SEED_LINE.match(line), FORMULA_LINE.match(line)
        if seed:
            seeds[int(seed.group(1))] = [run_folder.number(value, f"{where}, seed {seed.group(1)}")
                                         for value in seed.group(2).split()]
        elif formula_line:
            formula = [run_folder.number(value, f"{where}, formula") for value in formula_line.group(1).split()]
        elif "by code" in line:
            raise PlotError(f"{where}: the line {line[:60]!r} is no scan that can be read")
    if not seeds or formula is None:
        raise PlotError(f"{where} holds no seed's scan or no formula")
    for seed, values in seeds.items():
        if len(values) != POST_CODES:
            raise PlotError(f"{where}: seed {seed} has {len(values)} codes, not {POST_CODES}")
    if len(formula) != POST_CODES:
        raise PlotError(f"{where}: the formula has {len(formula)} codes, not {POST_CODES}")
    return seeds, formula


def deemph(run, commit, out):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    codes = np.arange(POST_CODES)
    formula = None
    for corner in CORNERS:
        seeds, formula = deemph_scan(run_folder.log_text(run, "deemph", corner), f"the deemph log at {corner}")
        high = run_folder.figure(run, "deemph", corner, "high_db")
        if abs(min(values[-1] for values in seeds.values()) - high) > 1e-3:
            raise PlotError(f"the seeds at {corner} do not give the printed high_db of {high}")
        for index, values in enumerate(seeds.values()):
            axes.plot(codes, values, color=COLOURS[corner], linewidth=0.8, alpha=0.6,
                      label=f"{corner}, {len(seeds)} seeds" if index == 0 else None)
    axes.plot(codes, formula, color="black", linestyle="--", linewidth=0.8, label="20 log10(32 / (32 - 2k))")
    axes.axhline(DEEMPH_MIN_DB, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xticks(codes)
    axes.set_xlabel("post code k")
    axes.set_ylabel("de-emphasis (dB)")
    axes.set_title("De-emphasis at the laser junction against the post code, schematic\n"
                   f"deemph bench of the sign-off run of commit {commit}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, out / "deemph_scan.png")


# Training trace

def searches(trace):
    """Trial codes and decisions of each of the four searches, in order."""
    found = {}
    for step in trace:
        found.setdefault((step["pair"], step["orientation"]), []).append((step["code"], step["decision"]))
    expected = [(pair, orientation) for pair in ("i", "q") for orientation in ("straight", "swapped")]
    if sorted(found) != sorted(expected):
        raise PlotError(f"the training trace holds searches {sorted(found)}, not the four of both pairs")
    return {key: found[key] for key in expected}


def training(run, commit, out, case="normal"):
    path = run / "logic" / "typical" / case / "run.log"
    if not path.is_file():
        raise RunError(f"missing {path}")
    result = logicsim.parse(path.read_text())
    found = searches(result.trace)

    figure, panels = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    colours = {"straight": "tab:blue", "swapped": "tab:orange"}
    lines = {"straight": "-", "swapped": "--"}
    for axes, pair in zip(panels, ("i", "q")):
        for orientation in ("straight", "swapped"):
            steps = found[(pair, orientation)]
            numbers = np.arange(1, len(steps) + 1)
            codes = [code for code, _ in steps]
            colour = colours[orientation]
            axes.plot(numbers, codes, color=colour, linestyle=lines[orientation], linewidth=1, label=orientation)
            axes.scatter(numbers, codes, s=24, zorder=3, edgecolors=colour,
                         facecolors=[colour if decision == 0 else "white" for _, decision in steps])
        loaded = result.codes[f"dcc{pair}"]
        axes.axhline(loaded, color="black", linewidth=0.6, linestyle=":")
        axes.set_title(f"{pair.upper()} pair, code {loaded} loaded", fontsize=9)
        axes.set_xlabel("search step")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("DCC trial code (filled: bit kept)")
    panels[0].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Duty training in the logic bench's {case} bring-up, RTL and model, "
                    f"{result.train_cycles} word clocks\nsign-off run of commit {commit}", fontsize=10)
    figure.tight_layout()
    save(figure, out / "training_trace.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/pavdrive/spec")
    parser.add_argument("--commit", required=True, help="the commit that the run checked out")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise RunError(f"missing run folder {args.run}")
        for corner in CORNERS:
            eye(args.run, corner, args.commit, args.out)
        bathtub(args.run, args.commit, args.out)
        deemph(args.run, args.commit, args.out)
        training(args.run, args.commit, args.out)
    except (PlotError, RunError, logicsim.LogicSimError, budget.BudgetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
