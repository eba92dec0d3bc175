#!/usr/bin/env python3
"""Writes doc/datasheet_results.rst from a sign-off run folder (build/signoff/pavdrive/spec or a copy)."""

import argparse
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import run_folder  # noqa: E402
from pavdrive.run_folder import RunError  # noqa: E402

GENERATOR = "tools/datasheet.py"

# What each bench simulates, and the netlist column that values.csv must show for it
VIEWS = {
    "lane": ("schematic", "schematic"),
    "lane_wire2x": ("schematic", "schematic"),
    "duty": ("schematic", "schematic"),
    "deemph": ("schematic", "schematic"),
    "outstage": ("schematic", "schematic"),
    "walk": ("schematic", "schematic"),
    "biasstep": ("schematic", "schematic"),
    "model": ("model", "schematic"),
    "logic": ("RTL and model", "configured"),
    "flow": ("routed layout", "configured"),
}
FIGURE_VIEWS = {
    "lane.eye_height_err_pct": "model against schematic",
    "lane.eye_width_err_pct": "model against schematic",
    "duty.tj_1e12_ui": "model estimate",
    "duty.rj_ps_rms": "assumed by the estimate",
}

# Lane figures that read the junction against the bits sent, so they carry the pattern and count
LANE_BENCHES = ("lane", "lane_wire2x")
PATTERN = "PRBS7"
EYE_FIGURES = {"bit_errors", "bits_compared", "eye_height_ma", "eye_width_ui", "eye_height_err_pct",
               "eye_width_err_pct"}
EDGE_FIGURES = ("junction_rise_ps", "junction_fall_ps", "junction_rise_slowest_ps", "junction_fall_slowest_ps",
                "energy_vdd_pj_per_bit", "energy_vanode_pj_per_bit")

# The training's length follows the wait that the model bench programs at each corner, and the
# logic bench's normal bring-up runs at the reset wait
TRAINING_FIGURE = "model.duty_train_cycles"
SETTLE_WAIT = re.compile(r"^codes .*, settling wait (\d+) word clocks$", re.MULTILINE)
RESET_TRAINING = re.compile(r"^case normal_bringup: (\S+) \(.*?, (\d+) word clocks of training,", re.MULTILINE)

LAYOUT_WIDTH = 300
LANE_CODES = re.compile(r"^codes bias (\d+), mod (\d+), tap (\d+), dcci (\d+), dccq (\d+)$", re.MULTILINE)

SETTINGS = {"rscale": "R x{}", "cscale": "C x{}", "vanode": "VANODE {} V", "vdd": "VDD {} V", "temp": "{} C"}


class DatasheetError(ValueError):
    pass


