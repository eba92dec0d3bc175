"""The deemph bench's deck timing and its reading of the level lines that ngspice prints."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "deemph_levels.log"


def bench():
    spec = importlib.util.spec_from_file_location("deemph_bench", ROOT / "benches" / "deemph.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


POINTS = [(0, "settled_low"), (0, "peak_high"), (0, "settled_high"), (0, "peak_low"),
          (1, "peak_low"), (1, "settled_high"), (1, "peak_high"), (1, "settled_low")]


def test_known_answer_from_a_slow_run():
    found = bench().levels_of(CASE.read_text(), POINTS, "log")
    assert len(found) == 8
    assert found[(0, "peak_high")] == (0.00714643, 0.00714643)
    assert found[(0, "settled_low")] == (0.00368516, 0.00368516)
    assert found[(1, "settled_low")] == (0.00370115, 0.00370115)


def test_middle_and_end_keep_their_order():
    text = CASE.read_text().replace("level 1 peak_low 0.0035662 0.0035662", "level 1 peak_low 0.00356 0.0035662")
    assert bench().levels_of(text, POINTS, "log")[(1, "peak_low")] == (0.00356, 0.0035662)


def test_a_missing_level_line_fails():
    module = bench()
    text = CASE.read_text().replace("level 1 settled_high 0.00716605 0.00716605\n", "")
    with pytest.raises(module.BenchError, match="no level at post code 1 settled_high"):
        module.levels_of(text, POINTS, "log")


def test_a_run_with_no_level_lines_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="no level"):
        module.levels_of("Circuit: pavdrive de-emphasis, seed 1\n", POINTS, "log")


@pytest.mark.parametrize("line", [
    "level 0 peak_low 0.00368516",                    # one sample, the other meas failed
    "level 0 peak_low 0.00368516 abc",
    "level 0 peak_low nan 0.00368516",
    "level 0 peak_low 0.00368516 0.00368516 0.1",
    "level x peak_low 0.00368516 0.00368516",
    "level 0 peak_middle 0.00368516 0.00368516",      # not a point of the run
    "level 0 settled_low 0.00368516 0.00368516",      # twice
])
def test_a_garbled_level_line_fails(line):
    module = bench()
    text = CASE.read_text().replace("level 0 peak_low 0.00368516 0.00368516", line)
    with pytest.raises(module.BenchError, match="garbled|two level lines"):
        module.levels_of(text, POINTS, "log")


def test_the_dac_code_changes_get_the_long_hold():
    module = bench()
    timed = module.schedule(module.ordered(POINTS + [(2, "settled_high"), (2, "settled_low"), (3, "settled_low")]))
    holds = [round((end - start) * 1e9) for _, start, end in timed]
    assert holds == [80, 80, 80, 80, 200, 80, 80, 80, 200, 80, 200]
    assert all(after[1] == before[2] for before, after in zip(timed, timed[1:]))


def test_each_combination_step_toggles_one_input_pair():
    module = bench()
    order = module.ordered([(0, name) for name in ("peak_high", "peak_low", "settled_high", "settled_low")])
    states = [module.deemph.COMBINATIONS[name] for _, name in order]
    assert order[0] == (0, "settled_low")
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in zip(states, states[1:]))


def test_pwl_steps_only_where_the_level_changes():
    assert bench().pwl([0, 0.7, 0.7, 0], [0, 1e-7, 2e-7, 3e-7]) == "0 0 1e-07 0 1.0002e-07 0.7 3e-07 0.7 3.0002e-07 0"


def test_the_rerun_forces_time_points_through_each_edge():
    module = bench()
    pairs = module.edge_points([0, 1e-7, 3e-7], 2e-12).split()
    times = [float(word) for word in pairs[0::2]]
    count = round(module.EDGE_SPAN / 2e-12) + 1
    assert len(times) == 2 * count
    assert times[0] == 1e-7 and times[count] == 3e-7
    assert times[count - 1] == pytest.approx(1e-7 + module.EDGE_SPAN, abs=1e-18)
    assert times[1] - times[0] == pytest.approx(2e-12, rel=1e-6)
    assert all(b > a for a, b in zip(times, times[1:]))
    # the source steps at each point, so each one is a corner of the PWL
    assert pairs[1::2][:3] == ["0", "1", "0"]


def test_the_first_rerun_alone_forces_the_time_points():
    module = bench()
    assert [spacing is not None for _, spacing in module.OPTIONS] == [False, True, True, False, False, False]


def test_the_points_source_is_in_the_deck_of_that_setting_alone():
    from types import SimpleNamespace
    module = bench()
    setup = SimpleNamespace(header="header.spice", wire_scale=1)
    timed = module.schedule(module.ordered(POINTS))
    plain = module.deck_text(setup, "netlist.spice", 1, 0.7, timed, module.OPTIONS[0])
    forced = module.deck_text(setup, "netlist.spice", 1, 0.7, timed, module.OPTIONS[1])
    assert "Vpoints" not in plain
    line = next(line for line in forced.splitlines() if line.startswith("Vpoints"))
    assert line.count(" ") > 2 * (len(timed) - 1) * round(module.EDGE_SPAN / module.OPTIONS[1][1])
