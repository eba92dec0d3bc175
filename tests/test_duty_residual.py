"""Duty cycle, residual and seed checks of the two-block duty bench, and its closed-loop log reader."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure import duty

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("duty_bench", "benches/duty.py")
loop = load("duty_loop", "benches/duty_loop.py")


def clock(high, periods=4, delay=30e-12, edge=15e-12, vdd=0.7, step=0.5e-12):
    """Trapezoid clock: rises at delay, high for `high` of the period at VDD/2, 15 ps edges."""
    time = np.arange(0, periods * PERIOD, step)
    phase = (time - delay) % PERIOD
    width = high * PERIOD
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - width + edge / 2) / edge, 0, 1)
    return time, vdd * (rising - falling)


# duty cycle

@pytest.mark.parametrize("high", [0.45, 0.5032, 0.55])
def test_duty_of_a_known_clock(high):
    time, values = clock(high)
    fraction, start = duty.duty_cycle(time, values, 0.35, PERIOD, after=0.2e-9)
    assert fraction == pytest.approx(high, abs=2e-5)
    assert start == pytest.approx(0.28e-9, abs=1e-12)


def test_duty_starting_on_a_falling_edge():
    # 60 ps after the rise the first edge found is the fall; the high time still counts
    time, values = clock(0.45)
    fraction, start = duty.duty_cycle(time, values, 0.35, PERIOD, after=0.09e-9)
    assert fraction == pytest.approx(0.45, abs=2e-5)
    assert start == pytest.approx(30e-12 + 0.45 * PERIOD, abs=1e-12)


def test_inverted_clock_reads_the_other_phase():
    time, values = clock(0.45)
    fraction, _ = duty.duty_cycle(time, 0.7 - values, 0.35, PERIOD, after=0.1e-9)
    assert fraction == pytest.approx(0.55, abs=2e-5)


def test_clock_at_half_the_rate_fails():
    time, values = clock(0.45, periods=8)
    slow = np.interp(time / 2, time, values)
    with pytest.raises(MeasureError, match="not one period"):
        duty.duty_cycle(time, slow, 0.35, PERIOD, after=0.1e-9)


@pytest.mark.parametrize("values, message", [
    (np.full(1000, 0.7), "no edge"),
    (np.where(np.arange(1000) == 500, np.nan, 0.1), "NaN"),
])
def test_waveform_without_a_clock_fails(values, message):
    time = np.arange(1000) * 1e-12
    with pytest.raises(MeasureError, match=message):
        duty.duty_cycle(time, values, 0.35, PERIOD)


def test_period_must_be_positive():
    time, values = clock(0.5)
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, values, 0.35, 0.0)


# duty and mean from a spline

def sine_clock(level_offset, step=2.5e-12, periods=3, vdd=0.7, amplitude=0.3):
    """vdd/2 + offset + 0.3 V sin: above vdd/2 for 0.5 + asin(offset/0.3)/pi of the period."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    return time, vdd / 2 + level_offset + amplitude * np.sin(2 * np.pi * time / PERIOD)


def trapezoid(high, step=2.5e-12, periods=4, delay=30e-12, edge=15e-12, vdd=0.7):
    """Clock of straight edges, mid-level at delay and delay + high * PERIOD; its mean is vdd * high.

    At the 2.5 ps step every corner falls on a sample, so the spline's answers are exact.
    """
    width = high * PERIOD
    knots = np.array([delay - edge / 2, delay + edge / 2, delay + width - edge / 2, delay + width + edge / 2])
    time = np.arange(0, periods * PERIOD, step)
    return time, np.interp(time, knots, [0, vdd, vdd, 0], period=PERIOD)


@pytest.mark.parametrize("offset", [-0.03, 0.0, 0.03])
def test_smooth_period_of_a_sine_clock(offset):
    time, values = sine_clock(offset)
    fraction, start, mean = duty.smooth_period(time, values, 0.35, PERIOD, after=0.2e-9)
    assert fraction == pytest.approx(0.5 + np.arcsin(offset / 0.3) / np.pi, abs=2e-6)
    assert mean == pytest.approx(0.35 + offset, abs=5e-6)
    rise = PERIOD * np.arcsin(-offset / 0.3) / (2 * np.pi)
    edges = [edge + count * PERIOD for count in range(4) for edge in (rise, PERIOD / 2 - rise)]
    assert start == pytest.approx(min(edge for edge in edges if edge > 0.2e-9), abs=1e-14)


