"""Tests of the wire-load study's figure reading and table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wire_loads  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402
from wire_loads import Run, figures, table, worst  # noqa: E402


def test_figures_reads_only_name_number_lines():
    text = "corner slow\nbit_errors = 3\ninformation: a = b\neye_height_ma = 1.9091\nstress_max_v = 0.7361\n"
    assert figures(text) == {"bit_errors": 3.0, "eye_height_ma": 1.9091, "stress_max_v": 0.7361}


def test_figures_refuses_a_name_printed_twice():
    with pytest.raises(BenchError):
        figures("stress_max_v = 0.7\nstress_max_v = 0.8\n")


def test_worst_follows_the_limit_in_both_orders():
    for values in ([0.72, 0.76], [0.76, 0.72]):
        assert worst(values, ("max", 0.77)) == 0.76
        assert worst(values, ("min", 0.6)) == 0.72
    assert worst([], ("max", 0.77)) is None


def lane_row(results, corner="slow"):
    lines, notes = table(results, {run: 0 for run in results})
    rows = "\n".join(lines).split("   * - ")
    return [row for row in rows if row.startswith("Junction eye height") and f"- {corner}" in row][0], notes


def test_shift_is_doubled_less_estimated_and_a_miss_is_marked():
    results = {Run("lane", "slow", 1): {"eye_height_ma": 2.05}, Run("lane", "slow", 2): {"eye_height_ma": 1.95}}
    row, notes = lane_row(results)
    assert "- 2.050\n" in row and "- 1.950 (missed)" in row and "- -0.100" in row
    assert not notes
    results[Run("lane", "slow", 1)] = {"eye_height_ma": 1.90}
    row, _ = lane_row(results)
    assert "- 1.900 (missed)" in row and "- +0.050" in row


def test_a_failed_run_is_named_and_never_a_figure():
    results = {Run("lane", "slow", 1): {"eye_height_ma": 2.05}}
    statuses = {Run("lane", "slow", 1): 0, Run("lane", "slow", 2): 1}
    lines, notes = table(results, statuses)
    row = [row for row in "\n".join(lines).split("   * - ") if row.startswith("Junction eye height")][0]
    assert "- failed" in row
    assert notes == ["The run x2/lane_slow ended with exit status 1 (see its bench.log)."]


def test_every_bench_of_the_study_runs_at_both_scales():
    planned = wire_loads.runs()
    for bench, count in (("lane", 3), ("duty", 3), ("deemph", 3), ("outstage", 12)):
        for scale in (1, 2):
            assert len([run for run in planned if run.bench == bench and run.scale == scale]) == count
    assert Run("lane", "slow", 2).command(Path("x"))[-4:] == ["--wire-scale", "2", "--block-wire-scale", "2"]


def test_net_table_needs_both_slow_lane_runs(tmp_path):
    with pytest.raises(BenchError):
        wire_loads.nets_table(tmp_path)
