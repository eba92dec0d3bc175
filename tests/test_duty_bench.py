"""The duty detector bench refuses a netlist that lacks a cell or lost a device."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import duty_detector  # noqa: E402

CELLS = ".subckt dutyfilt ckp ckn avgp avgn vss\n.ends\n.subckt dutycmp inp inn swap clk out vdd vss\n.ends\n"


def signoff_run(tmp_path, monkeypatch, netlist_text, header_text=".param vdd=0.7\n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VANODE", "2.9"), ("TEMP", "25"), ("VDD", "0.7"), ("PROCESS", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    args = duty_detector.argparse.Namespace(corner=None, outdir=None)
    return duty_detector.setup(args)


def test_complete_netlist_is_taken(tmp_path, monkeypatch):
    bench = signoff_run(tmp_path, monkeypatch, CELLS)
    assert bench.folder == tmp_path.resolve()
    assert duty_detector.header_vdd(bench.header) == pytest.approx(0.7)


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("dutycmp", "other"), "no subckt dutycmp"),
    (CELLS.replace(".ends\n", "* N1 IS MISSING\n.ends\n", 1), "IS MISSING"),
])
def test_incomplete_netlist_fails(tmp_path, monkeypatch, text, message):
    with pytest.raises(duty_detector.BenchError, match=message):
        signoff_run(tmp_path, monkeypatch, text)


def test_header_without_vdd_fails(tmp_path, monkeypatch):
    bench = signoff_run(tmp_path, monkeypatch, CELLS, header_text=".temp 25\n")
    with pytest.raises(duty_detector.BenchError, match="vdd"):
        duty_detector.header_vdd(bench.header)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    args = duty_detector.argparse.Namespace(corner=None, outdir=None)
    with pytest.raises(duty_detector.BenchError, match="SIGNOFF_HEADER"):
        duty_detector.setup(args)