@pytest.mark.parametrize("high", [0.45, 0.5, 0.55])
def test_smooth_period_of_a_trapezoid(high):
    time, values = trapezoid(high)
    fraction, start, mean = duty.smooth_period(time, values, 0.35, PERIOD, after=0.2e-9)
    assert fraction == pytest.approx(high, abs=1e-7)
    assert start == pytest.approx(0.28e-9, abs=1e-14)
    assert mean == pytest.approx(0.7 * high, abs=1e-7)


def test_smooth_period_reads_the_high_time_from_a_falling_start():
    time, values = trapezoid(0.45)
    fraction, start, _ = duty.smooth_period(time, values, 0.35, PERIOD, after=0.09e-9)
    assert fraction == pytest.approx(0.45, abs=1e-7)
    assert start == pytest.approx(30e-12 + 0.45 * PERIOD, abs=1e-14)
    inverted, _, mean = duty.smooth_period(time, 0.7 - values, 0.35, PERIOD, after=0.1e-9)
    assert inverted == pytest.approx(0.55, abs=1e-7)
    assert mean == pytest.approx(0.7 * 0.55, abs=1e-7)


def test_smooth_period_beats_straight_lines_at_a_coarse_step():
    time, values = sine_clock(0.03, step=5e-12)
    exact = 0.5 + np.arcsin(0.1) / np.pi
    straight, _ = duty.duty_cycle(time, values, 0.35, PERIOD, after=0.2e-9)
    smooth, _, _ = duty.smooth_period(time, values, 0.35, PERIOD, after=0.2e-9)
    assert abs(smooth - exact) < abs(straight - exact) / 10


def test_smooth_period_of_a_clock_at_half_the_rate_fails():
    time, values = trapezoid(0.45, periods=8)
    slow = np.interp(time / 2, time, values)
    with pytest.raises(MeasureError, match="not one period"):
        duty.smooth_period(time, slow, 0.35, PERIOD, after=0.1e-9)


def test_smooth_period_past_the_end_of_the_run_fails():
    time, values = trapezoid(0.45, periods=3)
    with pytest.raises(MeasureError):
        duty.smooth_period(time, values, 0.35, PERIOD, after=0.6e-9)


@pytest.mark.parametrize("time, values, message", [
    (np.arange(1000) * 1e-12, np.full(1000, 0.7), "no edge"),
    (np.arange(1000) * 1e-12, np.where(np.arange(1000) == 500, np.nan, 0.1), "NaN"),
    (np.arange(1000)[::-1] * 1e-12, np.linspace(0, 0.7, 1000), "does not increase"),
    (np.arange(1000) * 1e-12, np.zeros(999), "one length"),
])
def test_smooth_period_of_a_garbled_waveform_fails(time, values, message):
    with pytest.raises(MeasureError, match=message):
        duty.smooth_period(time, values, 0.35, PERIOD)


# residual and decisions

@pytest.mark.parametrize("fraction, expected", [(0.5032, 0.32), (0.4968, -0.32), (0.5, 0.0)])
def test_error_sign_and_magnitude(fraction, expected):
    assert duty.error_pct(fraction) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0, 50.3, float("nan")])
def test_error_of_no_fraction_fails(fraction):
    with pytest.raises(MeasureError):
        duty.error_pct(fraction)


def test_logic_levels():
    assert duty.logic_level(0.69, 0.7) is True
    assert duty.logic_level(0.01, 0.7) is False
    with pytest.raises(MeasureError, match="no logic level"):
        duty.logic_level(0.35, 0.7)
    with pytest.raises(MeasureError):
        duty.logic_level(float("nan"), 0.7)


