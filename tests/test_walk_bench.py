"""The walk bench's schedule against the logic's walk rule, and its figures."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pavdrive.codes import bias_path

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("walk_bench", ROOT / "benches" / "walk.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def code_at(events, time):
    value = events[0][1]
    for when, level in events:
        if when <= time + 1e-15:
            value = level
    return value


def test_every_code_change_is_one_move_of_the_walk():
    module = bench()
    schedule = module.walk_schedule()
    changes = sorted({time for name in ("mod", "bias") for time, _ in schedule.codes[name][1:]})
    word = module.outstage.WORD_UI * module.outstage.UI
    origin = module.outstage.RESET_UI * module.outstage.UI
    for time in changes:
        before = (code_at(schedule.codes["mod"], time - word / 2), code_at(schedule.codes["bias"], time - word / 2))
        after = (code_at(schedule.codes["mod"], time), code_at(schedule.codes["bias"], time))
        assert abs(round((time - origin) / word) * word - (time - origin)) < 1e-15
        assert (before[0] != after[0]) != (before[1] != after[1]), (time, before, after)
        if before[0] != after[0]:
            assert abs(after[0] - before[0]) <= 4
        else:
            assert after[1] == bias_path(before[1], after[1])[0]


def test_the_release_finds_the_codes_in_place_and_idle_rises_at_the_idle_pair():
    module = bench()
    schedule = module.walk_schedule()
    changes = {time for name in ("mod", "bias") for time, _ in schedule.codes[name][1:]}
    releases = [time for time, level in schedule.idle[1:] if level == 0]
    raises = [time for time, level in schedule.idle[1:] if level == 1]
    assert len(releases) == 2 and len(raises) == 2
    for time in releases:
        assert all(abs(time - change) > 1e-12 for change in changes)
        assert code_at(schedule.codes["tap"], time) == module.POST
    for time in raises:
        assert (code_at(schedule.codes["mod"], time), code_at(schedule.codes["bias"], time)) == (63, 0)
    word = module.outstage.WORD_UI * module.outstage.UI
    assert [code_at(schedule.codes["tap"], time + word) for time in raises] == [0, 0]


def test_the_walks_reach_both_pairs():
    module = bench()
    schedule = module.walk_schedule()
    pairs = {(code_at(schedule.codes["mod"], time), code_at(schedule.codes["bias"], time))
             for time in np.arange(0, schedule.stop, 1e-9)}
    assert {(29, 62), (17, 63), (63, 0)} <= pairs


def fake_run(laser, pada, padb, worst=0.7):
    vectors = {"i(v.xfe.xlaser.vjunc)": np.array(laser), "v(pada)": np.array(pada), "v(padb)": np.array(padb)}
    raw = SimpleNamespace(vector=lambda name: vectors[name])
    return SimpleNamespace(raw=raw, worst=SimpleNamespace(max_v=worst))


def test_figures_take_each_extreme():
    found = bench().figures(fake_run([4.0e-3, 3.6e-3, 7.2e-3], [0.5, 0.36, 1.2], [0.9, 1.3, 0.4], 0.71))
    assert found == pytest.approx({"laser_min_ma": 3.6, "pad_a_min_v": 0.36, "pad_a_max_v": 1.2,
                                   "pad_b_min_v": 0.4, "pad_b_max_v": 1.3, "stress_max_v": 0.71})
    swapped = bench().figures(fake_run([7.2e-3, 3.6e-3, 4.0e-3], [1.2, 0.36, 0.5], [0.4, 1.3, 0.9], 0.71))
    assert swapped == pytest.approx(found)


def test_a_missing_vector_fails():
    run = fake_run([4e-3], [0.5], [0.9])
    run.raw = SimpleNamespace(vector=lambda name: {}[name])
    with pytest.raises(KeyError):
        bench().figures(run)


def test_a_walk_that_does_not_start_at_the_port_codes_fails():
    module = bench()
    schedule = module.WalkSchedule()
    with pytest.raises(module.BenchError):
        schedule.walk("walk", (29, 62), (63, 0), 3, [0] * 64)
