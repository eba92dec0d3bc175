import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from pavdrive import simulate  # noqa: E402

NETLIST = """* The cells of bench lane
.subckt clkbuf in out vdd vss
Np vdd in out vdd pmos_lvt l=20n nfin=3
.ends clkbuf
.subckt txseg a b
Rleg a b {1k*rscale}
.ends txseg
"""


def setup_in(folder, netlist_text):
    (folder / "header.spice").write_text("* typical\n")
    (folder / "netlist.spice").write_text(netlist_text)
    return simulate.Setup("typical", folder / "header.spice", folder / "netlist.spice", folder, 2.9, 25, 0.7, "TT")


def test_the_deck_takes_only_the_cells_it_calls(tmp_path):
    setup = setup_in(tmp_path, NETLIST)
    (tmp_path / "run").mkdir()
    text = model.used_cells(setup, tmp_path / "run", "model bench: test\n" + "\n".join(model.includes(setup)) +
                            "\nXbuf a b vdd 0 clkbuf\n.end\n")
    assert f".include {tmp_path / 'run' / 'cells.spice'}" in text.splitlines()
    assert f".include {setup.netlist}" not in text
    cut = (tmp_path / "run" / "cells.spice").read_text()
    assert ".subckt clkbuf" in cut and "txseg" not in cut and "lane" not in cut


def test_a_deck_without_the_netlist_fails(tmp_path):
    setup = setup_in(tmp_path, NETLIST)
    with pytest.raises(model.BenchError):
        model.used_cells(setup, tmp_path, f"model bench: test\n.include {setup.header}\nXbuf a b vdd 0 clkbuf\n.end\n")
