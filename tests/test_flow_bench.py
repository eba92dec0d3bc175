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


# floorplan check
def floorplan():
    return (CASES / "flow_sta_floorplan.log").read_text()


def floorplan_text(module, **bodies):
    """The floorplan session with some sections' bodies replaced."""
    sections = module.sections_of(floorplan(), module.FLOORPLAN_SECTIONS)
    sections.update({name.replace("_", " "): body for name, body in bodies.items()})
    return "".join(f"== {name}\n{sections[name]}\n" for name in module.FLOORPLAN_SECTIONS)


def without_lines(text, *pieces):
    return "\n".join(line for line in text.split("\n") if not any(piece in line for piece in pieces))


def test_known_answer_from_a_floorplan_session():
    module = bench()
    figures = module.floorplan_figures(floorplan())
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.001)
    assert figures["slips"] == []
    delays = module.port_delays(module.sections_of(floorplan(), module.FLOORPLAN_SECTIONS)["constraints"])
    assert ("output", "max", "rise", "clk_ser", "fall") in delays["ser_data[7]"]
    assert ("output", "min", "fall", "clk_ser", "fall") in delays["ser_data[0]"]
    assert not any(clock_edge == "rise" for *_, clock_edge in delays["ser_data[0]"])
    assert delays["tx_word[15]"] == {("input", side, edge, "clk_word", "rise") for side in ("max", "min")
                                     for edge in ("rise", "fall")}


@pytest.mark.parametrize("change, slip", [
    (lambda text: without_lines(text, "clock clk_word "), "clocks ['clk_ser'] where"),
    (lambda text: without_lines(text, "clock clk_ser ", "clock clk_word "), "clocks [] where"),
    (lambda text: text.replace("clock clk_ser 500.000000", "clock clk_ser 250.000000"), "clk_ser is not a 500 ps"),
    (lambda text: text.replace("clock clk_word 1000.000000", "clock clk_word 2000.000000"), "clk_word is not a 1000"),
])
def test_a_missing_or_wrong_clock_stops_the_flow(change, slip):
    figures = bench().floorplan_figures(change(floorplan()))
    assert any(entry.startswith(slip) for entry in figures["slips"]), figures["slips"]
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.001)


def test_a_missing_derate_stops_the_flow_with_zero():
    module = bench()
    sections = module.sections_of(floorplan(), module.FLOORPLAN_SECTIONS)
    text = floorplan_text(module, late_derated=sections["late plain"], early_derated=sections["early plain"])
    figures = module.floorplan_figures(text)
    assert figures["derate_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["slips"] == ["a derate of 0.00% where the SDC's 5% was expected"]


@pytest.mark.parametrize("late, early, stops", [(1.05, 0.95, False), (1.03, 0.95, True), (1.05, 0.97, True),
                                                (1.10, 0.90, False), (0.95, 1.05, True)])
def test_a_derate_under_the_sdc_value_stops_the_flow(late, early, stops):
    module = bench()
    text = floorplan_text(module, **{name.replace(" ", "_"): body
                                     for name, body in derate_sections(late, early).items()})
    figures = module.floorplan_figures(text)
    assert bool(figures["slips"]) == stops
    assert figures["derate_pct"] == pytest.approx(min(late - 1, 1 - early) * 100)


def without_delays(text, *pieces):
    delay = ("set_input_delay", "set_output_delay")
    return "\n".join(line for line in text.split("\n")
                     if not (line.startswith(delay) and any(piece in line for piece in pieces)))


@pytest.mark.parametrize("pieces, slip", [
    (("{ser_data[3]}]",), "ser_data (1 of 8 ports): no max output delay of a rise against the falling edge of clk_ser"),
    (("-min -add_delay [get_ports {ser_data",), "ser_data (8 of 8 ports): no min output delay"),
    (("-min -add_delay [get_ports {tx_word",),
     "tx_word (16 of 16 ports): no min input delay of a rise against the rising edge of clk_word"),
    (("{reg_we}]",), "reg_we (1 of 1 ports): no max input delay"),
    (("{fault_timeout}]",), "fault_timeout (1 of 1 ports): no max output delay"),
    (("_delay",), "reg_addr (5 of 5 ports): no max input delay"),
])
def test_a_missing_port_delay_stops_the_flow(pieces, slip):
    module = bench()
    sections = module.sections_of(floorplan(), module.FLOORPLAN_SECTIONS)
    constraints = without_delays(sections["constraints"], *pieces)
    figures = module.floorplan_figures(floorplan_text(module, constraints=constraints))
    assert any(entry.startswith(slip) for entry in figures["slips"]), figures["slips"]
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.001)


