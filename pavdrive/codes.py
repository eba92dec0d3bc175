"""The logic's code rules for the output stage, in its own nominal figures."""

import math

# full-scale modulation, full-scale bias a side, the laser's share of the steered current with
# RT 15% high, the settled swing that the clamp allows, the mean-current target, the laser's floor
MOD_FULL_MA = 11.0
BIAS_FULL_MA = 3.0
SPLIT_WORST = 0.37
SWING_MAX_MA = 4.0
MEAN_MA = 5.5
LOW_MIN_MA = 3.5

WIDTHS = {"mod": 6, "bias": 6, "tap": 4}
POST_CODES = range(11)


def clamp_code(post_code):
    """Highest modulation code whose settled laser swing stays within SWING_MAX_MA at the worst split."""
    if post_code not in POST_CODES:
        raise ValueError(f"post code {post_code} is outside 0 to 10")
    share = SPLIT_WORST * (1 - post_code / 16)
    return min(63, int(math.floor(63 * SWING_MAX_MA / (MOD_FULL_MA * share) + 1e-9)))


def bias_code(mod_code, mean_ma=MEAN_MA):
    """Bias code that the logic derives from the modulation code for a mean-current target."""
    wanted = (mean_ma - mod_code / 63 * MOD_FULL_MA / 2) / (BIAS_FULL_MA / 63)
    return max(0, min(63, int(round(wanted))))


def bits(name, value):
    """(port, level) of each bit of a code, most significant first."""
    width = WIDTHS[name]
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} code {value} does not fit {width} bits")
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]
