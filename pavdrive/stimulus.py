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


def quadrature(nodes, first_rise, period, edge, high, ohms, breakpoints=True, corner=0.0):
    """Sources of the four phases P0, P90, P180 and P270, started as a divide-by-two leaves reset.

    P0 and P90 start low and P180 and P270 high. P0 rises as P180 falls at first_rise, P90 rises
    as P270 falls a quarter period later, and every phase keeps a 50% duty from then on. With
    breakpoints=False each phase is a B source of the same wave (clock_source), its ramp corners
    rounded over corner.
    """
    if len(nodes) != 4:
        raise ValueError(f"four phases are needed, not {len(nodes)}")
    if not (period > 4 * edge > 0 and first_rise >= edge / 2):
        raise ValueError(f"period {period}, edge {edge} and first rise {first_rise} do not make a clock")
    lines = []
    for index, node in enumerate(nodes):
        at = first_rise + (index % 2) * period / 4
        if not breakpoints:
            lines += clock_source(f"phase{index}", node, at, period, edge, high, ohms, start_high=index >= 2,
                                  corner=corner)
            continue
        start, other = (high, 0) if index >= 2 else (0, high)
        lines += [f"Vphase{index} {node}_source 0 PULSE({start} {other} {at - edge / 2:.6g} {edge:.6g} {edge:.6g}"
                  f" {period / 2 - edge:.6g} {period:.6g})",
                  f"Rphase{index} {node}_source {node} {ohms}"]
    return lines


def _value(number):
    return f"{number:.9g}"


def _smooth_ramp(x, edge, corner):
    """Text of a 0-to-1 ramp of length edge starting at x = 0, its corners rounded over corner.

    The ramp is averaged over a window of corner, so its 50% point and its slope between the
    rounded parts stay as they were, and a corner no longer than a fifth of the edge leaves the
    10-90% time unchanged.
    """
    def integral(shift):
        inside = f"max(0,min({x}{shift},{_value(edge)}))"
        return f"({inside}*{inside}/{_value(2 * edge)}+max(0,{x}{shift}-{_value(edge)}))"

    half = _value(corner / 2)
    return f"({integral('+' + half)}-{integral('-' + half)})/{_value(corner)}"


def clock_source(name, node, first_edge, period, edge, high, ohms, start_high=False, corner=0.0):
    """A 50% clock behind ohms: low (or high) until its first edge, whose 50% point is at
    first_edge, then edges of the given length every half period.

    It is a B source of the wave that a PULSE source would give. ngspice sets no breakpoint at
    its ramp corners, so the time step does not collapse at every corner of every clock. With
    corner > 0 the ramp corners are rounded over that time (_smooth_ramp).
    """
    if edge <= 0 or edge >= period / 2:
        raise ValueError("the edge must be positive and shorter than half a period")
    if not 0 <= corner <= edge / 5:
        raise ValueError("the rounded corner must be between zero and a fifth of the edge")
    if first_edge < edge / 2 + corner / 2:
        raise ValueError("the first edge must come after half an edge")
    start = first_edge - edge / 2
    if corner:
        lead = start - corner / 2
        into = (f"(time-{_value(lead)}-floor((time-{_value(lead)})/{_value(period)})*{_value(period)}"
                f"-{_value(corner / 2)})")
        shape = (f"u(time-{_value(lead)})*({_smooth_ramp(into, edge, corner)}"
                 f"-{_smooth_ramp(into + '-' + _value(period / 2), edge, corner)})")
    else:
        into = f"(time-{_value(start)}-floor((time-{_value(start)})/{_value(period)})*{_value(period)})"
        up = f"{into}/{_value(edge)}"
        down = f"({_value(period / 2 + edge)}-{into})/{_value(edge)}"
        shape = f"u(time-{_value(start)})*min(1,max(0,min({up},{down})))"
    wave = f"{high}-{high}*{shape}" if start_high else f"{high}*{shape}"
    return [f"B{name} {node}_source 0 V = {wave}", f"R{name} {node}_source {node} {ohms}"]


# A B source's pwl() carries its last segment's slope on past its last point, so the table ends
# with the last level held until this time.
HOLD_UNTIL = 1.0

# Ramp corners of the lane's and the pulse run's bench sources are rounded over this time, so that
# the trapezoidal rule does not ring on the stiff nets behind the source resistors.
ROUNDED_CORNER = 3e-12


def pwl_source(name, node, levels, first_change, period, edge, low, high, ohms, invert=False, corner=0.0):
    """A B source behind ohms with the wave of pwl(): levels[n] from first_change + (n-1) period on.

    With corner > 0 every ramp has its corners rounded over that time (_smooth_ramp), and the
    wave is written as the first level plus one rounded step at each change.
    """
    text = pwl(levels, first_change, period, edge, low, high, invert)
    if not corner:
        words = text[len("PWL("):-1].replace("+", " ").split()
        words += [_value(HOLD_UNTIL), words[-1]]
        return [f"B{name} {node}_source 0 V = pwl(time, {', '.join(words)})",
                f"R{name} {node}_source {node} {ohms}"]
    if not 0 < corner <= edge / 5:
        raise ValueError("the rounded corner must be between zero and a fifth of the edge")
    if first_change < edge / 2 + corner / 2:
        raise ValueError("the first change must come after half an edge and half a corner")
    bits = [1 - bit if invert else bit for bit in levels]
    terms = [f"{high if bits[0] else low}"]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        sign = "+" if bits[index] else "-"
        start = first_change + (index - 1) * period - edge / 2
        terms.append(f"{sign}({high}-{low})*{_smooth_ramp(f'(time-{_value(start)})', edge, corner)}")
    lines = [f"B{name} {node}_source 0 V = {terms[0]}"] + [f"+ {term}" for term in terms[1:]]
    return lines + [f"R{name} {node}_source {node} {ohms}"]
