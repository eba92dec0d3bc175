"""The outstage bench's cases: codes the logic can drive, idle pins and the supply orders."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("outstage_bench", ROOT / "benches" / "outstage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_largest_bias_code_at_any_target_and_at_the_default(bench):
    # 4.5 mA with a modulation request of 17 gives bias 63; 5.5 mA gives 62 at mod 29
    assert bench.largest_bias_codes() == (17, 63, 567)
    assert bench.largest_bias_codes([693]) == (29, 62, 693)


def level_at(events, time):
    value = events[0][1]
    for when, level in events:
        if when <= time:
            value = level
    return value


def changes(events):
    """(time, level) where the level changes."""
    found = []
    for when, level in events:
        if not found or level != found[-1][1]:
            found.append((when, level))
    return found[1:]


@pytest.fixture(scope="module")
def parts(bench):
    return [bench.post_codes(3, {"mod": 57, "bias": 0}), bench.post_codes(10, {"mod": 45, "bias": 2})]


@pytest.fixture(scope="module")
def schedule(bench, parts):
    return bench.data_schedule(parts)


def releases(schedule):
    return [time for time, level in schedule.idle[1:] if level == 0]


def returns(schedule):
    return [time for time, level in schedule.idle[1:] if level == 1]


def test_codes_of_each_post_code_come_from_the_clamp(bench, parts):
    assert [codes["post"] for codes in parts] == [3, 10]
    assert bench.POSTS == (3, 10)
    for codes in parts:
        assert codes["clamp"] == {"mod": 63, "bias": 0}
        assert codes["largest"] == (17, 63, 567) and codes["largest_default"] == (29, 62, 693)
    assert bench.post_codes(0, {"mod": 51, "bias": 13})["clamp"] == {"mod": 51, "bias": 22}


def test_idle_pins_read_the_logic_outputs_and_codes_step_with_the_release(bench, schedule):
    ends = sorted({time for name, start, stop in schedule.phases for time in (start, stop)})
    for start, stop in zip(ends, ends[1:]):
        middle = (start + stop) / 2
        if level_at(schedule.idle, middle):
            assert (level_at(schedule.codes["mod"], middle), level_at(schedule.codes["bias"], middle)) == (63, 0)
    assert len(releases(schedule)) == 8
    for time in releases(schedule):
        assert any(when == time for when, _ in schedule.codes["mod"])
        assert any(when == time for when, _ in schedule.codes["bias"])
    assert (level_at(schedule.codes["mod"], releases(schedule)[0]),
            level_at(schedule.codes["bias"], releases(schedule)[0])) == (29, 62)
    assert level_at(schedule.codes["bias"], schedule.stop) == 0 and level_at(schedule.idle, schedule.stop) == 1
    writes = [name for name, _, _ in schedule.phases if "register write" in name]
    assert len(writes) == 6


def test_post_code_is_loaded_in_idle_taps_hold_ahead_of_every_release(bench, schedule):
    hold = bench.TAPS_HOLD * bench.WORD_UI * bench.UI
    assert hold == pytest.approx(8e-9)
    loads = [time for time, level in changes(schedule.codes["tap"]) if level and level_at(schedule.idle, time)]
    assert len(loads) == 8
    for load, release in zip(loads, releases(schedule)):
        assert release - load == pytest.approx(hold)
        assert level_at(schedule.idle, load) == 1
    posts = [level_at(schedule.codes["tap"], time) for time in releases(schedule)]
    assert posts == [3] * 4 + [10] * 4


def test_data_runs_at_its_post_code_and_a_post_write_goes_both_ways(bench, schedule):
    posts = []
    for name, start, stop in schedule.phases:
        if level_at(schedule.idle, start):
            continue
        post = int(name.split(":")[0].split()[1])
        if ", post " in name:
            post = int(name.split(", post ")[1].split(",")[0])
        assert level_at(schedule.codes["tap"], start) == post
        assert {level for time, level in schedule.codes["tap"] if start < time < stop} == set()
        posts.append(post)
    # both post codes in data, and a write from each to the other with data running
    assert posts.count(3) == 7 and posts.count(10) == 7
    written = [(level_at(schedule.idle, time), level) for time, level in changes(schedule.codes["tap"])
               if level_at(schedule.idle, time - 1e-12) == 0 and level_at(schedule.idle, time + 1e-12) == 0]
    assert written == [(0, 10), (0, 3)]


def test_both_kinds_of_return_to_idle_at_each_post_code(bench, schedule):
    kinds = {3: set(), 10: set()}
    for time in returns(schedule):
        post = level_at(schedule.codes["tap"], time - 1e-12)
        after = level_at(schedule.codes["tap"], time + 1e-12)
        kinds[post].add("kept" if after == post else "cleared")
        assert after in (0, post)
    assert kinds == {3: {"kept", "cleared"}, 10: {"kept", "cleared"}}
    # a fault's idle keeps the post code for at least two word clocks
    kept = [time for time in returns(schedule) if level_at(schedule.codes["tap"], time + 1e-12)]
    assert len(kept) == 3
    for time in kept:
        cleared = min(when for when, level in changes(schedule.codes["tap"]) if when > time)
        assert cleared - time >= bench.FAULT_HOLD * bench.WORD_UI * bench.UI - 1e-15
    # after a fault the post code goes to 0 while idle, and the next load waits for the logic's path
    off = bench.OFF_HOLD * bench.WORD_UI * bench.UI
    clears = [time for time, level in changes(schedule.codes["tap"]) if level == 0]
    loads = [time for time, level in changes(schedule.codes["tap"]) if level]
    for load in loads:
        earlier = [time for time in clears if time < load]
        assert not earlier or load - earlier[-1] >= off - 1e-15


def test_schedule_refuses_a_release_without_the_post_code_held(bench):
    schedule = bench.Schedule()
    schedule.hold_idle("reset", 8, [])
    with pytest.raises(bench.BenchError):
        schedule.data("release with no load", {"mod": 63, "bias": 0}, [0] * 4)
    schedule.hold_idle("idle", 80)
    schedule.load_post("load", 3)
    with pytest.raises(bench.BenchError):
        schedule.load_post("second load", 3)
    short = bench.Schedule(taps_hold=8)
    short.hold_idle("idle", 80)
    short.load_post("load", 3)
    short.bits = short.bits[:-1]
    with pytest.raises(bench.BenchError):
        short.data("release a UI early", {"mod": 63, "bias": 0}, [0] * 4)


def test_schedule_refuses_a_load_under_the_off_hold_or_in_data(bench):
    schedule = bench.Schedule()
    schedule.hold_idle("idle", bench.OFF_HOLD * bench.WORD_UI - 1)
    with pytest.raises(bench.BenchError):
        schedule.load_post("load too soon", 3)
    schedule.hold_idle("idle", 1)
    schedule.load_post("load", 3)
    schedule.data("data", {"mod": 63, "bias": 0}, [0] * 4)
    with pytest.raises(bench.BenchError):
        schedule.load_post("load in data", 10)
    with pytest.raises(bench.BenchError):
        schedule.clear_post("clear in data", 4)


def test_tap_pins_carry_the_post_code_bits(bench, schedule):
    lines = bench.source_lines(schedule)
    taps = {line.split()[0]: line for line in lines if line.startswith("Vcode_tap")}
    assert sorted(taps) == ["Vcode_tap0", "Vcode_tap1", "Vcode_tap2", "Vcode_tap3"]
    first = releases(schedule)[0]
    for bit, high in ((0, True), (1, True), (2, False), (3, False)):
        events = [(time, (value >> bit) & 1) for time, value in schedule.codes["tap"]]
        assert level_at(events, first) == high


def test_steps_pwl_known_answer_and_refusals(bench):
    text = bench.steps_pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 50e-12)
    assert text == "PWL(0 0 9.75e-10 0 1.025e-09 {vdd} 2.975e-09 {vdd} 3.025e-09 0)"
    with pytest.raises(bench.BenchError):
        bench.steps_pwl([(0.0, 0), (1e-9, 1), (1e-9, 0)], 50e-12)
    with pytest.raises(bench.BenchError):
        bench.steps_pwl([(0.0, 0), (1e-9, 1), (1.04e-9, 0)], 50e-12)
    with pytest.raises(bench.BenchError):
        bench.steps_pwl([(0.0, 0), (1e-9, 1), (0.5e-9, 0)], 50e-12)


def test_phases_sit_on_the_unit_interval(bench, schedule):
    for _, start, stop in schedule.phases:
        assert abs(start / bench.UI - round(start / bench.UI)) < 1e-6 and stop > start


@pytest.mark.parametrize("up, down, holds", [
    (("vdd", "iref", "vanode"), ("vanode", "vdd", "iref"), True),
    (("iref", "vdd", "vanode"), ("vanode", "iref", "vdd"), True),
    (("vdd", "vanode", "iref"), ("vanode", "vdd", "iref"), False),
    (("vdd", "iref", "vanode"), ("iref", "vanode", "vdd"), False),
    (("vanode", "vdd", "iref"), ("vanode", "vdd", "iref"), False),
])
def test_power_rule(bench, up, down, holds):
    assert bench.power_rule_holds(up, down) is holds


@pytest.mark.parametrize("up", [("vdd", "iref"), ("vdd", "vdd", "vanode"), ("vdd", "iref", "anode")])
def test_power_rule_refuses_a_garbled_order(bench, up):
    with pytest.raises(bench.BenchError):
        bench.power_rule_holds(up, ("vanode", "vdd", "iref"))


def test_every_permitted_order_is_run_and_none_forbidden(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    assert len(schedule.phases) == 6 * len(bench.POWER_ORDERS)
    with pytest.raises(bench.BenchError):
        bench.PowerSchedule(bench.FORBIDDEN_ORDERS)
    with pytest.raises(bench.BenchError):
        bench.PowerSchedule(bench.POWER_ORDERS, forbidden=True)
    # VANODE rises after VDD and iref are up, and falls while both are still up
    up_at = {name: events[1][0] + bench.POWER_RAMP for name, events in schedule.levels.items()}
    assert schedule.levels["vanode"][1][0] >= max(up_at["vdd"], up_at["iref"])


def test_power_ramps_are_real_edges(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    for events in schedule.levels.values():
        for (first, level), (second, next_level) in zip(events, events[1:]):
            if level != next_level:
                assert second - first == pytest.approx(bench.POWER_RAMP)


def test_power_retries_shorten_the_step(bench):
    attempts = bench.power_attempts(20e-9)
    assert [step for _, step in attempts] == pytest.approx([20e-9, 10e-9, 5e-9])
    assert len({options for options, _ in attempts}) == len(attempts)


def test_steady_states_cover_both_levels_at_the_largest_bias_and_each_post_code(bench, parts):
    states = bench.steady_states(parts)
    assert sorted((post, mod, bias, bit) for _, post, mod, bias, bit in states) == [
        (3, 17, 63, 0), (3, 17, 63, 1), (10, 17, 63, 0), (10, 17, 63, 1)]


def test_worst_static_pair(bench):
    from pavdrive.measure.stress import Device
    devices = [Device("x.n1", "d", "g", "s", "0", "nmos_lvt"), Device("x.n2", "a", "b", "0", "0", "nmos_lvt")]
    # n1: Vds 0.2, Vgs -0.3, Vgd -0.5; n2: Vds 0.6, Vgs 0.1, Vgd -0.5
    volts = {"d": 0.7, "g": 0.2, "s": 0.5, "a": 0.6, "b": 0.1}
    worst = bench.worst_static(volts, devices, "test")
    assert (round(worst.max_v, 6), worst.device, worst.pair) == (0.6, "x.n2", "vds")
    worst = bench.worst_static(volts, list(reversed(devices)), "test")
    assert (round(worst.max_v, 6), worst.device) == (0.6, "x.n2")


def test_worst_static_refuses_a_missing_node(bench):
    from pavdrive.measure.stress import Device
    with pytest.raises(bench.BenchError):
        bench.worst_static({"d": 0.7}, [Device("x.n1", "d", "g", "0", "0", "nmos_lvt")], "test")


def test_printed_operating_point_is_read_and_a_garbled_one_fails(bench, tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("xout.vcasc = 9.660000e-01\nv.xfe.xlaser.vjunc#branch = 3.5e-03\n")
    assert bench.read_printed(path)["xout.vcasc"] == pytest.approx(0.966)
    path.write_text("xout.vcasc 9.66e-01\n")
    with pytest.raises(bench.BenchError):
        bench.read_printed(path)
    with pytest.raises(bench.BenchError):
        bench.read_printed(tmp_path / "none.txt")


def power_raw(values, names=("time", "v(xout.vcasc)", "v(pada)", "i(v.xfe.xlaser.vjunc)")):
    import numpy as np
    from pavdrive.measure.raw import Raw
    time = [0.0, 4.9e-6, 5.0e-6, 5.1e-6, 18.5e-6]
    columns = [time] + [[value * scale for value in values] for scale in (1.0, 2.0, -1e-3)][:len(names) - 1]
    return Raw("power.raw", "test", names, np.array(columns, dtype=float).T.copy())


def test_reset_nodeset_takes_the_end_of_the_hold_after_vanode_up(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    # the first order holds VDD, iref and VANODE up from 5.0 us, where VANODE starts to fall
    nodes = bench.reset_nodeset(power_raw([0.1, 0.2, 0.3, 0.4, 0.5]), schedule)
    assert nodes == [("xout.vcasc", pytest.approx(0.3)), ("pada", pytest.approx(0.6))]


def test_reset_nodeset_refuses_a_bad_power_run(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    with pytest.raises(bench.BenchError):
        bench.reset_nodeset(power_raw([0.1, 0.2, float("nan"), 0.4, 0.5]), schedule)
    with pytest.raises(bench.BenchError):
        bench.reset_nodeset(power_raw([0.1] * 5, names=("time", "i(v.xfe.xlaser.vjunc)")), schedule)
    with pytest.raises(bench.BenchError):
        bench.reset_nodeset(power_raw([0.1] * 5), bench.PowerSchedule(bench.FORBIDDEN_ORDERS, forbidden=True))


def test_data_deck_carries_the_nodeset(bench, tmp_path):
    from pavdrive.simulate import Setup
    setup = Setup("typical", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 2.9, 25, 0.7, "TT")
    text = bench.deck_text(setup, [], ".tran 1e-11 1e-9", nodeset=[("xout.vcasc", 0.9123)])
    lines = text.splitlines()
    assert ".nodeset v(xout.vcasc)=0.9123" in lines
    assert lines.index(".nodeset v(xout.vcasc)=0.9123") < lines.index(".tran 1e-11 1e-9")


def held_raw(offsets, nan=False):
    """A power run near both reset holds, with v(xout.vcasc) offset from 0.9 V at the given times."""
    import numpy as np
    from pavdrive.measure.raw import Raw
    time = [0.0, 4.8e-6, 4.91e-6, 4.95e-6, 5.0e-6, 13.8e-6, 13.91e-6, 13.95e-6, 14.0e-6, 18.5e-6]
    vcasc = [0.9 + offsets.get(when, 0.0) for when in time]
    if nan:
        vcasc[3] = float("nan")
    pada = [0.45] * len(time)
    return Raw("power.raw", "test", ["time", "v(xout.vcasc)", "v(pada)"],
               np.array([time, vcasc, pada], dtype=float).T.copy())


def start_raw(names=("time", "v(xout.vcasc)", "v(pada)")):
    import numpy as np
    from pavdrive.measure.raw import Raw
    values = {"time": 0.0, "v(xout.vcasc)": 0.9, "v(pada)": 0.45}
    return Raw("outstage.raw", "test", list(names), np.array([[values[name] for name in names]]))


def test_reset_drift_takes_the_worst_of_both_holds(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    volts, node, time = bench.reset_drift(held_raw({4.95e-6: 0.4e-3, 13.95e-6: -0.7e-3}), schedule, start_raw())
    assert (volts, node, time) == (pytest.approx(0.7e-3), "v(xout.vcasc)", pytest.approx(13.95e-6))
    volts, node, time = bench.reset_drift(held_raw({4.95e-6: 0.7e-3, 13.95e-6: -0.4e-3}), schedule, start_raw())
    assert (volts, time) == (pytest.approx(0.7e-3), pytest.approx(4.95e-6))


def test_reset_drift_reads_only_the_end_of_each_hold(bench):
    # 4.8 and 13.8 us lie 200 ns before the ends of the holds, where nodes still settle
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    volts, _, time = bench.reset_drift(held_raw({4.8e-6: 5e-3, 13.8e-6: 5e-3, 5.0e-6: 0.2e-3}), schedule,
                                       start_raw())
    assert (volts, time) == (pytest.approx(0.2e-3), pytest.approx(5.0e-6))


def test_reset_drift_refuses_a_bad_input(bench):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    with pytest.raises(bench.BenchError):
        bench.reset_drift(held_raw({}), schedule, start_raw(("time", "v(pada)")))
    with pytest.raises(bench.BenchError):
        bench.reset_drift(held_raw({}, nan=True), schedule, start_raw())
    with pytest.raises(bench.BenchError):
        bench.reset_drift(held_raw({}), bench.PowerSchedule(bench.FORBIDDEN_ORDERS, forbidden=True), start_raw())
    sparse = held_raw({})
    from pavdrive.measure.raw import Raw
    sparse = Raw("power.raw", "test", sparse.names, sparse.data[[0, 1, 4, 5, 8, 9]].copy())
    with pytest.raises(bench.BenchError):
        bench.reset_drift(sparse, schedule, start_raw())


class FakeRun:
    def __init__(self, name, raw, schedule=None):
        self.name, self.raw, self.schedule = name, raw, schedule

    def go(self, folder):
        return self


def test_go_all_stops_on_a_drifting_reset_state(bench, tmp_path):
    schedule = bench.PowerSchedule(bench.POWER_ORDERS)
    runs = bench.go_all([FakeRun("outstage", start_raw()), FakeRun("power", held_raw({14.0e-6: 0.9e-3}), schedule)],
                        tmp_path)
    assert runs[0].drift[0] == pytest.approx(0.9e-3)
    with pytest.raises(bench.BenchError):
        bench.go_all([FakeRun("outstage", start_raw()), FakeRun("power", held_raw({14.0e-6: 1.2e-3}), schedule)],
                     tmp_path)


def test_alter_codes_set_each_bit_at_vdd_or_ground(bench, tmp_path):
    from pavdrive.simulate import Setup
    setup = Setup("typical", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 2.9, 25, 0.7, "TT")
    lines = bench.alter_codes(setup, {"tap": 10, "bias": 1})
    assert lines[:4] == ["alter vcode_tap0 dc = 0", "alter vcode_tap1 dc = 0.7", "alter vcode_tap2 dc = 0",
                         "alter vcode_tap3 dc = 0.7"]
    assert lines[4:] == ["alter vcode_bias0 dc = 0.7"] + [f"alter vcode_bias{bit} dc = 0" for bit in range(1, 6)]
    with pytest.raises(KeyError):
        bench.alter_codes(setup, {"post": 3})