def number(value):
    """A figure as the run printed it: 288, 0.7878, 5."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6g}"


def with_unit(value, unit):
    text = value if isinstance(value, str) else number(value)
    return f"{text}%" if unit == "%" else f"{text} {unit}"


def setting(key, value):
    return SETTINGS.get(key, key + " {}").format(value)


def describe(where):
    """'fast rscale=1.15 vanode=2.755' as 'fast, R x1.15, VANODE 2.755 V'."""
    corner, *pairs = where.split()
    parts = [corner]
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not value:
            raise DatasheetError(f"the point {where!r} has a setting without a value")
        parts.append(setting(key, value))
    return ", ".join(parts)


def plain(text):
    """Text with the characters that reStructuredText would read as markup escaped."""
    text = re.sub(r"([\\*|`])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def joined(items, word="and"):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" {word} " + items[-1]


# Rows and their points

def limits(path, config=None):
    """Corners and rows of the locked limits, with the rows of the project's own configuration."""
    if not Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table.get("corner", [])]
    rows = list(table.get("spec", []))
    if config is not None:
        if not Path(config).is_file():
            raise DatasheetError(f"missing {config}")
        with open(config, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corners or no rows")
    for row in rows:
        if not ("min" in row or "max" in row) or "." not in row.get("figure", ""):
            raise DatasheetError(f"row {row.get('name')} has no limit or no bench figure")
        if row["figure"].split(".")[0] not in VIEWS:
            raise DatasheetError(f"row {row['name']} takes its figure from {row['figure']}, whose view is not known")
    return corners, rows


def points(row, corners):
    """Every point that the row is judged at, named as values.csv names it."""
    at = row.get("at", {})
    keys = sorted(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [" ".join([corner] + [f"{key}={value}" for key, value in zip(keys, combination)])
            for corner in row.get("corners", corners) for combination in itertools.product(*choices)]


def corners_text(row, corners):
    text = joined(row.get("corners", corners))
    at = row.get("at", {})
    if not at:
        return text
    parts = []
    for key in sorted(at):
        choice = at[key] if isinstance(at[key], list) else [at[key]]
        parts.append(setting(key, joined([str(value) for value in choice], "or")))
    return f"{text} with {joined(parts)}"


def margin(row, value):
    bounds = []
    if "max" in row:
        bounds.append(row["max"] - value)
    if "min" in row:
        bounds.append(value - row["min"])
    return min(bounds)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least " + with_unit(row["min"], row["unit"]))
    if "max" in row:
        parts.append("at most " + with_unit(row["max"], row["unit"]))
    return " and ".join(parts)


def gather(folder, corners, rows):
    """Each row's values by point, checked against the limits and against the benches' logs."""
    found = {}
    for value in run_folder.values(folder):
        found.setdefault(value.row, {})
        if value.where in found[value.row]:
            raise DatasheetError(f"values.csv holds {value.row} at {value.where} twice")
        found[value.row][value.where] = value
    unknown = sorted(set(found) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the limits do not: {', '.join(unknown)}")

    gathered = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        expected = points(row, corners)
        held = found.get(row["name"], {})
        missing = [where for where in expected if where not in held]
        if missing:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
        extra = sorted(set(held) - set(expected))
        if extra:
            raise DatasheetError(f"row {row['name']} has figures at points it is not judged at: {', '.join(extra)}")
        view, netlist = VIEWS[bench]
        entries = []
        for where in expected:
            value = held[where]
            if value.unit != row["unit"]:
                raise DatasheetError(f"row {row['name']} at {where} is in {value.unit}, not {row['unit']}")
            if value.netlist != netlist:
                raise DatasheetError(f"row {row['name']} at {where} ran on {value.netlist!r}, but the datasheet "
                                     f"labels the {bench} bench {view}")
            logged = run_folder.figure(folder, bench, where, name)
            if not math.isclose(logged, value.value, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"row {row['name']} at {where} is {value.value} in values.csv and {logged} "
                                     f"in its bench's log")
            bits = None
            if bench in LANE_BENCHES and name in EYE_FIGURES:
                bits = run_folder.figure(folder, bench, where, "bits_compared")
            entries.append((where, value.value, bits))
        gathered[row["name"]] = entries
    return gathered


# Open items

def open_items(path):
    if not Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"the open item {key} gives no reason")
        items.append((key, reason.strip()))
    return items


def pending_rows(items, name):
    return {key.rsplit(":", 1)[-1] for key, _ in items if key.startswith(f"{name}:spec:")}


# Text

def table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            text.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return text + [""]


def status(row, entries, pending):
    """(group, status text, worst point) of one row."""
    worst = min(entries, key=lambda entry: margin(row, entry[1]))
    met = margin(row, worst[1]) >= 0
    if row.get("stretch"):
        return ("stretch met", "met (stretch)", worst) if met else \
            ("stretch unmet", "not met (stretch, gates nothing)", worst)
    if met:
        return "met", "met", worst
    if row.get("out_of_reach") and row["name"] in pending:
        return "reach", "not met, recorded as out of reach", worst
    return "unmet", "not met, an open item" if row["name"] in pending else "not met", worst


def figure_text(row, entries):
    unit = row["unit"]
    if len(entries) <= 3:
        text = " / ".join(number(value) for _, value, _ in entries)
        text = with_unit(text, unit)
        counts = [bits for _, _, bits in entries if bits is not None]
        if counts:
            text += f" ({PATTERN}, {' / '.join(number(bits) for bits in counts)} bits)"
        return text
    worst = min(entries, key=lambda entry: margin(row, entry[1]))
    low, high = min(value for _, value, _ in entries), max(value for _, value, _ in entries)
    return (f"{with_unit(worst[1], unit)} at {describe(worst[0])}, the worst of {len(entries)} points "
            f"from {number(low)} to {with_unit(high, unit)}")


def training_condition(folder, entries):
    """'with settle_wait 43 / 57 / 32 (841 at reset)': the wait of each corner's model run, and the
    training of the logic bench's normal bring-up at the reset wait."""
    waits = []
    for where, _, _ in entries:
        found = SETTLE_WAIT.findall(run_folder.log_text(folder, "model", where))
        if len(found) != 1:
            raise DatasheetError(f"the model log at {where} gives the settling wait {len(found)} times, not once")
        waits.append(found[0])
    found = RESET_TRAINING.findall(run_folder.log_text(folder, "logic", "typical"))
    if len(found) != 1:
        raise DatasheetError(f"the logic log gives the normal bring-up's training {len(found)} times, not once")
    verdict, cycles = found[0]
    if verdict != "pass":
        raise DatasheetError(f"the logic log's normal bring-up reads {verdict}, so its training is not quoted")
    return f"with settle_wait {' / '.join(waits)} ({cycles} at reset)"


def where_text(row, corners, entries):
    if len(entries) <= 3:
        return " / ".join(describe(where) for where, _, _ in entries)
    return corners_text(row, corners)


def results_table(folder, rows, corners, gathered, pending):
    lines, counts = [], {"met": [], "unmet": [], "reach": [], "stretch met": [], "stretch unmet": []}
    for row in rows:
        entries = gathered[row["name"]]
        group, text, worst = status(row, entries, pending)
        bench = row["figure"].split(".")[0]
        view = FIGURE_VIEWS.get(row["figure"], VIEWS[bench][0])
        figure = figure_text(row, entries)
        if row["figure"] == TRAINING_FIGURE:
            figure += " " + training_condition(folder, entries)
        lines.append([f"``{row['name']}``", plain(row.get("about", "")), view, where_text(row, corners, entries),
                      limit_text(row), figure, text])
        counts[group].append((row, worst))
    header = ["Row", "What is judged", "View", "Corners", "Limit", "Figure", "Status"]
    return table(header, lines, widths=[12, 30, 9, 13, 9, 16, 11]), counts


def summary(rows, counts):
    binding = len(rows) - len(counts["stretch met"]) - len(counts["stretch unmet"])
    sentences = [f"Of the {binding} binding rows, {len(counts['met'])} are met."]
    for row, worst in counts["reach"]:
        sentences.append(f"``{row['name']}`` is not met and is recorded as out of reach, with "
                         f"{with_unit(worst[1], row['unit'])} at {describe(worst[0])} against "
                         f"{limit_text(row)} as its best figure.")
    for row, worst in counts["unmet"]:
        sentences.append(f"``{row['name']}`` is not met ({with_unit(worst[1], row['unit'])} at "
                         f"{describe(worst[0])} against {limit_text(row)}).")
    stretch = counts["stretch met"] + counts["stretch unmet"]
    if stretch:
        met = [f"``{row['name']}``" for row, _ in counts["stretch met"]]
        unmet = [f"``{row['name']}`` ({with_unit(worst[1], row['unit'])} at {describe(worst[0])} against "
                 f"{limit_text(row)})" for row, worst in counts["stretch unmet"]]
        text = f"Of the {len(stretch)} stretch rows, which gate nothing, "
        if met and unmet:
            text += f"{joined(met)} {'is' if len(met) == 1 else 'are'} met and {joined(unmet)} " \
                    f"{'is' if len(unmet) == 1 else 'are'} not."
        elif met:
            text += "all are met." if len(met) > 1 else f"{met[0]} is met."
        else:
            text += f"none is met: {joined(unmet)}."
        sentences.append(text)
    return " ".join(sentences)


def lane_points(rows, gathered):
    seen = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in LANE_BENCHES:
            for where, _, _ in gathered[row["name"]]:
                if (bench, where) not in seen:
                    seen.append((bench, where))
    if not seen:
        raise DatasheetError("no row takes a lane figure")
    return seen


def lane_table(folder, points_seen, edges):
    header = ["Point", "Codes, mod / bias / post / DCC I / DCC Q", "Bits compared / errors", "Eye height (mA)",
              "Eye width (UI)"]
    if edges:
        header += ["Rise / fall, mean (ps)", "Rise / fall, slowest (ps)", "Energy, VDD / VANODE / both (pJ/bit)"]
    else:
        header += ["Energy, both supplies (pJ/bit)"]
    lines = []
    for bench, where in points_seen:
        figures = {name: run_folder.figure(folder, bench, where, name)
                   for name in ("bits_compared", "bit_errors", "eye_height_ma", "eye_width_ui", "energy_pj_per_bit")}
        found = run_folder.printed(folder, bench, where)
        printed_edges = [name for name in EDGE_FIGURES if name in found]
        if edges:
            figures.update({name: run_folder.figure(folder, bench, where, name) for name in EDGE_FIGURES})
        elif printed_edges:
            raise DatasheetError(f"the {bench} log at {where} prints {printed_edges[0]}; "
                                 "leave out --without-edges")
        codes = LANE_CODES.findall(run_folder.log_text(folder, bench, where))
        if len(codes) != 1:
            raise DatasheetError(f"the {bench} log at {where} gives the lane's codes {len(codes)} times, not once")
        bias, mod, post, dcc_i, dcc_q = codes[0]
        label = describe(where) + (", wire loads doubled" if bench == "lane_wire2x" else "")
        line = [label, f"{mod} / {bias} / {post} / {dcc_i} / {dcc_q}",
                f"{number(figures['bits_compared'])} / {number(figures['bit_errors'])}",
                f"{figures['eye_height_ma']:.4f}", f"{figures['eye_width_ui']:.3f}"]
        if edges:
            line += [f"{figures['junction_rise_ps']:.1f} / {figures['junction_fall_ps']:.1f}",
                     f"{figures['junction_rise_slowest_ps']:.1f} / {figures['junction_fall_slowest_ps']:.1f}",
                     f"{figures['energy_vdd_pj_per_bit']:.3f} / {figures['energy_vanode_pj_per_bit']:.3f} / "
                     f"{figures['energy_pj_per_bit']:.3f}"]
            split = figures["energy_vdd_pj_per_bit"] + figures["energy_vanode_pj_per_bit"]
            if abs(split - figures["energy_pj_per_bit"]) > 2e-4 + 1e-3 * figures["energy_pj_per_bit"]:
                raise DatasheetError(f"the {bench} log at {where} splits {figures['energy_pj_per_bit']} pJ/bit "
                                     f"into parts that add up to {split:.4f}")
        else:
            line.append(f"{figures['energy_pj_per_bit']:.3f}")
        lines.append(line)
    return table(header, lines)


def jitter_table(folder, corners):
    terms, totals = None, []
    values = {}
    for corner in corners:
        found, total = run_folder.budget(folder, corner)
        names = [(term, source) for term, _, source in found]
        if terms is None:
            terms = names
        elif names != terms:
            raise DatasheetError(f"the jitter estimate at {corner} has other terms than at {corners[0]}")
        printed = run_folder.figure(folder, "duty", corner, "tj_1e12_ui")
        if abs(printed - total) > 1e-4:
            raise DatasheetError(f"the jitter estimate at {corner} totals {total}, the bench printed {printed}")
        values[corner] = [value for _, value, _ in found]
        totals.append(total)
    lines = [[term, source] + [f"{values[corner][index]:.4f}" for corner in corners]
             for index, (term, source) in enumerate(terms)]
    lines.append(["total at 1e-12", "estimate"] + [f"{total:.4f}" for total in totals])
    return table(["Term (UI)", "Source"] + list(corners), lines)


def figure_lines(name, caption, width=None):
    lines = [f".. figure:: plots/{name}"]
    if width:
        lines.append(f"   :width: {width}")
    return lines + ["", f"   {caption}", ""]


def plots_text(folder, corners, plots, run):
    """The plots with captions that name the run, each refused if its file is missing."""
    lines = []
    named = [("channel_loss.png", "Loss of the far-end model's 7 mm module trace in 50 ohm, from the project's "
              "own RLGC model (ngspice AC run).")]
    for corner in corners:
        bits = run_folder.figure(folder, "lane", corner, "bits_compared")
        named.append((f"junction_eye_{corner}.png", f"Laser junction eye at {corner}, {PATTERN}, {number(bits)} "
                      f"bits, schematic, from the lane bench of the {run}."))
    seeds = [number(run_folder.figure(folder, "deemph", corner, "seeds")) for corner in corners]
    named += [("bathtub.png", f"Bathtub of the jitter estimate at each corner, from the duty bench of the {run}. "
               "It is a model estimate built from the terms above, with the random term as a Gaussian of the "
               "assumed rms on each side, and not a measured error rate."),
              ("deemph_scan.png", f"De-emphasis at the laser junction against the post code, schematic, "
               f"{' / '.join(seeds)} mismatch seeds at {' / '.join(corners)}, from the deemph bench of the {run}."),
              ("training_trace.png", "Trial codes of the four duty searches in the logic bench's normal "
               f"bring-up (RTL and model), from the {run}."),
              ("flow_layout.png", f"The logic's routed layout from the flow of the {run} (routing metal and "
               "cell outlines).")]
    for name, caption in named:
        if not (Path(plots) / name).is_file():
            raise DatasheetError(f"missing {Path(plots) / name}: run make plots first")
        lines += figure_lines(name, caption, LAYOUT_WIDTH if name == "flow_layout.png" else None)
    return lines


def run_name(args):
    kind = "clean-clone sign-off run" if args.clean_clone else "sign-off run"
    return f"{kind} of commit {args.commit}"


def run_text(args):
    details = []
    if args.date:
        details.append(args.date)
    if args.wall_s is not None:
        details.append(f"{args.wall_s:,.0f} s wall")
    if args.cpu_s is not None:
        details.append(f"{args.cpu_s:,.0f} CPU s user")
    return run_name(args) + (f" ({', '.join(details)})" if details else "")


def write(args):
    folder = Path(args.run)
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    corners, rows = limits(args.limits, args.config)
    gathered = gather(folder, corners, rows)
    items = open_items(args.pending)
    pending = pending_rows(items, args.name)
    results, counts = results_table(folder, rows, corners, gathered, pending)
    lane = lane_table(folder, lane_points(rows, gathered), not args.without_edges)
    jitter = jitter_table(folder, corners)
    figures = plots_text(folder, corners, args.plots, run_name(args))

    run = run_text(args)
    lines = [f".. Generated by {GENERATOR} from the {run}. Run the generator again rather than editing.", ""]
    lines += ["Results", "-------", "",
              f"Every figure below was printed by the {run}, and every row of the specification is "
              "listed with the corners it is judged at.", "",
              summary(rows, counts), ""]
    lines += results
    lines += ["Lane at each corner", "~~~~~~~~~~~~~~~~~~~", "",
              f"The whole transistor lane (schematic) on {PATTERN} at the laser junction, at every point that a "
              "row of the lane takes. The edge times are 20 to 80% of the mean one and zero levels at the "
              "sampling instant, over every transition of the compared bits.", ""]
    if args.without_edges:
        lines += ["The lane bench of this run printed no edge times and no energy of each supply, so the "
                  "table leaves them out. Later runs print them.", ""]
    lines += lane
    lines += ["Jitter estimate at each corner", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The duty bench's estimate of total jitter at 1e-12, an estimate from the model and not a "
              "measured error rate.", ""]
    lines += jitter
    lines += ["Plots", "~~~~~", ""] + figures
    lines += ["Open items", "~~~~~~~~~~", "", "The project's list of open items at the time of writing.", ""]
    lines += table(["Item", "Reason"], [[f"``{key}``", plain(reason)] for key, reason in items], widths=[20, 80])

    text = "\n".join(lines).rstrip() + "\n"
    unread = re.search(r"(?<![\w.])(nan|inf|None)(?!\w)", text)
    if unread:
        raise DatasheetError(f"the results would hold {unread.group(1)!r}")
    Path(args.out).write_text(text)
    return text


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/pavdrive/spec")
    parser.add_argument("--commit", required=True, help="the commit that the run checked out")
    parser.add_argument("--date", help="the run's date")
    parser.add_argument("--wall-s", type=float, help="the run's wall time, s")
    parser.add_argument("--cpu-s", type=float, help="the run's CPU time of user processes, s")
    parser.add_argument("--clean-clone", action="store_true", help="the run is CI's, in a clean clone")
    parser.add_argument("--without-edges", action="store_true",
                        help="the run's lane bench predates the edge times and the energy of each supply")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "pavdrive.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "pavdrive.toml",
                        help="configuration whose own rows join the locked ones")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--name", default="pavdrive", help="the configuration's name in the open items")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_results.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="folder of the plots")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        write(args)
    except (DatasheetError, RunError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
