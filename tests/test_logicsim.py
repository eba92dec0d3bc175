"""Known answers of the bring-up in Icarus, through pavdrive/logicsim.py."""

import math

import pytest

from pavdrive import logicsim

SETTLE = 64


def linear_pair(offset_mv, centre_code=32.0, slope=0.0033):
    duty = [0.5 + slope * (code - centre_code) for code in range(64)]
    return logicsim.PairModel(duty=duty, tau1_ns=7.2, tau2_ns=7.2, ripple_mv=0.0, offset_mv=offset_mv,
                              decision_ns=0.12, vdd=0.7)


def threshold_oracle(thresholds):
    # decision 1 (duty above half) above the threshold code of each pair and orientation
    def oracle(pair, code, swapped):
        return int(code > thresholds[pair, swapped])
    return oracle


def test_table_gives_exactly_the_threshold_codes(tmp_path):
    # unequal results in both orders: i straight above swapped, q straight below swapped
    thresholds = {("i", False): 40, ("i", True): 30, ("q", False): 20, ("q", True): 27}
    result = logicsim.train_on_table(tmp_path, threshold_oracle(thresholds), SETTLE)
    assert result.straight == {"i": 40, "q": 20}
    assert result.swapped == {"i": 30, "q": 27}
    assert result.codes == {"dcci": 35, "dccq": 24, "mod": 63, "bias": 0, "tap": 3}
    assert result.ready and not any(result.timeout.values())
    # twelve decisions of the settling wait and six clocks each, and the load
    assert result.train_cycles == 12 * (SETTLE + 6) + 1
    assert len(result.trace) == 24
    assert result.trace[0] == dict(pair="i", orientation="straight", code=32, decision=0)
    assert result.trace[2] == dict(pair="i", orientation="swapped", code=32, decision=1)


def test_spread_over_16_codes_sets_the_flag(tmp_path):
    thresholds = {("i", False): 50, ("i", True): 30, ("q", False): 33, ("q", True): 31}
    result = logicsim.train_on_table(tmp_path, threshold_oracle(thresholds), SETTLE)
    assert result.timeout["dcc_i"] and not result.timeout["dcc_q"] and result.timeout["fault_timeout"]
    assert not result.ready


@pytest.mark.parametrize("i_results, q_results, flags", [
    ((63, 61), (40, 42), {"dcc_i"}),
    ((61, 63), (40, 42), {"dcc_i"}),
    ((40, 42), (0, 2), {"dcc_q"}),
    ((40, 42), (2, 0), {"dcc_q"}),
    ((63, 62), (0, 1), {"dcc_i", "dcc_q"}),
    ((62, 60), (1, 3), set()),
])
def test_a_search_ending_at_a_rail_sets_its_pair_flag(tmp_path, i_results, q_results, flags):
    thresholds = {("i", False): i_results[0], ("i", True): i_results[1],
                  ("q", False): q_results[0], ("q", True): q_results[1]}
    result = logicsim.train_on_table(tmp_path, threshold_oracle(thresholds), SETTLE)
    assert (result.straight, result.swapped) == ({"i": i_results[0], "q": q_results[0]},
                                                 {"i": i_results[1], "q": q_results[1]})
    raised = {name for name, value in result.timeout.items() if value and name != "fault_timeout"}
    assert raised == flags
    assert result.ready == (not flags) and result.timeout["fault_timeout"] == bool(flags)


def test_searches_that_agree_leave_up_to_one_lsb(tmp_path):
    # no offset and zero duty error at code 30.9: both searches end at 30 and 30 is loaded,
    # 0.9 LSB under; two results an odd number of codes apart would leave half an LSB at most
    pair = linear_pair(0.0, centre_code=30.9)
    result = logicsim.train(tmp_path, pair, pair, SETTLE)
    assert result.straight == result.swapped == {"i": 30, "q": 30}
    assert result.codes["dcci"] == 30
    assert result.residual_pct["i"] == pytest.approx(-0.9 * 0.33)


def test_model_offsets_cancel(tmp_path):
    # 0.33% a code is 4.62 mV a code at 0.7 V; +10 mV straight ends 2.16 codes up, swapped 2.16 down
    result = logicsim.train(tmp_path / "a", linear_pair(10.0, centre_code=30.3), linear_pair(-5.0), SETTLE)
    assert result.straight == {"i": 32, "q": 30}
    assert result.swapped == {"i": 28, "q": 33}
    assert (result.codes["dcci"], result.codes["dccq"]) == (30, 32)
    assert result.residual_pct["i"] == pytest.approx(100 * 0.0033 * (30 - 30.3))
    assert result.residual_pct["q"] == pytest.approx(0.0)
    assert result.ready


def test_model_duty_above_half_moves_the_code_down(tmp_path):
    result = logicsim.train(tmp_path, linear_pair(0.0, centre_code=20.0), linear_pair(0.0, centre_code=44.0), SETTLE)
    assert result.codes["dcci"] in (19, 20) and result.codes["dccq"] in (43, 44)


