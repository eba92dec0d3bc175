"""Run folders, corner headers and ngspice calls shared by the block command benches."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pavdrive import kit
from pavdrive.bench import BenchError
from pavdrive.corners import CORNERS, corner_values

ROOT = Path(__file__).resolve().parent.parent

LOG_PROBLEMS = re.compile(r"^\s*error|fatal|aborted|timestep too small|could not be simulated|no such|"
                          r"cannot open|unknown subckt|undefined parameter", re.I)


class SimulationError(BenchError):
    pass


@dataclass
class Setup:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vanode: float
    temp: float
    vdd: float
    process: str
    wire_scale: int = 1


def own_header(corner, path, vanode=None, temp=None, rscale=None):
    values = corner_values(corner)
    if vanode is not None:
        values["vanode"] = vanode
    if temp is not None:
        values["temp"] = temp
    if rscale is not None:
        values["rscale"] = rscale
    path.write_text(
        f"* {corner} corner, vanode {values['vanode']}, {values['temp']} C, rscale {values['rscale']}\n"
        f".include {kit.models(values['process'])}\n"
        ".options seed=1\n"
        f".temp {values['temp']}\n"
        f".param vdd={values['vdd']} vanode={values['vanode']}"
        f" rscale={values['rscale']} cscale={values['cscale']}\n"
    )
    return values


def cell_text(cells=None, folder=None):
    """The named cells' netlists one after the other, or every cell's when none are named."""
    folder = Path(folder or ROOT / "build" / "cells")
    if cells is None:
        paths = sorted(folder.glob("*.spice"))
        if not paths:
            raise SimulationError("build/cells holds no netlist: run make cells")
    else:
        paths = [folder / f"{cell}.spice" for cell in cells]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise SimulationError(f"missing {', '.join(missing)}: run make cells")
    return "".join(path.read_text() + "\n" for path in paths)


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instantiated(text):
    """Names of the subcircuits that X lines of the text call."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX":
            called = [word for word in words[1:] if "=" not in word]
            if not called:
                raise SimulationError(f"an X line calls no subcircuit: {line.strip()[:80]}")
            names.add(called[-1].lower())
    return names


INCLUDE_LINE = re.compile(r"(?i)^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$")


def inlined(text, folder, depth=0):
    """The text with each .include line replaced by the file's own text."""
    if depth > 8:
        raise SimulationError("includes nest deeper than 8")
    lines = []
    for line in text.splitlines():
        found = INCLUDE_LINE.match(line)
        if not found:
            lines.append(line)
            continue
        name = found.group(1).strip("\"'")
        path = Path(name) if os.path.isabs(name) else Path(folder) / name
        try:
            lines.append(inlined(path.read_text(), path.parent, depth + 1))
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    return "\n".join(lines)


def used_cells(netlist_text, folder, *users):
    """The netlist cut to the subcircuits that the users' text calls, with what they call in turn.

    Included files are read in, and comments outside subcircuits dropped. Every other line outside
    a subcircuit is kept in its place. Two jobs at one corner so get the same text for the same
    deck, whichever other cells their netlists carry.
    """
    blocks = []
    current = None
    for line in logical_lines(inlined(netlist_text, folder)):
        if current is None and (not line.strip() or line.lstrip().startswith("*")):
            continue
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise SimulationError(f"a .subckt line out of place: {line.strip()[:80]}")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if head == ".ends":
                blocks.append(current)
                current = None
        else:
            blocks.append((None, [line]))
    if current is not None:
        raise SimulationError(f"subckt {current[0]} has no .ends")
    defined = {name: "\n".join(lines) for name, lines in blocks if name}
    wanted, queue = set(), set().union(*(instantiated(text) for text in users))
    while queue:
        name = queue.pop()
        if name in wanted or name not in defined:
            continue
        wanted.add(name)
        queue |= instantiated(defined[name])
    return "".join("\n".join(lines) + "\n" for name, lines in blocks if name is None or name in wanted)


def own_netlist(path, cells=None, folder=None):
    path.write_text(cell_text(cells, folder))


def workers(default):
    """Threads for a bench's own pool: under signoff the cores it gave the job, else default.

    signoff hands each command bench one of its cores and says so in OMP_NUM_THREADS, so a larger
    pool beside the other jobs would only oversubscribe the machine.
    """
    if "SIGNOFF_DIR" not in os.environ:
        return default
    try:
        given = int(os.environ["OMP_NUM_THREADS"])
    except (KeyError, ValueError):
        return default
    return given if given >= 1 else default


