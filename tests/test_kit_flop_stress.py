"""The kit cell stress bench: pins, stimulus, the cells' expected outputs and the edge times."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import kit_flop_stress as bench  # noqa: E402
from pavdrive import kit  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "blocks" / "kit_flop_stress.py"
PERIOD = 1.0
FIRST = 0.5


def roles_of(pins):
    return bench.pin_roles("CELL", pins.split())


def simple_plan(roles, changes, cycles, tied=None):
    return bench.Plan(changes, tied or {}, FIRST, PERIOD, cycles)


def expected(kind, plan, roles, moments):
    return [bench.expected_output(kind, plan, roles, moment) for moment in moments]


# Cells and pins

@pytest.mark.parametrize("cell, flavour", [("DFFHQNx1_ASAP7_75t_R", "R"), ("DHLx2_ASAP7_75t_L", "L"),
                                           ("ICGx8DC_ASAP7_75t_SL", "SL")])
def test_library_from_the_suffix(cell, flavour):
    assert bench.library_of(cell) == (flavour, kit.cell_netlist(flavour))


@pytest.mark.parametrize("cell", ["DFFHQNx1", "DFFHQNx1_ASAP7_75t_X", "DFFHQNx1_nokit_R", ""])
def test_unknown_library_fails(cell):
    with pytest.raises(BenchError):
        bench.library_of(cell)


def test_pins_from_the_subckt_line():
    text = (CASES / "kit_flop_cells.sp").read_text()
    assert bench.cell_pins(text, "FLOP_ASAP7_75t_R") == ["VSS", "VDD", "CLK", "D", "QN"]
    assert bench.cell_pins(text, "SCAN_ASAP7_75t_R") == ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]


@pytest.mark.parametrize("cell", ["ABSENT_ASAP7_75t_R", "TWICE_ASAP7_75t_R", "EMPTY_ASAP7_75t_R"])
def test_missing_doubled_or_empty_cell_fails(cell):
    with pytest.raises(BenchError):
        bench.cell_pins((CASES / "kit_flop_cells.sp").read_text(), cell)


def test_netlist_opening_with_a_continuation_fails():
    with pytest.raises(BenchError):
        bench.cell_pins("+ QN\n.subckt FLOP_ASAP7_75t_R VSS VDD CLK D QN\n.ends\n", "FLOP_ASAP7_75t_R")


def test_roles_of_every_kind_of_kit_pin_list():
    flop = roles_of("VSS VDD CLK D QN")
    assert (flop.data, flop.outputs, flop.scan_enable, flop.scan_in, flop.active_low) == ("D", ["QN"], None, None, [])
    scan = roles_of("VSS VDD CLK SE D SI QN")
    assert (scan.scan_enable, scan.scan_in) == ("SE", "SI")
    gate = roles_of("VSS VDD ENA SE CLK GCLK")
    assert (gate.data, gate.outputs, gate.scan_enable, gate.scan_in) == ("ENA", ["GCLK"], "SE", None)
    assert roles_of("VSS VDD CLK D RESETN SETN QN").active_low == ["RESETN", "SETN"]


@pytest.mark.parametrize("pins", [
    "VSS VDD A B Y",                  # not sequential
    "VSS VDD CLK D QN CLKN",          # unknown pin
    "VSS CLK D QN",                   # no VDD
    "VSS VDD D QN",                   # no clock
    "VSS VDD CLK QN",                 # no data
    "VSS VDD CLK D ENA QN",           # two data pins
    "VSS VDD CLK D",                  # no output
    "VSS VDD CLK D SI QN",            # scan input without enable
    "VSS VDD CLK D D QN",             # doubled pin
    "vss vdd clk d qn",               # lower case
])
def test_pins_the_bench_cannot_drive_fail(pins):
    with pytest.raises(BenchError):
        roles_of(pins)


@pytest.mark.parametrize("cell, kind", [
    ("DFFHQNx1_ASAP7_75t_R", "rise"), ("DFFHQx4_ASAP7_75t_L", "rise"), ("SDFHx2_ASAP7_75t_SL", "rise"),
    ("DFFASRHQNx1_ASAP7_75t_R", "rise"), ("DFFLQNx3_ASAP7_75t_R", "fall"), ("SDFLx4_ASAP7_75t_SL", "fall"),
    ("DHLx1_ASAP7_75t_R", "latch_high"), ("DLLx3_ASAP7_75t_L", "latch_low"), ("ICGx4DC_ASAP7_75t_R", "gate"),
])
def test_kind_from_the_name(cell, kind):
    assert bench.cell_kind(cell) == kind


@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "SDFFx1_ASAP7_75t_R", "DFFQx1_ASAP7_75t_R"])
def test_unknown_kind_fails(cell):
    with pytest.raises(BenchError):
        bench.cell_kind(cell)


# Stimulus

def test_data_changes_at_the_phases():
    plan = bench.plan_for(roles_of("VSS VDD CLK D QN"), 500e-12, 250e-12)
    # pattern 0 0 1 0 1 0 1 1 0 1 0 1, phases 0.25 0.9 0.75 0.4 from cycle 0 on
    times = [(round(when * 1e12, 3), level) for when, level in plan.changes["D"]]
    assert times == [(0, 0), (1625, 1), (1950, 0), (2375, 1), (3200, 0), (3625, 1), (4375, 0), (5200, 1),
                     (5625, 0), (5950, 1)]
    assert plan.cycles == 12 and plan.stop == pytest.approx(6.25e-9)
    assert plan.tied == {}


def test_scan_and_async_pins_tied_inactive():
    plan = bench.plan_for(roles_of("VSS VDD CLK SE D SI RESETN SETN QN"), 500e-12, 250e-12)
    assert plan.tied == {"SE": 0, "SI": 0, "RESETN": 1, "SETN": 1}
    assert list(plan.changes) == ["D"]


def test_exercise_adds_scan_cycles_and_pulses():
    scan = bench.plan_for(roles_of("VSS VDD CLK SE D SI QN"), 1.0, 0.5, exercise=True)
    assert scan.cycles == 16 and scan.tied == {}
    assert scan.changes["SE"] == [(0.0, 0), (12.75, 1)]
    assert [scan.level("SI", 1.45 + cycle) for cycle in range(12, 16)] == [1, 0, 0, 1]
    assert [scan.level("D", 1.45 + cycle) for cycle in range(12, 16)] == [0, 1, 1, 0]
    pulsed = bench.plan_for(roles_of("VSS VDD CLK D RESETN SETN QN"), 1.0, 0.5, exercise=True)
    assert pulsed.cycles == 18
    assert pulsed.changes["RESETN"] == [(0.0, 1), (13.75, 0), (14.1, 1)]
    assert pulsed.changes["SETN"] == [(0.0, 1), (16.75, 0), (17.1, 1)]
    # each pulse acts against the data it overrides
    assert pulsed.level("D", 13.8) == 1 and pulsed.level("D", 16.8) == 0


@pytest.mark.parametrize("phases", [(0.5,), (0.02,), (0.25, 0.98)])
def test_changes_near_a_clock_edge_fail(phases):
    with pytest.raises(BenchError):
        bench.plan_for(roles_of("VSS VDD CLK D QN"), 1.0, 0.5, phases=phases)


def test_samples_come_settled_before_an_edge():
    plan = bench.plan_for(roles_of("VSS VDD CLK D QN"), 1.0, 0.5)
    offsets = [round((moment - 0.5) % 1, 6) for moment in plan.samples]
    # a change at 0.4 or 0.9 moves the sample to the other edge
    assert offsets[:6] == [0.95, 0.95, 0.45, 0.95, 0.95, 0.45]


def test_pwl_text_inverts_and_ramps():
    text = bench.pwl_text([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 10e-12, "{vdd}", invert=True)
    assert text == "PWL(\n+ 0 {vdd} 9.95e-10 {vdd} 1.005e-09 0 2.995e-09 0 3.005e-09 {vdd} )"


@pytest.mark.parametrize("changes", [[], [(1e-9, 0)], [(0.0, 0), (1e-9, 2)], [(0.0, 0), (5e-12, 1)],
                                     [(0.0, 0), (1e-9, 1), (1.005e-9, 0)]])
def test_garbled_pwl_fails(changes):
    with pytest.raises(BenchError):
        bench.pwl_text(changes, 10e-12, "{vdd}")


# Expected outputs

D_CHANGES = [(0.0, 0), (1.25, 1), (1.75, 0), (2.75, 1), (3.25, 0), (4.25, 1)]
# clock rises at 0.5, 1.5, ... and falls at 1.0, 2.0, ...; samples just before each edge
MOMENTS = [0.95, 1.45, 1.95, 2.45, 2.95, 3.45, 3.95, 4.45]


@pytest.mark.parametrize("kind, levels", [
    ("rise", [0, 0, 1, 1, 0, 0, 0, 0]),
    ("fall", [None, 0, 0, 0, 0, 1, 1, 0]),
    ("latch_high", [0, 0, 0, 0, 1, 1, 0, 0]),
    ("latch_low", [0, 1, 1, 0, 0, 0, 0, 1]),
    ("gate", [0, 0, 1, 0, 0, 0, 0, 0]),
])
def test_expected_output_of_each_kind(kind, levels):
    roles = roles_of("VSS VDD CLK D Q")
    plan = simple_plan(roles, {"D": D_CHANGES}, 5)
    assert expected(kind, plan, roles, MOMENTS) == levels


def test_state_before_the_first_capture_is_unknown():
    roles = roles_of("VSS VDD CLK D Q")
    plan = simple_plan(roles, {"D": D_CHANGES}, 5)
    assert bench.expected_output("rise", plan, roles, 0.4) is None
    assert bench.expected_output("fall", plan, roles, 0.9) is None
    assert bench.expected_output("latch_low", plan, roles, 0.4) == 0


def test_scan_enable_selects_scan_input_or_forces_the_gate():
    roles = roles_of("VSS VDD CLK SE D SI Q")
    plan = simple_plan(roles, {"D": [(0.0, 0)], "SE": [(0.0, 0), (1.25, 1)], "SI": [(0.0, 1)]}, 4)
    assert expected("rise", plan, roles, [1.45, 1.95, 2.45]) == [0, 1, 1]
    gate = roles_of("VSS VDD ENA SE CLK GCLK")
    plan = simple_plan(gate, {"ENA": [(0.0, 0)], "SE": [(0.0, 0), (1.25, 1)]}, 4)
    assert expected("gate", plan, gate, [1.95, 2.45, 2.95]) == [1, 0, 1]


def test_async_pins_force_and_hold_until_the_next_capture():
    roles = roles_of("VSS VDD CLK D RESETN SETN Q")
    changes = {"D": [(0.0, 1)], "RESETN": [(0.0, 1), (1.75, 0), (2.1, 1)], "SETN": [(0.0, 1)]}
    plan = simple_plan(roles, changes, 4)
    assert expected("rise", plan, roles, [1.45, 1.95, 2.45, 2.95]) == [1, 0, 0, 1]
    both = dict(changes, SETN=[(0.0, 1), (1.8, 0), (2.0, 1)])
    with pytest.raises(BenchError):
        bench.expected_output("rise", simple_plan(roles, both, 4), roles, 1.9)


def test_check_outputs_passes_the_right_cell_only():
    roles = roles_of("VSS VDD CLK D QN")
    plan = simple_plan(roles, {"D": D_CHANGES}, 5)
    plan.samples = MOMENTS
    right = [1, 1, 0, 0, 1, 1, 1, 1]
    assert bench.check_outputs("rise", plan, roles, "QN", right) == 8
    for wrong in ([1 - level for level in right],            # Q for QN
                  [1] + right[:-1],                          # a sample late
                  right[:5] + [None] + right[6:],            # a level between the thresholds
                  right[:-1]):                               # a sample short
        with pytest.raises(BenchError):
            bench.check_outputs("rise", plan, roles, "QN", wrong)
    # the same samples read as a falling-edge flop are wrong
    with pytest.raises(BenchError):
        bench.check_outputs("fall", plan, roles, "QN", right)


def test_check_outputs_needs_enough_known_samples():
    roles = roles_of("VSS VDD CLK D Q")
    plan = simple_plan(roles, {"D": D_CHANGES}, 5)
    plan.samples = [0.1, 0.2, 0.3, 1.45]
    with pytest.raises(BenchError):
        bench.check_outputs("rise", plan, roles, "Q", [0, 0, 0, 0])


# Waveforms

def test_sampled_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.7, 0.35, 0.1])
    assert bench.sampled_levels(time, wave, [0.0, 1.0, 2.0, 2.9, 0.2], 0.7) == [0, 1, None, 0, 0]


@pytest.mark.parametrize("time, wave, moments, vdd", [
    ([0.0, 1.0], [0.0, np.nan], [0.5], 0.7),
    ([0.0, 1.0, 2.0], [0.0, 0.7], [0.5], 0.7),
    ([0.0, 1.0], [0.0, 0.7], [1.5], 0.7),
    ([1.0, 0.0], [0.0, 0.7], [0.5], 0.7),
    ([0.0, 1.0], [0.0, 0.7], [0.5], 0.0),
    ([], [], [0.5], 0.7),
])
def test_garbled_waveforms_fail(time, wave, moments, vdd):
    with pytest.raises(BenchError):
        bench.sampled_levels(time, wave, moments, vdd)


def test_transition_times_known_ramps():
    # a 10 ps rise and a 40 ps fall between 0 and 1 V, twice
    time = np.array([0, 10, 100, 140, 200, 210, 300, 340, 400]) * 1e-12
    wave = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    rise, fall = bench.transition_times(time, wave, 0.1, 0.9)
    assert rise == pytest.approx(8e-12)
    assert fall == pytest.approx(32e-12)
    # a rise that stops halfway is not counted
    time = np.array([0, 10, 100, 140, 200, 205, 300]) * 1e-12
    wave = np.array([0, 1, 1, 0, 0, 0.5, 0.5])
    assert bench.transition_times(time, wave, 0.1, 0.9) == pytest.approx((8e-12, 32e-12))


@pytest.mark.parametrize("wave", [[0, 0.5, 0.5, 0.5], [0, 1, 1, 1], [0, 1, np.inf, 0]])
def test_waveform_without_whole_edges_fails(wave):
    with pytest.raises(BenchError):
        bench.transition_times(np.arange(4) * 1e-12, np.array(wave, dtype=float), 0.1, 0.9)


# Command

def command(tmp_path, *words):
    return subprocess.run([sys.executable, str(BENCH), *words, "--outdir", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=120, check=False)


def no_figure(result):
    return not any("=" in line for line in (result.stdout + result.stderr).splitlines())


def test_cell_it_cannot_drive_fails(tmp_path):
    result = command(tmp_path, "NAND2x1_ASAP7_75t_R")
    assert result.returncode != 0
    assert "cannot drive: A B Y" in result.stderr
    assert no_figure(result)


def test_failed_simulation_exits_non_zero(tmp_path):
    result = command(tmp_path, "DFFHQNx1_ASAP7_75t_R", "--solver", "itl1=1 itl6=0 gminsteps=0 srcsteps=0")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert no_figure(result)
