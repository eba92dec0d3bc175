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


def dac_codes(target, mod_request, post_request, idle):
    """(mod, bias) on the DAC ports: the clamped codes with data on, the idle codes while tx_idle is high."""
    if idle not in (True, False):
        raise ValueError(f"idle {idle!r} must be True or False")
    _, mod, bias, _ = drive_codes(target, mod_request, post_request)
    return (IDLE_MOD, IDLE_BIAS) if idle else (mod, bias)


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
