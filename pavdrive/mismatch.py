"""Threshold mismatch on every FinFET of a netlist, drawn per flattened instance by ngspice."""

import re

from pavdrive.measure import MeasureError

SIGMA_PER_FIN = 0.010


class MismatchError(MeasureError):
    pass


def _value(words, key):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key and value:
            return value.strip("{}'\"")
    return None


def with_mismatch(text, sigma_per_fin=SIGMA_PER_FIN):
    """Netlist text with delvtrand on each FinFET line; returns (text, devices).

    ngspice expands agauss once for each flattened instance and draws it from the deck's
    seed (.options seed), so every copy of a cell gets its own offset and a seed repeats.
    """
    if not sigma_per_fin > 0:
        raise MismatchError(f"sigma per fin must be positive, not {sigma_per_fin}")
    lines = text.splitlines()

    # Cards with their continuation lines
    cards = []
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+") and cards:
            cards[-1][1].append(line)
        else:
            cards.append((number, [line]))

    out = []
    devices = 0
    for number, card in cards:
        words = [word for line in card for word in line.split(" $")[0].split() if word != "+"]
        if words and words[0][0] in "Nn" and not card[0].lstrip().startswith("*"):
            if _value(words, "delvtrand") is not None:
                raise MismatchError(f"line {number}: {words[0]} already has delvtrand")
            fins = _value(words, "nfin")
            if fins is None:
                raise MismatchError(f"line {number}: {words[0]} has no nfin")
            copies = _value(words, "m") or "1"
            sigma = f"{sigma_per_fin:g}/sqrt(({fins})*({copies}))"
            # The kit's cards end in a $ comment, which would swallow anything put after it.
            last, marker, comment = card[-1].partition(" $")
            card[-1] = f"{last.rstrip()} delvtrand={{agauss(0, {sigma}, 1)}}" + (f" ${comment}" if marker else "")
            devices += 1
        out += card
    if devices == 0:
        raise MismatchError("no FinFET in the netlist")
    return "\n".join(out) + "\n", devices


def sigma_mv_per_fin(sigma_per_fin=SIGMA_PER_FIN):
    return sigma_per_fin * 1e3


def drawn(text):
    """The per-device sigma expressions already in a netlist, for checks."""
    return re.findall(r"delvtrand=\{agauss\(0, ([^,]+), 1\)\}", text)


def listed_offsets(listing, instance):
    """delvtrand of each FinFET under instance in ngspice's expanded listing (listing e), by device.

    The listing gives every flattened device on one line, as "328 : n.xcomparator.nswapb_pmos ...
    delvtrand= 1.28e-02", with the value that the deck's seed drew for it.
    """
    prefix = f"n.{instance.lower()}."
    values = {}
    for line in listing.splitlines():
        number, colon, card = line.partition(":")
        words = card.split()
        if not colon or not number.strip().isdigit() or not words or not words[0].lower().startswith(prefix):
            continue
        device = words[0].lower()[len(prefix):]
        if "." in device:
            raise MismatchError(f"{words[0]} lies in a subcircuit below {instance}")
        found = re.search(r"\bdelvtrand=\s*(\S+)", card)
        if not found:
            raise MismatchError(f"{words[0]} has no drawn delvtrand in the listing")
        try:
            value = float(found.group(1))
        except ValueError:
            raise MismatchError(f"{words[0]}: delvtrand {found.group(1)!r} is no number") from None
        if device in values:
            raise MismatchError(f"{words[0]} is listed twice")
        values[device] = value
    if not values:
        raise MismatchError(f"the listing holds no FinFET under {instance}")
    return values


def with_offsets(subckt, name, values):
    """A subckt of with_mismatch() under a new name, each device's agauss replaced by its drawn value.

    Every FinFET must have a value and every value must find its FinFET, so a listing of
    another cell fails.
    """
    lines = subckt.splitlines()
    if not lines or not re.match(r"(?i)\.subckt\s+\S+", lines[0]):
        raise MismatchError("the text does not begin with a .subckt line")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{name}", lines[0])
    left = dict(values)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Nn":
            continue
        device = words[0].lower()
        if device not in left:
            raise MismatchError(f"no drawn value for {words[0]}")
        line, count = re.subn(r"delvtrand=\{agauss\([^}]*\)\}", f"delvtrand={left.pop(device)!r}", line)
        if count != 1:
            raise MismatchError(f"{words[0]} carries no agauss draw")
        lines[index] = line
    if left:
        raise MismatchError(f"drawn values without a device: {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"