def setup(name, corner=None, vanode=None, temp=None, outdir=None, cells=None, cell_folder=None, wire_scale=1):
    """Header, netlist and run folder: the bench's own with a corner, else the ones that signoff gives.

    With cells named, the own netlist holds just those, and either netlist must define each.
    """
    if wire_scale not in (1, 2):
        raise SimulationError(f"wire loads are estimated (1) or doubled (2), not {wire_scale!r}")
    if corner:
        if corner not in CORNERS:
            raise SimulationError(f"unknown corner {corner}")
        values = dict(CORNERS[corner])
        vanode = values["vanode"] if vanode is None else vanode
        temp = values["temp"] if temp is None else temp
        folder = Path(outdir or ROOT / "build" / name / f"{corner}_{vanode:g}V_{temp:g}C").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        own_header(corner, folder / "header.spice", vanode, temp)
        own_netlist(folder / "netlist.spice", cells, cell_folder)
        result = Setup(corner, folder / "header.spice", folder / "netlist.spice", folder,
                       vanode, temp, values["vdd"], values["process"], wire_scale)
    else:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            values = {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("vanode", "temp", "vdd")}
            process = os.environ["SIGNOFF_PROCESS"]
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; give --corner to run outside signoff") from None
        except ValueError as error:
            raise SimulationError(f"a SIGNOFF_ setting is not a number: {error}") from None
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"cannot read {path}")
        result = Setup(os.environ.get("SIGNOFF_CORNER", "unknown"), header, netlist, folder,
                       values["vanode"], values["temp"], values["vdd"], process, wire_scale)
    text = result.netlist.read_text()
    if "IS MISSING" in text:
        raise SimulationError(f"{result.netlist} holds a device that the netlister lost (IS MISSING)")
    for cell in cells or ():
        if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
            raise SimulationError(f"{result.netlist} has no subckt {cell}")
    return result


# A cold operating point of the output stage or the lane fails now and then under one solver
# setting and converges under another. KLU comes first for its speed.
SOLVER_SETTINGS = ("klu method=gear rshunt=1e9", "klu method=gear rshunt=1e9 noopiter", "method=gear rshunt=1e9")


# The lane and the model bench's pulse run take the trapezoidal rule at a largest step of 1.95 ps,
# which gives the junction eyes of gear at 1 ps within 5 uA at about half the time points (at 2 ps
# the eye at fast came out 5.5 uA low). Both operating points end in source stepping whichever way
# they start, so the first setting goes there at once (about 20 s saved on the lane). Each setting
# is the solver options and the largest step, with gear at 1 ps as the last resort. The pulse
# run's operating point has failed under KLU at slow, so its list starts with the default solver.
TRAP_STEP = 1.95e-12
GEAR_STEP = 1e-12
TO_SOURCE_STEPPING = " noopiter gminsteps=0"
LANE_SETTINGS = (("klu method=trap rshunt=1e9" + TO_SOURCE_STEPPING, TRAP_STEP),
                 ("klu method=trap rshunt=1e9", TRAP_STEP), ("klu method=trap rshunt=1e9 noopiter", TRAP_STEP),
                 ("method=trap rshunt=1e9", TRAP_STEP), ("klu method=gear rshunt=1e9", GEAR_STEP))
PULSE_SETTINGS = (("method=trap rshunt=1e9" + TO_SOURCE_STEPPING, TRAP_STEP), ("method=trap rshunt=1e9", TRAP_STEP),
                  ("klu method=trap rshunt=1e9", TRAP_STEP), ("klu method=trap rshunt=1e9 noopiter", TRAP_STEP),
                  ("method=gear rshunt=1e9", GEAR_STEP))


def run_settings(deck, text_for, raw=None, label="run", settings=SOLVER_SETTINGS):
    """Write the deck for each solver setting in turn and run it; the first that finishes counts."""
    for index, options in enumerate(settings):
        deck.write_text(text_for(options))
        try:
            return run(deck, raw)
        except SimulationError as error:
            # The log's own words would read as an ngspice error in the bench's output.
            print(f"information: the {label} failed under solver setting {index + 1} of {len(settings)}")
            failure = error
    raise failure


def run(deck, raw=None, check=True):
    """Run one deck in its own folder; returns the log text and the CPU seconds.

    With check=False the exit code and the log's error lines are left to the caller, which must
    judge them.
    """
    folder = deck.parent
    kit.write_spiceinit(folder)
    log = deck.with_suffix(".log")
    if raw is not None and raw.exists():
        raw.unlink()
    command = ["ngspice", "-b"] + (["-r", str(raw)] if raw is not None else []) + [str(deck)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if not check:
        return text, cpu
    problems = [line for line in text.splitlines() if LOG_PROBLEMS.search(line)]
    if result.returncode != 0 or problems or (raw is not None and not raw.exists()):
        detail = problems[0].strip() if problems else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed ({detail}), see {log}")
    return text, cpu