def test_a_port_delay_against_the_wrong_edge_or_clock_stops_the_flow():
    module = bench()
    sections = module.sections_of(floorplan(), module.FLOORPLAN_SECTIONS)
    rising = sections["constraints"].replace("{clk_ser}] -clock_fall", "{clk_ser}]")
    slips = module.floorplan_figures(floorplan_text(module, constraints=rising))["slips"]
    assert len(slips) == 4 and all(slip.startswith("ser_data (8 of 8 ports)") for slip in slips)
    other = sections["constraints"].replace("{clk_word}] -max -add_delay [get_ports {reg_rdata",
                                            "{clk_ser}] -max -add_delay [get_ports {reg_rdata")
    slips = module.floorplan_figures(floorplan_text(module, constraints=other))["slips"]
    assert [slip[:38] for slip in slips] == ["reg_rdata (16 of 16 ports): no max out"] * 2


def test_edges_and_sides_left_out_count_for_both():
    module = bench()
    both = module.port_delays("current_design x\nset_output_delay 5 -clock [get_clocks {c}] [get_ports {p}]\n")
    assert both["p"] == {("output", side, edge, "c", "rise") for side in ("max", "min") for edge in ("rise", "fall")}
    rise = module.port_delays("current_design x\n"
                              "set_input_delay 5 -clock [get_clocks {c}] -clock_fall -rise -max [get_ports {p}]\n")
    assert rise["p"] == {("input", "max", "rise", "c", "fall")}
    listed = module.port_delays("current_design x\nset_input_delay 5 -clock [get_clocks {c}] -min\\\n"
                                "    [list [get_ports {a}]\\\n           [get_ports {b}]]\n")
    assert set(listed) == {"a", "b"}
    unclocked = module.port_delays("current_design x\nset_input_delay 5 [get_ports {p}]\n")
    assert all(clock is None for _, _, _, clock, _ in unclocked["p"])


@pytest.mark.parametrize("name", ["late derated", "early plain", "clocks", "ports", "constraints", "end"])
def test_a_floorplan_session_without_a_section_fails(name):
    module = bench()
    with pytest.raises(module.BenchError, match="no section"):
        module.floorplan_figures(floorplan().replace(f"== {name}\n", ""))


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("port reg_we input", "port reg_we"), "garbled port line"),
    (lambda text: text.replace("port ready output", "port ready output\nport spare output"), "neither timed"),
    (lambda text: text.replace("port ready output", "port ready input"), "not an output"),
    (lambda text: without_lines(text, "port ser_data"), "no port ser_data"),
    (lambda text: text.replace("set_output_delay 50.000", "set_output_delay fifty"), "garbled port delay"),
    (lambda text: text.replace("-clock_fall -max", "-clock_fall -maximum"), "garbled port delay"),
    (lambda text: text.replace("[get_ports {ser_data[2]}]", "[get_port {ser_data[2]}]"), "garbled port delay"),
    (lambda text: text.replace("current_design pavdrive_logic", ""), "no written SDC"),
    (lambda text: text.replace("clock clk_ser 500.000000 0", "clock clk_ser period 0"), "garbled clock line"),
    (lambda text: text.replace("slack (MET)", "slack"), "garbled path"),
    (lambda text: text + "== ports\n", "twice"),
])
def test_a_garbled_floorplan_session_fails(change, match):
    module = bench()
    with pytest.raises(module.BenchError, match=match):
        module.floorplan_figures(change(floorplan()))


# what the bench prints
def run_main(module, monkeypatch, capsys, floorplan_figures=None, error=None):
    def time_floorplan():
        if error:
            raise module.BenchError(error)
        return floorplan_figures

    def time_corner(corner):
        raise AssertionError("a routed corner timed after a constraint slip")

    monkeypatch.setattr(module, "time_floorplan", time_floorplan)
    monkeypatch.setattr(module, "time_corner", time_corner)
    monkeypatch.setattr(module, "flow_time", lambda stages: (60.0 * len(stages), 40.0))
    monkeypatch.setattr(module.sys, "argv", ["flow.py", "--no-run"])
    status = module.main()
    return status, capsys.readouterr()


def test_a_slip_stops_with_the_measured_derate_and_status_zero(monkeypatch, capsys):
    module = bench()
    status, printed = run_main(module, monkeypatch, capsys,
                               {"derate_pct": 0.0, "slips": ["a derate of 0.00% where the SDC's 5% was expected"]})
    assert status == 0
    assert "derate_pct = 0.00" in printed.out.splitlines()
    assert "flow_cpu_s = 60" in printed.out.splitlines()
    assert "flow stopped at the floorplan" in printed.out
    assert "setup_slack" not in printed.out and "route_violations" not in printed.out


def test_a_port_delay_slip_prints_the_derate_it_measured(monkeypatch, capsys):
    module = bench()
    status, printed = run_main(module, monkeypatch, capsys,
                               {"derate_pct": 4.99999, "slips": ["ser_data (8 of 8 ports): no min output delay"]})
    assert status == 0
    assert "derate_pct = 5.00" in printed.out.splitlines()
    assert "floorplan: ser_data (8 of 8 ports): no min output delay" in printed.out.splitlines()


def test_an_unread_floorplan_fails_with_no_figure(monkeypatch, capsys):
    module = bench()
    status, printed = run_main(module, monkeypatch, capsys, error="no section ports")
    assert status == 1
    assert " = " not in printed.out
    assert "no section ports" in printed.err
