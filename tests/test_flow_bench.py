"""The flow bench's reading of the timing sessions, the router's log, the metrics and the run time."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def session():
    return (CASES / "flow_sta_slow.log").read_text()


# timing session
def test_known_answer_from_a_slow_session():
    figures = bench().corner_figures(session())
    assert figures["setup_ns"] == pytest.approx(0.002078893, abs=1e-9)
    assert figures["hold_ns"] == pytest.approx(0.052096603, abs=1e-9)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.001)
    assert figures["setup_path"]["to"] == "sequencer.phase_cycles[7]$_DFFE_PN0P_"
    assert figures["hold_path"]["to"] == "detector_sync.out[1]$_DFF_PN0_"


def test_known_answer_with_a_negative_setup_slack():
    # A slow session of an earlier layout. Its clock lines were added, since that session's
    # script printed none, and they are the clocks that its SDC created.
    figures = bench().corner_figures((CASES / "flow_sta_negative.log").read_text())
    assert figures["setup_ns"] == pytest.approx(-0.129707687, abs=1e-9)
    assert figures["hold_ns"] == pytest.approx(0.011201818, abs=1e-9)
    assert figures["setup_path"]["to"] == "stage.high_byte[2]$_DFFE_PN0P_"
    assert figures["setup_path"]["slack"] < 0


@pytest.mark.parametrize("text, match", [
    ("clock clk_ser 500.000000 1\n", "clocks"),
    ("clock clk_ser 0.500000 1\nclock clk_word 1000.000000 1\n", "clk_ser is not"),
    ("clock clk_ser 500.000000 1\nclock clk_word 1000.000000 0\n", "clk_word is not"),
    ("clock clk_ser 500.000000 1\nclock clk_word 1000.000000 1\nclock extra 1.0 1\n", "clocks"),
    ("clock clk_ser 500.000000 1\nclock clk_word 1000.000000 1\nclock clk_word 1000.000000 1\n", "garbled"),
    ("clock clk_ser 500.000000 1\nclock clk_word period 1\n", "garbled"),
])
def test_a_wrong_clock_fails(text, match):
    module = bench()
    with pytest.raises(module.BenchError, match=match):
        module.check_clocks(text)


def test_both_clocks_pass_in_either_order():
    module = bench()
    module.check_clocks("clock clk_ser 500.000000 1\nclock clk_word 1000.000000 1\n")
    module.check_clocks("clock clk_word 1000.000000 1\nclock clk_ser 500.000000 1\n")


def test_a_positive_slack_reads_positive():
    module = bench()
    assert module.worst_slack_ps("worst slack max 12.5000\n") == 12.5
    assert module.worst_slack_ps("worst slack min -0.0100\n") == -0.01


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max abc\n", "worst slack max 1.0 2.0\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n", "best slack max 1.0\n"])
def test_a_garbled_worst_slack_fails(text):
    module = bench()
    with pytest.raises(module.BenchError):
        module.worst_slack_ps(text)


@pytest.mark.parametrize("name", ["clocks", "setup", "hold", "setup path", "late plain", "early derated", "end"])
def test_a_missing_section_fails(name):
    module = bench()
    text = session().replace(f"== {name}\n", "")
    with pytest.raises(module.BenchError, match="no section"):
        module.corner_figures(text)


def test_a_section_twice_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="twice"):
        module.sections_of(session() + "== hold\n")


def path(start, slack, arrival=100.0):
    return (f"Startpoint: {start}\nEndpoint: end_{start}\n"
            f"   0.0000    0.0000   clock clk (rise edge)\n"
            f"  10.0000   10.0000   clock network delay (propagated)\n"
            f"          {arrival:.4f}   data arrival time\n"
            f"          {-arrival:.4f}   data arrival time\n"
            f"          {slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def test_the_worst_path_is_picked_in_either_order():
    module = bench()
    assert module.worst_path(path("a", 20.0) + path("b", -3.0))["from"] == "b"
    assert module.worst_path(path("b", -3.0) + path("a", 20.0))["from"] == "b"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("slack (MET)", "slack"),
    lambda text: text.replace("   100.0000   data arrival time\n", ""),
    lambda text: text.replace("-100.0000", "-99.0000"),
    lambda text: text.replace("20.0000   slack", "2O.0000   slack"),
    lambda text: "",
])
def test_a_garbled_path_fails(change):
    module = bench()
    with pytest.raises(module.BenchError):
        module.paths_of(change(path("a", 20.0)))


def test_the_worst_slack_must_be_the_worst_path():
    module = bench()
    text = session().replace("worst slack max 2.078893", "worst slack max 1.000000")
    with pytest.raises(module.BenchError, match="not the worst slack"):
        module.corner_figures(text)


# derate
def derate_sections(late, early):
    return {"late derated": path("x", 0.0, 10 + 100 * late), "late plain": path("x", 0.0, 110.0),
            "early derated": path("y", 0.0, 10 + 100 * early), "early plain": path("y", 0.0, 110.0)}


def test_the_derate_is_measured_on_the_path():
    assert bench().derate_pct(derate_sections(1.05, 0.95)) == pytest.approx(5.0)


def test_the_lesser_of_early_and_late_counts():
    module = bench()
    assert module.derate_pct(derate_sections(1.10, 0.95)) == pytest.approx(5.0)
    assert module.derate_pct(derate_sections(1.05, 0.98)) == pytest.approx(2.0)
    assert module.derate_pct(derate_sections(1.02, 0.95)) == pytest.approx(2.0)


def test_no_derate_reads_zero_and_a_swapped_one_negative():
    module = bench()
    assert module.derate_pct(derate_sections(1.0, 1.0)) == pytest.approx(0.0)
    assert module.derate_pct(derate_sections(0.95, 1.05)) == pytest.approx(-5.0)


def test_a_session_without_the_derate_reads_zero():
    module = bench()
    sections = module.sections_of(session())
    sections["late derated"] = sections["late plain"]
    sections["early derated"] = sections["early plain"]
    assert module.derate_pct(sections) == pytest.approx(0.0)


def test_a_derate_path_from_a_port_fails():
    module = bench()
    sections = derate_sections(1.05, 0.95)
    sections["late plain"] = sections["late plain"].replace("clock network delay", "input external delay")
    with pytest.raises(module.BenchError, match="no register"):
        module.derate_pct(sections)


# router
def test_known_violations_after_the_last_iteration():
    assert bench().route_violations((CASES / "flow_route.log").read_text()) == 0


def test_violations_left_are_counted():
    text = (CASES / "flow_route.log").read_text()
    last = text.rindex("Number of violations = 0.")
    changed = text[:last] + "Number of violations = 7." + text[last + len("Number of violations = 0."):]
    assert bench().route_violations(changed) == 7


def test_an_unfinished_route_fails():
    module = bench()
    text = (CASES / "flow_route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(module.BenchError, match="did not finish"):
        module.route_violations(text)


def test_a_route_log_with_no_count_fails():
    module = bench()
    text = (CASES / "flow_route.log").read_text().replace("Number of violations", "Number of viols")
    with pytest.raises(module.BenchError, match="no violation count"):
        module.route_violations(text)


# metrics and run time
def test_known_cells_and_area():
    cells, area = bench().design_size((CASES / "flow_report.json").read_text())
    assert (cells, area) == (4675, 550.789)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"finish__design__instance__count__stdcell": 10}),
                                  json.dumps({"finish__design__instance__count__stdcell": "x",
                                              "finish__design__instance__area__stdcell": 1.0})])
def test_missing_or_garbled_metrics_fail(text):
    module = bench()
    with pytest.raises(module.BenchError):
        module.design_size(text)


def test_known_run_time():
    cpu, wall = bench().run_time((CASES / "flow_time.txt").read_text())
    assert cpu == pytest.approx(2742.47 + 167.78)
    assert wall == pytest.approx(20 * 60 + 43.37)


def test_hours_count_in_the_wall_time():
    text = (CASES / "flow_time.txt").read_text().replace("20:43.37", "1:02:03")
    assert bench().run_time(text)[1] == pytest.approx(3723)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("User time", "Usr time"),
    lambda text: text.replace("Exit status: 0", "Exit status: 2"),
    lambda text: text.replace("Elapsed (wall clock)", "Elapsed"),
    lambda text: "",
])
def test_a_failed_or_garbled_time_report_fails(change):
    module = bench()
    with pytest.raises(module.BenchError):
        module.run_time(change((CASES / "flow_time.txt").read_text()))
