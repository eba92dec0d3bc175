"""The bias walk bench's code walk, deck and judgement of a run."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import biasstep  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402
from pavdrive.codes import bias_path  # noqa: E402
from pavdrive.simulate import Setup  # noqa: E402

LSB = 47.6e-6


def test_the_walk_holds_every_step_of_the_paths_in_order():
    codes = biasstep.walk()
    steps = list(zip(codes, codes[1:]))
    expected = []
    for start, end in [(code, code + 1) for code in range(63)] + [(code + 1, code) for code in reversed(range(63))] \
            + [(0, 63), (63, 0)]:
        path = [start] + bias_path(start, end)
        expected += list(zip(path, path[1:]))
    assert codes[0] == 0
    assert steps == expected
    # 63 single-LSB walks each way, the 31 from odd codes across a carry in two steps, and 8 steps
    # each way between 0 and 63
    assert len(steps) == 2 * (63 + 31) + 2 * 8


def test_each_hold_ends_before_the_next_code_edge():
    changes, ends = biasstep.schedule(4)
    edge = biasstep.bias_step.CODE_EDGE
    assert changes == pytest.approx([0, 4e-9, 8e-9, 12e-9])
    assert ends == pytest.approx([4e-9 - edge, 8e-9 - edge, 12e-9 - edge, 16e-9 - edge])
    for change, end in zip(changes[1:], ends):
        assert end < change - edge / 2


def test_deck_drives_the_codes_and_holds_the_pads(tmp_path):
    setup = Setup("typical", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 2.9, 25, 0.7, "TT")
    codes = [7, 15, 8]
    lines = biasstep.deck_text(setup, codes, ("klu", 5e-12)).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith(("V", "R"))}
    assert sources["Vpada"].split()[1:] == ["pada", "0", "0.42"]
    assert sources["Vpadb"].split()[1:] == ["padb", "0", "1.26"]
    # 7 to 15 sets bit 3, 15 to 8 clears bits 0 to 2, each through the logic's 1 kOhm
    assert sources["Vcode_bias3"].endswith("PWL(0 0 3.975e-09 0 4.025e-09 0.7)")
    assert sources["Vcode_bias0"].endswith("PWL(0 0.7 7.975e-09 0.7 8.025e-09 0)")
    assert sources["Vcode_bias5"].endswith("PWL(0 0)")
    assert sources["Rcode_bias2"] == "Rcode_bias2 bias2_source bias2 1000"
    assert "Xbias bias5 bias4 bias3 bias2 bias1 bias0 iref pada padb vcasc vdd 0 idac_bias" in lines
    assert f".include {tmp_path / 'n.spice'}" in lines
    # forced time points from the start of each edge, and none without a spacing
    points = sources["Vpoints"].split("pwl(")[1].split()
    assert float(points[2]) == pytest.approx(4e-9 - 25e-12)
    assert float(points[4]) - float(points[2]) == pytest.approx(5e-12)
    plain = biasstep.deck_text(setup, codes, ("klu", None))
    assert "Vpoints" not in plain
    assert plain.splitlines()[-2].startswith(".tran 1p 1.1951e-08")


def run_of(codes, dips=(), cut=None, spacing=1e-12):
    """Pad currents of an ideal DAC through codes, with (step index, size) dips just after a step."""
    changes, ends = biasstep.schedule(len(codes))
    time = np.arange(0, ends[-1] + 0.1e-9, spacing)
    current = np.zeros(time.size)
    for change, code in zip(changes, codes):
        current[time >= change] = code * LSB
    for index, size in dips:
        window = (time > changes[index] + 0.1e-9) & (time < changes[index] + 0.12e-9)
        current[window] -= size
    if cut is not None:
        time, current = time[:cut], current[:cut]
    return time, {"a": current, "b": current * 1.01}


def test_the_figure_is_the_largest_dip_on_either_pad():
    codes = [0, 8, 16, 24, 32, 40, 48, 56, 63, 55]
    time, currents = run_of(codes, dips=[(8, 7 * LSB + 30e-6), (3, 8 * LSB + 10e-6)])
    lines, glitch = biasstep.judge(time, currents, codes)
    # pad B carries 1% more, so its dip under 56 LSB is 1% deeper
    assert glitch == pytest.approx(30.3e-6, rel=1e-6)
    assert lines[0].startswith("pad a, worst step 56 to 63, -30.00 uA outside")
    assert lines[0].endswith(", 101 ps after the code edge")


def test_a_run_without_a_glitch_reads_zero_only_when_every_step_stays_inside():
    codes = [0, 8, 63, 55]
    time, currents = run_of(codes)
    assert biasstep.judge(time, currents, codes)[1] == 0


def test_a_run_that_stops_early_fails():
    codes = [0, 8, 63, 55]
    time, currents = run_of(codes, cut=-2000)
    with pytest.raises(BenchError, match="stopped"):
        biasstep.judge(time, currents, codes)


def test_a_dropped_code_fails():
    codes = [0, 8, 63, 55]
    time, currents = run_of(codes)
    changes, _ = biasstep.schedule(len(codes))
    for current in currents.values():
        current[(time > changes[1]) & (time < changes[2])] = 0.0
    with pytest.raises(BenchError, match="settled at"):
        biasstep.judge(time, currents, codes)


def test_a_garbled_or_unsettled_run_fails():
    codes = [0, 8, 63, 55]
    time, currents = run_of(codes)
    currents["b"][5000] = np.nan
    with pytest.raises(BenchError, match="pad b"):
        biasstep.judge(time, currents, codes)
    time, currents = run_of(codes)
    _, ends = biasstep.schedule(len(codes))
    currents["a"][(time > ends[2] - 0.2e-9) & (time < ends[2])] += 2e-6
    with pytest.raises(BenchError, match="settled"):
        biasstep.judge(time, currents, codes)
