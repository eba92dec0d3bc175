import pytest

from pavdrive.stimulus import lane_bits, prbs7, pwl


def test_prbs7_start_from_all_ones():
    assert prbs7(16) == [int(bit) for bit in "0000001000001100"]


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[start:start + 7] != [0] * 7 for start in range(127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(8, seed=0)


def test_lanes_take_bytes_in_line_order():
    bits = list(range(16))
    lanes = lane_bits(bits)
    assert lanes[0] == [0, 8]
    assert lanes[7] == [7, 15]
    with pytest.raises(ValueError):
        lane_bits(bits[:12])


def test_pwl_for_short_pattern():
    text = pwl([1, 1, 0, 1], first_change=1e-9, period=5e-10, edge=2e-11, low=0, high=0.7)
    assert text == ("PWL(\n+ 0 0.7 1.49e-09 0.7 1.51e-09 0 1.99e-09 0 2.01e-09 0.7 )")


def test_pwl_inverted_for_qn_flops():
    text = pwl([1, 0], first_change=1e-9, period=5e-10, edge=2e-11, low=0, high=0.7, invert=True)
    assert text == "PWL(\n+ 0 0 9.9e-10 0 1.01e-09 0.7 )"


def level_at(line, time):
    """Level of a PULSE source line at a time, with the ramps taken as steps at their midpoints."""
    words = line.split("PULSE(")[1].rstrip(")").split()
    start, other, delay, rise, fall, width, period = (float(word) if word != "X" else 0.0 for word in words)
    if time < delay + rise / 2:
        return start
    phase = (time - delay - rise / 2) % period
    return other if phase < width + rise / 2 + fall / 2 else start


def test_quadrature_starts_as_a_divider_leaves_reset():
    from pavdrive.stimulus import quadrature

    lines = quadrature(["a", "b", "c", "d"], 250e-12, 250e-12, 15e-12, 1, 100)
    sources = [line for line in lines if line.startswith("V")]
    assert [level_at(line, 0) for line in sources] == [0, 0, 1, 1]
    assert [level_at(line, 240e-12) for line in sources] == [0, 0, 1, 1]
    assert [level_at(line, 260e-12) for line in sources] == [1, 0, 0, 1]
    assert [level_at(line, 320e-12) for line in sources] == [1, 1, 0, 0]
    assert [level_at(line, 380e-12) for line in sources] == [0, 1, 1, 0]
    assert [level_at(line, 440e-12) for line in sources] == [0, 0, 1, 1]
    # 50% duty from the first edge on
    highs = sum(level_at(sources[0], 250e-12 + step * 1e-12) for step in range(250))
    assert highs == 125
    assert all(line.endswith(" 100") for line in lines if line.startswith("R"))


def test_quadrature_refuses_a_wrong_phase_count_or_clock():
    from pavdrive.stimulus import quadrature

    with pytest.raises(ValueError):
        quadrature(["a", "b", "c"], 250e-12, 250e-12, 15e-12, 1, 100)
    with pytest.raises(ValueError):
        quadrature(["a", "b", "c", "d"], 250e-12, 50e-12, 15e-12, 1, 100)
    with pytest.raises(ValueError):
        quadrature(["a", "b", "c", "d"], 0, 250e-12, 15e-12, 1, 100)
