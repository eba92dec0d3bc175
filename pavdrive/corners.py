"""Corners of the lane: the locked three and the crossings of them run outside CI."""

CORNERS = {
    "typical": dict(process="TT", vdd=0.70, temp=25, vanode=2.9, rscale=1.0, cscale=1.0),
    "slow": dict(process="SS", vdd=0.665, temp=85, vanode=2.755, rscale=1.15, cscale=1.15),
    "fast": dict(process="FF", vdd=0.735, temp=0, vanode=3.045, rscale=0.85, cscale=0.85),
}

# The locked corners keep process, supply, rail and temperature together; these cross them
# within the ranges of the specification.
CROSSINGS = {
    "ss_cold": dict(process="SS", vdd=0.665, temp=0, vanode=2.755, rscale=1.15, cscale=1.15),
    "ff_hot_low": dict(process="FF", vdd=0.665, temp=85, vanode=3.045, rscale=0.85, cscale=0.85),
    "ss_low_rc": dict(process="SS", vdd=0.665, temp=85, vanode=2.755, rscale=0.85, cscale=0.85),
    "ff_high_rc": dict(process="FF", vdd=0.735, temp=0, vanode=3.045, rscale=1.15, cscale=1.15),
    "ss_cold_low_r": dict(process="SS", vdd=0.665, temp=0, vanode=2.755, rscale=0.85, cscale=1.15),
}

# The output stage's own crossings (row stress_output_crossed): VDD low, the anode rail high and
# resistors 15% high at every process, capacitors at the process's own spread
CROSSINGS.update({
    "tt_stack_0c": dict(process="TT", vdd=0.665, temp=0, vanode=3.045, rscale=1.15, cscale=1.0),
    "tt_stack_85c": dict(process="TT", vdd=0.665, temp=85, vanode=3.045, rscale=1.15, cscale=1.0),
    "ss_stack_0c": dict(process="SS", vdd=0.665, temp=0, vanode=3.045, rscale=1.15, cscale=1.15),
    "ss_stack_85c": dict(process="SS", vdd=0.665, temp=85, vanode=3.045, rscale=1.15, cscale=1.15),
    "ff_stack_0c": dict(process="FF", vdd=0.665, temp=0, vanode=3.045, rscale=1.15, cscale=0.85),
    "ff_stack_85c": dict(process="FF", vdd=0.665, temp=85, vanode=3.045, rscale=1.15, cscale=0.85),
})


def corner_values(name):
    """Settings of a locked or crossed corner, as a copy."""
    for table in (CORNERS, CROSSINGS):
        if name in table:
            return dict(table[name])
    raise KeyError(f"unknown corner {name}")