def test_line_bits_are_prbs7(tmp_path):
    from pavdrive.stimulus import prbs7
    result = logicsim.train(tmp_path, linear_pair(0.0), linear_pair(0.0), SETTLE, line_bits=200)
    line = "".join(map(str, result.line_bits))
    assert len(line) == 200 and line in "".join(map(str, prbs7(600)))


@pytest.mark.parametrize("change", [
    dict(duty=[0.5] * 63),
    dict(duty=[0.5] * 63 + [1.2]),
    dict(tau1_ns=math.nan),
    dict(tau2_ns=-1.0),
    dict(ripple_mv=-0.1),
    dict(offset_mv="5"),
])
def test_garbled_pair_fails(tmp_path, change):
    values = vars(linear_pair(0.0)) | change
    with pytest.raises(ValueError):
        logicsim.train(tmp_path, logicsim.PairModel(**values), linear_pair(0.0), SETTLE)


@pytest.mark.parametrize("settle", [3, 256, 64.0, None])
def test_bad_settling_wait_fails(tmp_path, settle):
    with pytest.raises(ValueError):
        logicsim.train(tmp_path, linear_pair(0.0), linear_pair(0.0), settle)


@pytest.mark.parametrize("answer", [2, -1, None, "1", 0.5])
def test_oracle_answers_other_than_0_or_1_fail(tmp_path, answer):
    with pytest.raises(ValueError):
        logicsim.train_on_table(tmp_path, lambda pair, code, swapped: answer, SETTLE)


def test_garbled_decision_table_fails(tmp_path):
    (tmp_path / "decisions.txt").write_text("i 0 32 1\nx 7 99 3\n")
    (tmp_path / "settings.svh").write_text(
        logicsim.settings_text(logicsim.register_writes(SETTLE, None), 0, table=tmp_path / "decisions.txt"))
    binary = logicsim.compile_bench(tmp_path)
    with pytest.raises(logicsim.LogicSimError):
        logicsim.run_bench(tmp_path, binary)


def test_model_assertion_stops_the_run(tmp_path):
    # a decision time beyond the comparator contract fails the detector's parameter check
    pair = linear_pair(0.0)
    pair.decision_ns = 1.5
    with pytest.raises(logicsim.LogicSimError):
        logicsim.train(tmp_path, pair, linear_pair(0.0), SETTLE)


@pytest.mark.parametrize("command", [("w", 99, 1), ("w", 2, 70000), ("r", 40), ("wait", 0), ("x",)])
def test_bad_register_commands_fail(tmp_path, command):
    with pytest.raises(ValueError):
        logicsim.run_registers(tmp_path, [command])


def test_bench_without_icarus_fails_and_prints_no_figure(tmp_path):
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    env = dict(os.environ, PATH=str(Path(sys.executable).parent))
    done = subprocess.run([sys.executable, str(root / "benches" / "logic.py"), "--outdir", str(tmp_path)],
                          capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "=" not in done.stdout


def read_case_log():
    from pathlib import Path
    return (Path(__file__).parent / "cases" / "logic_bringup_ready.log").read_text()


def test_log_gives_the_walk_the_release_and_the_late_write():
    result = logicsim.parse(read_case_log())
    assert result.ready and result.codes["mod"] == 40 and result.codes["bias"] == 42
    # the walk from the idle pair after the write in the training, then the release at 40/42
    pairs = [(entry["mod"], entry["bias"]) for entry in result.ports]
    assert pairs[0] == (63, 0) and pairs[-1] == (40, 42) and len(result.ports) == 15
    assert result.ports[1] == {"word_clock": 852, "mod": 63, "bias": 0, "post": 3, "idle": 1, "ready": 0}
    assert result.states == [(0, 0), (9, 1), (10, 2), (851, 3), (1013, 4)]
    assert result.release == {"mod": (40, 40), "bias": (42, 42), "word_clock": 1013}
    assert result.late_writes == [{"address": 3, "value": 40, "state": 2, "det_clk": True, "det_swap": True}]
    assert result.detector == {"clk": False, "swap": False, "written": False}
    assert (result.straight, result.swapped) == ({"i": 46, "q": 48}, {"i": 47, "q": 45})


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ports 852 mod 63 bias 0 post 3 idle 1 ready 0\n", "ports 852 mod 63 bias x post 3 idle 1 ready 0\n"),
    lambda text: text.replace("state 851 3\n", "state 851 9\n"),
    lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith("ports ")),
    lambda text: text.replace("ports 918 ", "ports 900 "),
    lambda text: text.replace("detector clk 0 swap 0\n", ""),
    lambda text: text + "ports 1020 mod 40 bias 42 post 3 idle 1 ready 0\nports 1021 mod 40 bias 42 post 3 idle 0 ready 1\n",
])
def test_log_with_garbled_or_missing_port_changes_or_two_releases_fails(change):
    with pytest.raises(logicsim.LogicSimError):
        logicsim.parse(change(read_case_log()))
