"""Reader for ngspice raw files (transient, real, binary or ascii)."""

import re
from pathlib import Path

import numpy as np

from pavdrive.measure import MeasureError

ROWS_PER_CHUNK = 4096


class RawError(MeasureError):
    """The raw file is missing, incomplete or not understood, or lacks a vector."""


def key(name):
    """Lookup key of a vector name: v(x1.n) and x1.n match, so do i(vx) and vx#branch."""
    text = str(name).strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", text)
    if match:
        kind, inner = match.groups()
        if kind == "i" and not inner.endswith("#branch"):
            return inner + "#branch"
        return inner
    return text


class Raw:
    """One transient plot. Column 0 of data is time, the others follow names."""

    def __init__(self, path, title, names, data):
        self.path = Path(path)
        self.title = title
        self.names = list(names)
        self.data = data
        self.data.flags.writeable = False
        self._columns = {}
        for column, name in enumerate(self.names):
            if self._columns.setdefault(key(name), column) != column:
                raise RawError(f"{self.path}: two vectors answer to {name}")

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return key(name) in self._columns

    def index(self, name):
        try:
            return self._columns[key(name)]
        except KeyError:
            raise RawError(f"{self.path}: no vector {name}") from None

    def vector(self, name):
        """Read-only view of one vector."""
        return self.data[:, self.index(name)]


class _Plot:
    def __init__(self, fields, names, offset):
        self.title = fields["title"]
        self.plotname = fields["plotname"]
        self.flags = fields["flags"].lower().split()
        self.format = fields["format"]
        self.names = [name for name, _ in names]
        self.kinds = [kind.lower() for _, kind in names]
        self.points = int(fields["no. points"])
        self.offset = offset
        self.body = None


def _header(handle, path):
    """Parse one plot header and leave the handle at its first data byte."""
    fields = {}
    names = []
    while True:
        line = handle.readline(65536)
        if not line:
            raise RawError(f"{path}: header ends before its data")
        try:
            text = line.decode("ascii").rstrip("\r\n")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header is not text") from None
        stripped = text.strip()
        if stripped in ("Binary:", "Values:"):
            fields["format"] = "binary" if stripped == "Binary:" else "ascii"
            break
        if text.startswith(("\t", " ")) and "variables" in fields:
            words = stripped.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: bad variable line {stripped!r}")
            names.append((words[1], words[2]))
            continue
        label, colon, value = text.partition(":")
        if not colon:
            raise RawError(f"{path}: bad header line {text!r}")
        fields[label.strip().lower()] = value.strip()

    for field in ("title", "plotname", "flags", "no. variables", "no. points", "variables"):
        if field not in fields:
            raise RawError(f"{path}: header has no {field!r} line")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: bad variable or point count") from None
    if count != len(names) or count < 1 or points < 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    return _Plot(fields, names, handle.tell())


def _plots(path):
    """Every plot in the file, each data block checked for length."""
    size = path.stat().st_size
    if size == 0:
        raise RawError(f"{path}: empty raw file")
    plots = []
    with open(path, "rb") as handle:
        while handle.tell() < size:
            plot = _header(handle, path)
            if plot.format == "binary":
                value_bytes = 16 if "complex" in plot.flags else 8
                end = plot.offset + plot.points * len(plot.names) * value_bytes
                if end > size:
                    raise RawError(f"{path}: truncated, {size - plot.offset} data bytes of "
                                   f"{end - plot.offset}")
                handle.seek(end)
            else:
                rest = handle.read()
                following = re.search(rb"(?m)^Title:", rest)
                plot.body = rest[:following.start()] if following else rest
                handle.seek(plot.offset + len(plot.body))
            plots.append(plot)
    return plots


def _ascii_values(plot, path):
    words = plot.body.split()
    width = len(plot.names) + 1
    if len(words) != plot.points * width:
        raise RawError(f"{path}: {len(words)} ascii values where {plot.points} points need "
                       f"{plot.points * width}")
    table = np.array(words).reshape(plot.points, width)
    try:
        indices = table[:, 0].astype(int)
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: ascii values do not parse as numbers") from None
    if not np.array_equal(indices, np.arange(plot.points)):
        raise RawError(f"{path}: ascii point indices are out of order")
    return values


def read(path, names=None):
    """Read the transient plot of an ngspice raw file; with names, only those vectors."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    plots = [plot for plot in _plots(path) if plot.plotname.lower().startswith("transient")]
    if not plots:
        raise RawError(f"{path}: no transient plot")
    if len(plots) > 1:
        raise RawError(f"{path}: {len(plots)} transient plots, expected one")
    plot = plots[0]
    if "real" not in plot.flags or "complex" in plot.flags:
        raise RawError(f"{path}: the transient plot is not real data")
    if plot.names[0].lower() != "time" or plot.kinds[0] != "time" or len(plot.names) < 2 \
            or plot.points < 2:
        raise RawError(f"{path}: the transient plot has no time axis and vectors")

    # Column choice
    keys = {}
    for column, name in enumerate(plot.names):
        keys.setdefault(key(name), column)
    if names is None:
        columns = list(range(len(plot.names)))
    else:
        if isinstance(names, str):
            names = [names]
        missing = [name for name in names if key(name) not in keys]
        if missing:
            raise RawError(f"{path}: no vector {', '.join(missing)}")
        columns = [0] + sorted({keys[key(name)] for name in names} - {0})

    # Values
    width = len(plot.names)
    if plot.format == "ascii":
        data = np.ascontiguousarray(_ascii_values(plot, path)[:, columns])
    elif names is None:
        with open(path, "rb") as handle:
            data = np.fromfile(handle, dtype="<f8", count=plot.points * width, offset=plot.offset)
        if data.size != plot.points * width:
            raise RawError(f"{path}: truncated data")
        data = data.reshape(plot.points, width)
    else:
        block = np.memmap(path, dtype="<f8", mode="r", offset=plot.offset,
                          shape=(plot.points, width))
        data = np.empty((plot.points, len(columns)))
        for row in range(0, plot.points, ROWS_PER_CHUNK):
            data[row:row + ROWS_PER_CHUNK] = block[row:row + ROWS_PER_CHUNK][:, columns]
        del block

    time = data[:, 0]
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: the time vector is not increasing")
    return Raw(path, plot.title, [plot.names[column] for column in columns], data)
