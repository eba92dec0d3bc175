"""PRBS7 data and piecewise-linear sources for the lane bench."""

LANES = 8


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 in the order they go on the line.

    The register holds the last seven bits, newest in bit 0, and each new bit is
    the sum of the bits sent six and seven places earlier.
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit value, not {seed}")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def lane_bits(bits, lanes=LANES):
    """Split the line order into lanes: byte j carries bits 8j..8j+7 on d0..d7."""
    if len(bits) % lanes:
        raise ValueError(f"{len(bits)} bits do not fill whole {lanes}-bit words")
    return [bits[lane::lanes] for lane in range(lanes)]


def pwl(levels, first_change, period, edge, low, high, invert=False):
    """PWL(...) text for a source that holds levels[n] from first_change + (n-1) period on.

    Level 0 holds from t = 0, and every change is a ramp of length edge centred on its time.
    """
    if edge <= 0 or edge >= period:
        raise ValueError("the edge must be positive and shorter than the period")
    if first_change < edge / 2:
        raise ValueError("the first change must come after half an edge")
    volts = [(high if level else low) for level in (1 - bit if invert else bit for bit in levels)]
    points = [(0.0, volts[0])]
    for index in range(1, len(volts)):
        if volts[index] == volts[index - 1]:
            continue
        centre = first_change + (index - 1) * period
        points.append((centre - edge / 2, volts[index - 1]))
        points.append((centre + edge / 2, volts[index]))
    words = [f"{time:.9g} {value}" for time, value in points]
    lines = ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "PWL(\n" + "\n".join(lines) + " )"


def quadrature(nodes, first_rise, period, edge, high, ohms):
    """Sources of the four phases P0, P90, P180 and P270, started as a divide-by-two leaves reset.

    P0 and P90 start low and P180 and P270 high. P0 rises as P180 falls at first_rise, P90 rises
    as P270 falls a quarter period later, and every phase keeps a 50% duty from then on.
    """
    if len(nodes) != 4:
        raise ValueError(f"four phases are needed, not {len(nodes)}")
    if not (period > 4 * edge > 0 and first_rise >= edge / 2):
        raise ValueError(f"period {period}, edge {edge} and first rise {first_rise} do not make a clock")
    lines = []
    for index, node in enumerate(nodes):
        at = first_rise + (index % 2) * period / 4
        start, other = (high, 0) if index >= 2 else (0, high)
        lines += [f"Vphase{index} {node}_source 0 PULSE({start} {other} {at - edge / 2:.6g} {edge:.6g} {edge:.6g}"
                  f" {period / 2 - edge:.6g} {period:.6g})",
                  f"Rphase{index} {node}_source {node} {ohms}"]
    return lines
