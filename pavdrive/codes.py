"""The logic's code rules for the output stage, as the register block computes them."""

import math

# full-scale modulation, full-scale bias a side, the laser's share of the steered current with
# RT 15% high, the settled swing that the clamp allows, the mean-current target, the laser's floor
MOD_FULL_MA = 11.0
BIAS_FULL_MA = 3.0
SPLIT_WORST = 0.405
SWING_MAX_MA = 4.0
MEAN_MA = 5.5
LOW_MIN_MA = 3.5

WIDTHS = {"mod": 6, "bias": 6, "tap": 4}
POST_CODES = range(11)

# The logic counts current in units of 1/126 mA: half a modulation LSB is 11 units and a bias
# LSB is 6, so every rule below is exact in integers.
UNITS_PER_MA = 126
HALF_MOD_LSB = 11
BIAS_LSB = 6
TARGET_MIN = 567
TARGET_MAX = 693
POST_MAX = 10

# The clamp keeps the nominal low level at 460 units (3.651 mA) after rounding of the bias
# code. The 0.15 mA over LOW_MIN_MA covers the modulation DAC's low gain at slow, which left the
# laser 0.09 mA under its nominal low level at slow, 0 C and VANODE 2.755 V.
LOW_FLOOR = 460
ROUNDING = 3
# swing = m * 22 * 0.405 * (16 - k) / 16 units, so swing <= 4.0 mA is m * (16 - k) <= 905, and
# half the swing is at most 446 m (16 - k) / 1600 units
SWING_PRODUCT_MAX = 905
HALF_SWING_NUM = 446
HALF_SWING_DEN = 1600

# In reset and idle the modulation DAC gets its full code and the bias DAC zero, because a bias
# code on top of the full-code floor pulls pad A under the stack's window.
IDLE_MOD = 63
IDLE_BIAS = 0


def target_code(mean_ma):
    """Register value of a mean-current target in mA."""
    return int(round(mean_ma * UNITS_PER_MA))


def clamp_target(target):
    return min(TARGET_MAX, max(TARGET_MIN, target))


def clamp_post(post_code):
    return min(POST_MAX, post_code)


def modulation_fits(mod_code, post_code, target):
    """Swing, laser low level and a bias code of at least zero, at the clamped target."""
    product = mod_code * (16 - post_code)
    return (product <= SWING_PRODUCT_MAX
            and HALF_SWING_NUM * product <= HALF_SWING_DEN * (target - LOW_FLOOR - ROUNDING)
            and HALF_MOD_LSB * mod_code <= target + ROUNDING)


def bias_fits(mod_code, target):
    """The bias code that the target needs stays within 63."""
    return target - HALF_MOD_LSB * mod_code <= 63 * BIAS_LSB + ROUNDING - 1


def drive_codes(target, mod_request, post_request):
    """(target, mod, bias, post) as the register block reads them back and drives them with data on."""
    if target < 0 or not 0 <= mod_request < 64 or not 0 <= post_request < 16:
        raise ValueError(f"register values out of their fields: {target}, {mod_request}, {post_request}")
    target = clamp_target(target)
    post = clamp_post(post_request)
    highest = max(code for code in range(64) if modulation_fits(code, post, target))
    lowest = min(code for code in range(64) if bias_fits(code, target))
    mod = min(highest, max(lowest, mod_request))
    bias = (target - HALF_MOD_LSB * mod + ROUNDING) // BIAS_LSB
    return target, mod, bias, post


def largest_bias():
    """Largest bias code that the clamp gives, and the first request (target, mod, post) giving it.

    The post code only lowers the highest modulation code, never the lowest, so post 0 finds it.
    """
    best = None
    for target in range(TARGET_MIN, TARGET_MAX + 1):
        for mod_request in range(64):
            bias = drive_codes(target, mod_request, 0)[2]
            if best is None or bias > best[0]:
                best = (bias, (target, mod_request, 0))
    return best


def clamp_code(post_code, mean_ma=MEAN_MA):
    """Highest modulation code that the clamp allows at a post code and mean-current target."""
    if post_code not in POST_CODES:
        raise ValueError(f"post code {post_code} is outside 0 to 10")
    return drive_codes(target_code(mean_ma), 63, post_code)[1]


