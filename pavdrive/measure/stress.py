"""FinFET terminal stress over a transient, from the flattened netlist."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.raw import RawError

GROUND = {"0", "gnd"}
ROWS_PER_CHUNK = 2048
MAX_DEPTH = 64
PAIRS = ("vds", "vgs", "vgd")


class NetlistError(MeasureError):
    """The netlist cannot be read or flattened."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


@dataclass(frozen=True)
class StressResult:
    max_v: float
    device: str
    pair: str
    time: float


@dataclass
class _Subckt:
    name: str
    ports: list
    lines: list
    origin: str


# Netlist text

def _tokens(text):
    """Split a card on blanks outside braces, parentheses and quotes; join name = value."""
    words = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            current += char
        elif char.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _positional(words):
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def _strip_comment(line):
    for marker in (" $", "\t$", " ;", "\t;", " //", "\t//"):
        place = line.find(marker)
        if place >= 0:
            line = line[:place]
    return line.strip()


def _cards(path, active=()):
    """Cards of a file with continuations joined, comments dropped and includes expanded."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    if path.resolve() in active:
        raise NetlistError(f"{path}: includes itself")
    active = (*active, path.resolve())

    cards = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = _strip_comment(line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            text, origin = cards[-1]
            cards[-1] = (text + " " + line[1:].strip(), origin)
            continue
        cards.append((line, f"{path}:{number}"))

    expanded = []
    in_control = False
    for text, origin in cards:
        word = text.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"") if len(text.split()) > 1 else ""
            if not name:
                raise NetlistError(f"{origin}: .include without a file")
            target = Path(name)
            if not target.is_absolute():
                beside = path.parent / target
                target = beside if beside.exists() else Path.cwd() / target
            if not target.is_file():
                raise NetlistError(f"{origin}: included file {name} not found")
            expanded += _cards(target, active)
        else:
            expanded.append((text, origin))
    return expanded


def _definitions(paths):
    """Subcircuits, top-level instance cards and global nets of all files."""
    subckts = {}
    top = {}
    globals_ = set()
    for path in paths:
        stack = []
        for text, origin in _cards(path):
            words = _tokens(text)
            word = words[0].lower()
            if word == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{origin}: .subckt without a name")
                name = words[1].lower()
                ports = [port.lower() for port in _positional(words[2:])]
                stack.append(_Subckt(name, ports, [], origin))
            elif word == ".ends":
                if not stack:
                    raise NetlistError(f"{origin}: .ends without .subckt")
                subckt = stack.pop()
                if len(words) > 1 and words[1].lower() != subckt.name:
                    raise NetlistError(f"{origin}: .ends {words[1]} closes .subckt {subckt.name}")
                known = subckts.get(subckt.name)
                if known and (known.ports, [t for t, _ in known.lines]) != (
                        subckt.ports, [t for t, _ in subckt.lines]):
                    raise NetlistError(f"{origin}: subckt {subckt.name} defined twice, "
                                       f"first at {known.origin}")
                subckts[subckt.name] = subckt
            elif word == ".global":
                globals_.update(net.lower() for net in words[1:])
            elif stack:
                stack[-1].lines.append((words, origin))
            elif word[0] in "xn":
                top.setdefault(word, []).append((words, origin))
        if stack:
            raise NetlistError(f"{stack[-1].origin}: .subckt {stack[-1].name} has no .ends")
    return subckts, top, globals_


# Flattening

def _expand(words, origin, prefix, nets, subckts, globals_, chain, devices):
    """Add the FinFETs of one instance card, whose own name is words[0]."""
    name = words[0].lower()
    flat = f"{prefix}.{name}" if prefix else name

    def resolve(net):
        net = net.lower()
        if net in GROUND:
            return "0"
        if net in globals_:
            return net
        if net in nets:
            return nets[net]
        return f"{prefix}.{net}" if prefix else net

    positional = _positional(words[1:])
    if name[0] == "n":
        if len(positional) != 5:
            raise NetlistError(f"{origin}: {words[0]} needs four terminals and a model")
        drain, gate, source, body = (resolve(net) for net in positional[:4])
        devices.append(Device(flat, drain, gate, source, body, positional[4].lower()))
        return
    if name[0] != "x":
        return

    if not positional:
        raise NetlistError(f"{origin}: {words[0]} names no subckt")
    kind = positional[-1].lower()
    subckt = subckts.get(kind)
    if subckt is None:
        raise NetlistError(f"{origin}: {words[0]} uses unknown subckt {kind}")
    if kind in chain or len(chain) >= MAX_DEPTH:
        raise NetlistError(f"{origin}: subckt {kind} contains itself")
    connections = positional[:-1]
    if len(connections) != len(subckt.ports):
        raise NetlistError(f"{origin}: {words[0]} has {len(connections)} nodes, "
                           f"subckt {kind} has {len(subckt.ports)} ports")
    inner = {port: resolve(net) for port, net in zip(subckt.ports, connections)}
    for card, place in subckt.lines:
        _expand(card, place, flat, inner, subckts, globals_, (*chain, kind), devices)


def devices_from_netlist(paths, top_instances):
    """Every FinFET below the given top-level instances, with flat names and nets."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    if isinstance(top_instances, str):
        top_instances = [top_instances]
    if not paths or not top_instances:
        raise NetlistError("no netlist or no top instance given")
    subckts, top, globals_ = _definitions(paths)

    devices = []
    for instance in top_instances:
        cards = top.get(instance.lower(), [])
        if len(cards) != 1:
            raise NetlistError(f"top instance {instance} appears {len(cards)} times")
        words, origin = cards[0]
        _expand(words, origin, "", {}, subckts, globals_, (), devices)
    if not devices:
        raise NetlistError(f"no FinFET below {', '.join(top_instances)}")
    return devices


def vector_names(devices):
    """Raw vectors that scan needs, for read(path, names=...)."""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    return [f"v({net})" for net in sorted(nets - GROUND)]


# Scan

def scan(raw, devices):
    """Largest |Vds|, |Vgs| or |Vgd| of any device at any time point."""
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to scan")

    # Columns of the raw data, ground as an extra zero column
    columns = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net in GROUND or net in columns:
                continue
            try:
                columns[net] = raw.index(f"v({net})")
            except RawError:
                raise RawError(f"{raw.path}: no vector v({net}) for device "
                               f"{device.name}") from None
    order = list(columns)
    place = {net: index for index, net in enumerate(order)}
    ground = len(order)
    terminal = {role: np.array([place.get(getattr(device, role), ground) for device in devices])
                for role in ("drain", "gate", "source")}
    picked = np.array([columns[net] for net in order], dtype=int)

    data = raw.data
    time = raw.time
    worst = None
    for row in range(0, data.shape[0], ROWS_PER_CHUNK):
        block = data[row:row + ROWS_PER_CHUNK][:, picked]
        if not np.all(np.isfinite(block)):
            raise MeasureError(f"{raw.path}: node voltages hold NaN or infinity")

        # One row per net, so that each terminal gathers whole rows
        nets = np.zeros((len(order) + 1, block.shape[0]))
        nets[:-1] = block.T
        drain, gate, source = (nets[terminal[role]] for role in ("drain", "gate", "source"))
        for pair, (high, low) in zip(PAIRS, ((drain, source), (gate, source), (gate, drain))):
            stress = np.abs(high - low)
            flat = int(np.argmax(stress))
            if worst is None or stress.flat[flat] > worst[0]:
                device, sample = np.unravel_index(flat, stress.shape)
                worst = (float(stress.flat[flat]), devices[device].name, pair,
                         float(time[row + sample]))
    return StressResult(*worst)
