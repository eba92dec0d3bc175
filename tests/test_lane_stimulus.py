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