def pairs(residuals):
    """{seed: {pair: object with residual}} from {seed: {pair: (ckp, ckn)}}."""
    return {seed: {name: SimpleNamespace(residual=dict(ckp=values[0], ckn=values[1]))
                   for name, values in by_pair.items()}
            for seed, by_pair in residuals.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_either_order(order):
    residuals = {1: {"i": (0.10, -0.05), "q": (0.02, 0.01)},
                 2: {"i": (-0.01, 0.03), "q": (-0.41, 0.20)},
                 3: {"i": (0.30, -0.39), "q": (0.0, 0.0)}}
    ordered = dict(list(residuals.items())[::order])
    magnitude, value, place = bench.worst_residual(pairs(ordered))
    assert magnitude == pytest.approx(0.41)
    assert value == pytest.approx(-0.41)
    assert place == (2, "q", "ckp")


def test_worst_residual_of_nothing_fails():
    with pytest.raises(MeasureError):
        bench.worst_residual({})


def seeds_with_duties(duties):
    return {seed: {"i": SimpleNamespace(duty=lambda code, value=value: {"ckp": value})}
            for seed, value in enumerate(duties, 1)}


def test_equal_seeds_are_refused():
    with pytest.raises(bench.BenchError, match="same duty"):
        bench.check_seeds_differ(seeds_with_duties([0.4497] * 12))


def test_differing_seeds_pass():
    bench.check_seeds_differ(seeds_with_duties([0.4497] * 11 + [0.4501]))


def test_one_seed_is_refused():
    with pytest.raises(bench.BenchError, match="two seeds"):
        bench.check_seeds_differ(seeds_with_duties([0.4497]))


# decks

def test_deck_sets_seed_parameters_and_detector():
    text = bench.deck("header.spice", "cells.spice", 3, "q")
    assert ".options seed=103" in text
    # the options line must come ahead of the header, which may carry a seed of its own
    assert text.index(".options seed") < text.index(".include header.spice")
    sources = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Vcode")}
    assert sources == {f"Vcode{bit}": f"{{code{bit}*vdd}}" for bit in range(6)}
    assert "Vswap swap_source 0 {swapped*vdd}" in text
    assert "PULSE(0 {clocked*vdd} 4.25e-11" in text
    assert ".options klu method=trap\n" in text
    # only the deck without the comparator steps its sources to the operating point
    assert ".options klu method=trap gminsteps=-1\n" in bench.deck("header.spice", "cells.spice", 3, "q", detector=False)
    assert "Xcomparator avgp avgn swap clk out vdd 0 dutycmp" in text
    assert "v(avgp)={preset_p}" in text and "v(avgn)={preset_n}" in text
    # 55/45 on the Q pair's ckp
    assert "{0.55*2.5e-10-1.5e-11}" in text


def test_duty_deck_leaves_the_comparator_last_and_out():
    full = bench.deck("h", "c", 1, "i")
    bare = bench.deck("h", "c", 1, "i", detector=False)
    instances = [line.split()[0] for line in full.splitlines() if line.startswith("X")]
    assert instances[-2:] == ["Xcomparator", "Xsync"]
    assert [line.split()[0] for line in bare.splitlines() if line.startswith("X")] == instances[:-2]
    assert "Vclk clk_source 0 0" in bare


def test_run_commands_set_the_code_bits_and_presets():
    parameters = dict(bench.code_levels(37), swapped=1, clocked=1, preset_p=0.38, preset_n=0.32)
    lines = bench.run_commands(parameters, 0.3e-9, "run.raw", ["v(out)"])
    assert lines[:6] == ["alterparam code5=1", "alterparam code4=0", "alterparam code3=0", "alterparam code2=1",
                         "alterparam code1=0", "alterparam code0=1"]
    assert "alterparam swapped=1" in lines and "alterparam preset_p=0.38" in lines
    # the parameters take effect only through a new parse
    assert lines.index("reset") > max(index for index, line in enumerate(lines) if line.startswith("alterparam"))
    assert lines[lines.index("reset") + 1] == "tran 1.5e-12 3e-10 0 1.5e-12"
    decision = bench.run_commands(parameters, 0.3e-9, "run.raw", ["v(out)"], bench.DECISION_STEP)
    assert "tran 2e-12 3e-10 0 2e-12" in decision
    assert "write run.raw v(out)" in lines


@pytest.mark.parametrize("code", [-1, 64])
def test_a_code_outside_the_range_is_refused(code):
    with pytest.raises(bench.BenchError):
        bench.code_levels(code)


@pytest.mark.parametrize("ckp, ckn, expected", [(0.354, 0.025, 0.1645), (-0.009, 0.474, -0.2415),
                                                (0.2, -0.2, 0.2)])
def test_pair_residue_is_half_the_phase_difference(ckp, ckn, expected):
    assert bench.pair_residue(dict(ckp=ckp, ckn=ckn)) == pytest.approx(expected)


def test_bench_refuses_a_netlist_without_the_comparator(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt clkbuf in out vdd vss\n.ends\n.subckt dcc a b\n.ends\n"
                       ".subckt dutyfilt ckp ckn avgp avgn vss\n.ends\n")
    setup = SimpleNamespace(folder=tmp_path, header=tmp_path / "h", vdd=0.7, netlist=netlist)
    with pytest.raises(bench.BenchError, match="dutycmp"):
        bench.Bench(setup, ["i"])


def test_preset_follows_the_measured_codes():
    pair = bench.Pair(SimpleNamespace(folder=Path("/nonexistent"), vdd=0.7), 1, "i")
    pair.duties = {32: dict(mean_ckp=0.315, mean_ckn=0.385), 48: dict(mean_ckp=0.351, mean_ckn=0.349)}
    plus, minus = pair.estimated_preset(40)
    assert plus == pytest.approx(0.333)
    assert minus == pytest.approx(0.367)
    assert pair.estimated_preset(48) == (0.351, 0.349)
    plus, _ = pair.estimated_preset(56)
    assert plus == pytest.approx(0.369)


# closed-loop log

LOOP_LOG = """Reference value :  5.81160e-08loop decision at 58.150 ns: swap 0, i 32 -> 0, q 32 -> 0
loop decision at 68.150 ns: swap 1, i 32 -> 1, q 32 -> 0
loop result at 611.250 ns: ready 0 fault_timeout 1 dcc_i 47 dcc_q 63
"""


def test_loop_log_is_read():
    decisions, result = loop.parse_log(LOOP_LOG)
    assert [(step["swapped"], step["code_i"], step["out_i"]) for step in decisions] == [(0, 32, 0), (1, 32, 1)]
    assert result == dict(time=611.25, ready=0, fault=1, dcci=47, dccq=63)


def test_loop_log_without_a_result_fails():
    with pytest.raises(loop.LoopError, match="no loop result"):
        loop.parse_log(LOOP_LOG.rsplit("loop result", 1)[0])


# decisions on the comparator deck, checked on the whole deck at the loaded code

class FakePair:
    """Decides code >= 20 on the comparator deck; the whole deck agrees except where told."""

    def __init__(self, owner, seed, name, whole=False):
        self.name = name
        self.whole = whole
        self.whole_calls = []
        self.residual = None
        owner.made.append(self)

    def decide(self, code, swapped):
        return self.decide_whole(code, swapped) if self.whole else int(code >= 20)

    def decide_whole(self, code, swapped):
        self.whole_calls.append((code, swapped))
        return int(code >= 20) ^ int((self.name, code, swapped) in FakePair.flipped)

    def read_residual(self, code):
        self.residual = dict(code=code, ckp=0.1, ckn=-0.1)

    def settle(self, code):
        self.residual = dict(code=code, ckp=0.2, ckn=-0.2)

    def duty(self, code):
        return {}

    def close(self):
        pass


def fake_training(folder, oracle, wait, line_bits=0):
    oracle("i", 20, False)
    oracle("i", 20, True)
    return SimpleNamespace(codes={"dcci": 20, "dccq": 20})


def trained(tmp_path, monkeypatch, flipped):
    monkeypatch.setattr(bench, "Pair", FakePair)
    FakePair.flipped = flipped
    owner = object.__new__(bench.Bench)
    owner.folder = tmp_path
    owner.pairs = ["i", "q"]
    owner.made = []
    owner.line_bits = 0
    pairs, _, differed = owner.train(1, fake_training)
    return owner, pairs, differed


def test_agreeing_whole_deck_keeps_the_comparator_deck_training(tmp_path, monkeypatch):
    owner, pairs, differed = trained(tmp_path, monkeypatch, set())
    assert differed == []
    assert len(owner.made) == 2 and not any(pair.whole for pair in owner.made)
    # both decisions at each loaded code were run on the whole deck
    assert sorted(owner.made[0].whole_calls) == [(20, False), (20, True)]
    assert pairs["q"].residual["code"] == 20


def test_a_differing_decision_trains_the_seed_again_on_the_whole_deck(tmp_path, monkeypatch):
    owner, pairs, differed = trained(tmp_path, monkeypatch, {("q", 20, True)})
    assert differed == ["Q code 20 swapped"]
    assert len(owner.made) == 4 and all(pair.whole for pair in owner.made[2:])
    assert all(pair.whole for pair in pairs.values())
    assert pairs["i"].residual["code"] == 20


def seed_result(mod=63, bias=0, tap=3):
    return SimpleNamespace(codes=dict(mod=mod, bias=bias, tap=tap, dcci=20, dccq=44))


def test_data_codes_take_the_loaded_codes_and_the_middle_dcc_code():
    codes = bench.data_codes({1: seed_result(), 2: seed_result()})
    assert codes == dict(mod=63, bias=0, tap=3, dcci=32, dccq=32)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_seeds_that_loaded_other_data_codes_are_refused(order):
    results = {order[0]: seed_result(), order[1]: seed_result(mod=61, bias=2)}
    with pytest.raises(bench.BenchError, match="different data codes"):
        bench.data_codes(results)


def test_residues_keep_each_pair_and_its_sign():
    pairs = {"i": SimpleNamespace(residual=dict(ckp=0.4, ckn=-0.2)),
             "q": SimpleNamespace(residual=dict(ckp=-0.3, ckn=0.1))}
    assert bench.residues({5: pairs})[5] == pytest.approx((0.3, -0.2))