def bias_code(mod_code, mean_ma=MEAN_MA):
    """Bias code that the logic derives from the modulation code for a mean-current target."""
    wanted = (target_code(mean_ma) - HALF_MOD_LSB * mod_code + ROUNDING) // BIAS_LSB
    return max(0, min(63, wanted))


def low_level_ma(mod_code, bias, post_code, split=SPLIT_WORST):
    """Nominal settled low level of the laser in mA."""
    modulation = mod_code * MOD_FULL_MA / 63
    swing = modulation * split * (1 - post_code / 16)
    return bias * BIAS_FULL_MA / 63 + modulation / 2 - swing / 2


def idle_level_ma(mod_code, bias, split=SPLIT_WORST):
    """Nominal laser current in idle, where every segment sits on pad A as in a run of ones."""
    modulation = mod_code * MOD_FULL_MA / 63
    return bias * BIAS_FULL_MA / 63 + modulation * (1 + split) / 2


# The bias DAC's upper three bits are seven unary legs of 8 LSB, its lower three binary legs of
# 1, 2 and 4 LSB
UNARY_LSB = 8
BIAS_STEP_MAX = 8


def bias_legs(code):
    """(unary legs on, binary legs on as a bit mask) of a bias code."""
    if not 0 <= code < 64:
        raise ValueError(f"bias code {code} does not fit 6 bits")
    return divmod(code, UNARY_LSB)


def bias_path(start, end):
    """Bias codes after each step of a walk from start to end, end last.

    Every step only switches legs on or only switches them off, so a pad's current moves one way
    in each step. Unary legs go one at a time. A carry of the binary legs takes two steps: on the
    way up the next unary leg goes on before the binary legs go off, and on the way down the
    binary legs go on before the unary leg goes off.
    """
    unary, binary = bias_legs(start)
    end_unary, end_binary = bias_legs(end)
    path = []
    while unary != end_unary:
        if unary < end_unary:
            unary += 1
        else:
            missing = end_binary & ~binary
            if unary - 1 == end_unary and missing:
                binary |= missing
                path.append(unary * UNARY_LSB + binary)
            unary -= 1
        path.append(unary * UNARY_LSB + binary)
    if end_binary & ~binary:
        binary |= end_binary
        path.append(unary * UNARY_LSB + binary)
    if binary != end_binary:
        binary = end_binary
        path.append(unary * UNARY_LSB + binary)
    return path


def bits(name, value):
    """(port, level) of each bit of a code, most significant first."""
    width = WIDTHS[name]
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} code {value} does not fit {width} bits")
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


# The code walk. A move changes one code: the bias along bias_path, the modulation by at most
# MOD_STEP_MAX codes. A turn takes WALK_EVALUATION word clocks from choosing its move to making
# it, and a move is then held for the walk's hold (the ramp_step register) before the next turn.
MOD_STEP_MAX = 4
WALK_EVALUATION = 5
HOLD_RANGE = range(1, 16)

# The idle pair keeps the floor only from post code 3 up (3.690 mA at post 3, 3.551 mA at post 2).
# Walks toward it, and every walk with tx_idle high, check the floor at this post code or above.
IDLE_WALK_POST = 3


def _code(name, value, top=63):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ValueError(f"{name} {value!r} is not a whole number from 0 to {top}")
    return value


def _pair(name, pair):
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise ValueError(f"{name} {pair!r} is not a (mod, bias) pair")
    return _code(f"{name} mod", pair[0]), _code(f"{name} bias", pair[1])


def walk_keeps_floor(mod, bias, post):
    """The pair's nominal low level at the worst split is at least LOW_FLOOR units at this post code.

    Exact in integers: 1600 (6 bias + 11 mod - 460) >= 446 mod (16 - post).
    """
    _code("mod", mod), _code("bias", bias), _code("post", post, POST_MAX)
    room = HALF_SWING_DEN * (BIAS_LSB * bias + HALF_MOD_LSB * mod - LOW_FLOOR)
    return room >= HALF_SWING_NUM * mod * (16 - post)


def walk_post(post, idle, port_post=None):
    """Post code at which the walk checks the floor: the port's with data on, at least 3 in idle."""
    _code("post", post, POST_MAX)
    if idle:
        return max(post, IDLE_WALK_POST)
    return _code("port post", port_post, POST_MAX)


