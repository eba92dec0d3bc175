"""The stress_lane attempt records: cells found, bench figures read, tables sorted."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import kit_flop_records as records  # noqa: E402

CASES = ROOT / "tests" / "cases"


def result(cell, max_v, **changes):
    figures = dict(cell=cell, flavour="R", corner="fast", junction_scale=1.0, areas_only=False, wire_scale=1,
                   phases=[0.25, 0.9, 0.75, 0.4], bare=False, fanout=1, clock_stages=1, clock_edge_ps=15.0,
                   data_edge_ps=15.0, period_ps=500.0, cycles=12, step_ps=1.0, exercise=False, max_v=max_v,
                   device="xdut0.n16", pair="vds", time_ns=5.261, settled_max_v=max_v, all_max_v=max_v,
                   all_device="xdut0.n16", clk_rise_ps=8.2, clk_fall_ps=7.0, kind="rise", checked=12,
                   options=".options klu", cpu_s=10.0)
    figures.update(changes)
    return figures


def written(tmp_path, figures):
    path = tmp_path / "run.json"
    path.write_text(json.dumps(figures) if not isinstance(figures, str) else figures)
    return path


def test_sequential_cells_are_those_with_a_clock():
    cells = records.sequential_cells((CASES / "kit_flop_cells.sp").read_text().replace("TWICE", "ONCE", 1))
    assert list(cells) == ["FLOP_ASAP7_75t_R", "SCAN_ASAP7_75t_R", "ONCE_ASAP7_75t_R", "TWICE_ASAP7_75t_R"]
    assert cells["FLOP_ASAP7_75t_R"] == ["VSS", "VDD", "CLK", "D", "QN"]
    assert cells["SCAN_ASAP7_75t_R"] == ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]


def test_kit_has_33_sequential_cells_a_library():
    cells = records.kit_cells()
    assert len(cells) == 99
    for flavour in records.FLAVOURS:
        assert sum(cell.endswith(f"_ASAP7_75t_{flavour}") for cell in cells) == 33
    assert "DFFHQNx1_ASAP7_75t_R" in cells and "ICGx8DC_ASAP7_75t_SL" in cells
    assert not any("%" in cell or cell.startswith("INV") for cell in cells)


@pytest.mark.parametrize("text", [
    ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n",
    ".subckt FLOP_ASAP7_75t_R VSS VDD CLK D QN\n.ends\n.subckt FLOP_ASAP7_75t_R VSS VDD CLK D Q\n.ends\n",
    "",
    "+ CLK\n.subckt FLOP_ASAP7_75t_R VSS VDD CLK D QN\n.ends\n",
])
def test_netlist_without_one_clean_list_fails(text):
    with pytest.raises(records.RecordError):
        records.sequential_cells(text)


def test_result_is_read_back(tmp_path):
    run = records.Run("DFFHQNx1", "DFFHQNx1_ASAP7_75t_R", ())
    assert records.load_result(written(tmp_path, result(run.cell, 0.8264)), run)["max_v"] == 0.8264


@pytest.mark.parametrize("figures", [
    "{not json",
    "[]",
    result("DFFHQNx2_ASAP7_75t_R", 0.8),        # another cell's figures
    result("DFFHQNx1_ASAP7_75t_R", float("nan")),
    result("DFFHQNx1_ASAP7_75t_R", "0.8"),
    result("DFFHQNx1_ASAP7_75t_R", True),
    result("DFFHQNx1_ASAP7_75t_R", 0.0),
    result("DFFHQNx1_ASAP7_75t_R", 7.35),
    result("DFFHQNx1_ASAP7_75t_R", 0.8, pair="vbs"),
    result("DFFHQNx1_ASAP7_75t_R", 0.8, device=""),
    result("DFFHQNx1_ASAP7_75t_R", 0.8, checked=0),
    result("DFFHQNx1_ASAP7_75t_R", 0.8, time_ns=None),
])
def test_garbled_result_fails(tmp_path, figures):
    run = records.Run("DFFHQNx1", "DFFHQNx1_ASAP7_75t_R", ())
    with pytest.raises(records.RecordError):
        records.load_result(written(tmp_path, figures), run)


def test_missing_result_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.load_result(tmp_path / "absent.json", records.Run("a", "DFFHQNx1_ASAP7_75t_R", ()))


def test_table_columns():
    text = records.table(["a", "long name"], [[1, "x"], ["wide entry", 2.5]])
    assert text.splitlines() == ["a           long name", "----------  ---------", "1           x",
                                 "wide entry  2.5"]
    with pytest.raises(records.RecordError):
        records.table(["a", "b"], [[1]])


def test_plans_of_the_three_records():
    cells = {"FLOP_ASAP7_75t_R": ["VSS", "VDD", "CLK", "D", "QN"],
             "SCAN_ASAP7_75t_R": ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]}
    runs = records.plan("cells", cells)
    assert [(run.cell, "--exercise" in run.options) for run in runs] == [
        ("FLOP_ASAP7_75t_R", False), ("SCAN_ASAP7_75t_R", False), ("SCAN_ASAP7_75t_R", True)]
    junctions = records.plan("junctions")
    assert len([run for run in junctions if "--areas-only" not in run.options]) == 9
    assert len({run.tag for run in junctions}) == len(junctions)
    edges = records.plan("clock-edges")
    assert ["--fanout" in run.options for run in edges].count(True) == 5
    command = edges[0].command("clock-edges")
    assert command[:4] == ["python3", "benches/blocks/kit_flop_stress.py", records.FLOP, "--corner"]
    with pytest.raises(records.RecordError):
        records.plan("nothing")


def cells_text(values):
    cells = {cell: ["VSS", "VDD", "CLK", "D", "QN"] for cell in values}
    runs = [records.Run(cell, cell, ("--corner", "fast")) for cell in values]
    results = {cell: result(cell, value) for cell, value in values.items()}
    return records.cells_record(["cells", "--jobs", "2"], results, runs, cells, "0" * 40, [])


@pytest.mark.parametrize("order", [(0.80, 0.79), (0.79, 0.80)])
def test_cells_sorted_with_the_best_named(order):
    text = cells_text(dict(zip(["A_ASAP7_75t_R", "B_ASAP7_75t_R"], order)))
    best = "A_ASAP7_75t_R" if order[0] < order[1] else "B_ASAP7_75t_R"
    other = "B_ASAP7_75t_R" if best == "A_ASAP7_75t_R" else "A_ASAP7_75t_R"
    assert f"Best cell: {best}, 0.7900 V" in text
    assert text.index(f"1     {best}") < text.index(f"2     {other}")
    assert text.startswith("stress_lane attempt: every sequential cell")
    assert "Generated file, written by `make kit-flop-stress`" in text
    assert "Commit: " + "0" * 40 in text and "WARNING" not in text
    assert "0 of 2 cells hold 0.77 V" in text
