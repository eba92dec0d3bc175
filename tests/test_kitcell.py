"""The kit cell converter: N instances, junctions by fin count, and a broken cell stops it."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kitcell  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "kitcell_small.sp"


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("N")}


def test_junctions_follow_each_device_fins():
    devices = device_lines(kitcell.convert("SMALL_ASAP7", SMALL))
    assert devices["NM0"] == ["NM0", "Y", "N_A", "VSS", "VSS", "nmos_rvt", "l=2e-08", "nfin=3",
                              "asej=3.6e-15", "adej=3.6e-15", "psej=2.64e-07", "pdej=2.64e-07"]
    assert devices["NM1"][-4:] == ["asej=1.2e-15", "adej=1.2e-15", "psej=8.8e-08", "pdej=8.8e-08"]


def test_bare_copy_has_no_junctions():
    text = kitcell.convert("SMALL_ASAP7", SMALL, junctions=False)
    assert "asej" not in text and "psej" not in text
    assert device_lines(text)["NM1"] == ["NM1", "Y", "N_A", "VDD", "VDD", "pmos_rvt", "l=2e-08", "nfin=1"]


def test_children_come_first_and_resistors_stay():
    text = kitcell.convert("SMALL_ASAP7", SMALL)
    assert text.index(".subckt PM_SMALL_A") < text.index(".subckt SMALL_ASAP7")
    assert "r2 3 1 1e-05" in text


def test_default_is_the_lane_flop_with_junctions():
    text = kitcell.convert("DFFHQNx1_ASAP7_75t_R")
    devices = device_lines(text)
    assert len(devices) == 24
    assert all("asej=" in " ".join(words) for words in devices.values())


@pytest.mark.parametrize("body", [
    "MM0 Y A VSS VSS nmos_rvt L=2e-08\n",
    "MM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=0\n",
    "MM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=two\n",
    "MM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2 asej=1e-15\n",
    "MM0 Y A VSS\n",
    "LL1 Y A 1n\n",
])
def test_broken_transistor_fails(tmp_path, body):
    path = tmp_path / "broken.sp"
    path.write_text(".subckt BROKEN VSS VDD A Y\n" + body + ".ends\n")
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("BROKEN", path)


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("ABSENT", SMALL)
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("SMALL_ASAP7", tmp_path / "absent.sp")


def test_command_writes_the_file_whole_or_fails(tmp_path):
    target = tmp_path / "kit" / "small.sp"
    command = [sys.executable, str(ROOT / "tools" / "kitcell.py"), "--netlist", str(SMALL), "-o", str(target)]
    assert subprocess.run(command + ["SMALL_ASAP7"], check=False).returncode == 0
    assert target.read_text() == kitcell.convert("SMALL_ASAP7", SMALL)
    assert list(target.parent.iterdir()) == [target]
    failed = subprocess.run(command[:-2] + ["-o", str(tmp_path / "other.sp"), "ABSENT"],
                            capture_output=True, text=True, check=False)
    assert failed.returncode != 0 and not (tmp_path / "other.sp").exists()


def test_resistor_floor_raises_only_smaller_resistors():
    text = kitcell.convert("SMALL_ASAP7", SMALL, resistor_floor=0.5)
    assert "r2 3 1 0.5" in text
    assert "r1 2 1 0.62963" in text
    assert "c1 1 vss 0.0005f" in text


def test_resistor_without_value_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text(".subckt BROKEN VSS VDD A Y\nr1 A Y tiny\n.ends\n")
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("BROKEN", path, resistor_floor=1.0)


def test_junction_scale_multiplies_areas_and_perimeters():
    devices = device_lines(kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=4))
    assert devices["NM0"][-4:] == ["asej=1.44e-14", "adej=1.44e-14", "psej=1.056e-06", "pdej=1.056e-06"]
    assert devices["NM1"][-4:] == ["asej=4.8e-15", "adej=4.8e-15", "psej=3.52e-07", "pdej=3.52e-07"]
    assert "(areas and perimeters x4)" in kitcell.convert("SMALL_ASAP7", SMALL, junction_scale="4")
    assert kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=1) == kitcell.convert("SMALL_ASAP7", SMALL)


def test_junction_scale_of_areas_alone():
    text = kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=2, perimeters=False)
    assert device_lines(text)["NM0"][-4:] == ["asej=7.2e-15", "adej=7.2e-15", "psej=2.64e-07", "pdej=2.64e-07"]
    assert "(areas alone x2)" in text
    # the flag changes nothing at a scale of one
    assert kitcell.convert("SMALL_ASAP7", SMALL, perimeters=False) == kitcell.convert("SMALL_ASAP7", SMALL)


@pytest.mark.parametrize("scale", [0, -2, "two", "", None, float("nan"), float("inf")])
def test_bad_junction_scale_fails(scale):
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=scale)


def test_junction_scale_needs_junctions():
    with pytest.raises(kitcell.KitCellError):
        kitcell.convert("SMALL_ASAP7", SMALL, junctions=False, junction_scale=2)


def test_command_takes_a_junction_scale(tmp_path):
    target = tmp_path / "small.sp"
    command = [sys.executable, str(ROOT / "tools" / "kitcell.py"), "--netlist", str(SMALL), "SMALL_ASAP7"]
    assert subprocess.run(command + ["--junction-scale", "2", "-o", str(target)], check=False).returncode == 0
    assert target.read_text() == kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=2)
    assert subprocess.run(command + ["--junction-scale", "2", "--areas-only", "-o", str(target)],
                          check=False).returncode == 0
    assert target.read_text() == kitcell.convert("SMALL_ASAP7", SMALL, junction_scale=2, perimeters=False)
    failed = subprocess.run(command + ["--junction-scale", "0"], capture_output=True, text=True, check=False)
    assert failed.returncode != 0 and "junction scale" in failed.stderr