def _turn(mod, bias, end, post, follow, mod_turn):
    """(mod turn, pair after the turn) of one turn of the walk toward end."""
    mod_turn = (not mod_turn) if follow else end[0] > mod
    if mod_turn:
        rising = end[0] > mod
        gap = abs(end[0] - mod)
        step = min(gap, MOD_STEP_MAX)
        candidate = (mod + step if rising else mod - step, bias)
    else:
        path = bias_path(bias, end[1])
        candidate = (mod, path[0] if path else bias)
        rising = candidate[1] > bias
    if candidate != (mod, bias) and (rising or walk_keeps_floor(*candidate, post)):
        return mod_turn, candidate
    return mod_turn, (mod, bias)


def walk_clocks(start, end, post, hold):
    """(mod, bias) on the DAC ports after each word clock of a walk, from its first clock to its last move.

    The first clock is the one on which the walk sees the new end. Raises ValueError where the end
    itself fails the floor at this post code, which would leave the walk short of it.
    """
    mod, bias = _pair("start", start)
    end = _pair("end", end)
    _code("post", post, POST_MAX)
    if hold not in HOLD_RANGE or isinstance(hold, bool):
        raise ValueError(f"hold {hold!r} is not a whole number from 1 to 15")
    clocks = []
    follow, mod_turn, stalled = False, False, 0
    while (mod, bias) != end:
        mod_turn, after = _turn(mod, bias, end, post, follow, mod_turn)
        follow = not follow
        clocks += [(mod, bias)] * (WALK_EVALUATION - 1) + [after]
        if after == (mod, bias):
            # two turns in a row without a move: neither code can move again
            stalled += 1
            if stalled == 2:
                raise ValueError(f"the walk from {start} cannot reach {end} with the floor at post code {post}")
            continue
        stalled = 0
        mod, bias = after
        if (mod, bias) != end:
            clocks += [after] * hold
    return clocks


def walk_moves(start, end, post):
    """(mod, bias) after each move of the walk from start to end, end last."""
    moves = []
    for pair in walk_clocks(start, end, post, 1):
        if pair != (moves[-1] if moves else tuple(start)):
            moves.append(pair)
    return moves


def data_walk(start, end):
    """(mod, bias, post) on the ports after each change of a walk with data on, end last.

    A post code that rises goes first and one that falls goes last, so the walk runs at the higher
    of the two and every pair keeps the floor at the post code on the port.
    """
    for name, codes in (("start", start), ("end", end)):
        if not isinstance(codes, (tuple, list)) or len(codes) != 3:
            raise ValueError(f"{name} {codes!r} is not (mod, bias, post)")
        _code(f"{name} post", codes[2], POST_MAX)
    *start_pair, start_post = start
    *end_pair, end_post = end
    states = []
    post = start_post
    if end_post > post:
        post = end_post
        states.append((*start_pair, post))
    states += [(*pair, post) for pair in walk_moves(start_pair, end_pair, post)]
    if end_post < post:
        states.append((*end_pair, end_post))
    return states


def leave_walk(start):
    """(mod, bias, post) after each change of a return to idle from data, before tx_idle rises."""
    if not isinstance(start, (tuple, list)) or len(start) != 3:
        raise ValueError(f"start {start!r} is not (mod, bias, post)")
    post = _code("post", start[2], POST_MAX)
    return data_walk(start, (IDLE_MOD, IDLE_BIAS, max(post, IDLE_WALK_POST)))


def longest_walk(hold):
    """(word clocks, (target, mod request, post)) of the longest bring-up walk that any register
    value gives, lowest target, request and post first. The target and post registers clamp every
    other value into TARGET_MIN to TARGET_MAX and 0 to POST_MAX.
    """
    best = None
    lengths = {}
    for target in range(TARGET_MIN, TARGET_MAX + 1):
        for post in POST_CODES:
            # every request between the lowest and the highest code is kept as it is
            lowest, highest = drive_codes(target, 0, post)[1], drive_codes(target, 63, post)[1]
            for request in range(lowest, highest + 1):
                mod, bias = drive_codes(target, request, post)[1:3]
                pair = (mod, bias, walk_post(post, idle=True))
                if pair not in lengths:
                    lengths[pair] = len(walk_clocks((IDLE_MOD, IDLE_BIAS), pair[:2], pair[2], hold))
                if best is None or lengths[pair] > best[0]:
                    best = (lengths[pair], (target, request, post))
    return best
