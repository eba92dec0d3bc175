"""A sign-off run folder as the datasheet reads it: values.csv and each bench's command.log."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
BUDGET_START = "jitter estimate at 1e-12"
BUDGET_LINE = re.compile(r"^\s+(.+?)\s+(\S+) UI(?:\s+\((.+)\))?\s*$")


class RunError(ValueError):
    """A run folder that lacks a file or a figure, or holds one that cannot be read."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what}: {text!r} is not a finite number")
    return value


def values(folder):
    """Every judged figure of values.csv, in its order."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise RunError(f"missing {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(field.strip() for field in lines[0]) != COLUMNS:
        raise RunError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    found = []
    for number_of_line, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        fields = [field.strip() for field in fields]
        if len(fields) != len(COLUMNS) or not all(fields):
            raise RunError(f"{path}, line {number_of_line}: {','.join(fields)!r} is not five filled fields")
        row, where, value, unit, netlist = fields
        found.append(Value(row, where, number(value, f"{path}, line {number_of_line}"), unit, netlist))
    if not found:
        raise RunError(f"{path} holds no figure")
    return found


def place(where):
    """Folder of one point under its bench, for example slow_rscale_0.85 for 'slow rscale=0.85'."""
    return where.replace(" ", "_").replace("=", "_")


def log_path(folder, bench, where):
    return Path(folder) / bench / place(where) / "command.log"


def log_text(folder, bench, where):
    path = log_path(folder, bench, where)
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path.read_text()


def printed(folder, bench, where):
    """The text of every 'name = value' line of one bench log, by name.

    A name printed twice is refused, because the datasheet could not tell which one was judged.
    """
    path = log_path(folder, bench, where)
    found = {}
    for line in log_text(folder, bench, where).splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise RunError(f"{path} prints {name} twice")
        found[name] = text.strip()
    return found


def figure(folder, bench, where, name):
    found = printed(folder, bench, where)
    if name not in found:
        raise RunError(f"{log_path(folder, bench, where)} prints no {name}")
    return number(found[name], f"{log_path(folder, bench, where)}: {name}")


def budget(folder, where, bench="duty"):
    """The jitter estimate's terms as the duty bench prints them: (term, UI, source) and the total."""
    path = log_path(folder, bench, where)
    lines = log_text(folder, bench, where).splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(BUDGET_START)]
    if len(starts) != 1:
        raise RunError(f"{path} holds {len(starts)} jitter estimates, not one")
    terms = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith(" "):
            break
        if " UI" not in line:
            continue
        match = BUDGET_LINE.match(line)
        if not match:
            raise RunError(f"{path}: the estimate's line {line.strip()!r} is not a term")
        term, value, source = match.groups()
        terms.append((term, number(value, f"{path}: {term}"), source or ""))
    if len(terms) < 2 or terms[-1][0] != "total":
        raise RunError(f"{path}: the jitter estimate does not end in its total")
    total = terms.pop()[1]
    if abs(sum(value for _, value, _ in terms) - total) > 1e-3:
        raise RunError(f"{path}: the estimate's terms do not add up to its total {total}")
    return terms, total
