"""Mismatch on every FinFET: one draw per flattened instance, repeatable by seed."""

import subprocess
from pathlib import Path

import pytest

from pavdrive import kit
from pavdrive.mismatch import MismatchError, drawn, listed_offsets, with_mismatch, with_offsets

ROOT = Path(__file__).resolve().parent.parent
CELL = """.subckt pair d1 d2 g s
N1 d1 g s s nmos_lvt l=20n nfin=4 m=1
N2 d2 g s s nmos_lvt l=20n nfin=4 m={mult}
R1 d1 d2 1k
.ends
"""


def test_sigma_scales_with_fins_and_copies():
    text, devices = with_mismatch(CELL)
    assert devices == 2
    assert drawn(text) == ["0.01/sqrt((4)*(1))", "0.01/sqrt((4)*(mult))"]
    assert "R1 d1 d2 1k\n" in text


def test_a_kit_card_keeps_its_offset_out_of_the_comment():
    text, _ = with_mismatch("NM0 VSS g s VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027\n")
    assert text == "NM0 VSS g s VSS nmos_rvt l=2e-08 nfin=2 delvtrand={agauss(0, 0.01/sqrt((2)*(1)), 1)} $x=0.071 $y=0.027\n"


def test_a_continued_card_takes_its_offset_on_its_last_line():
    text, devices = with_mismatch("N1 d g s s nmos_lvt l=20n nfin=4\n+ m=16 pdej=1\nR1 d s 1k\n")
    assert devices == 1
    assert text == ("N1 d g s s nmos_lvt l=20n nfin=4\n"
                    "+ m=16 pdej=1 delvtrand={agauss(0, 0.01/sqrt((4)*(16)), 1)}\nR1 d s 1k\n")


def test_sigma_is_per_fin():
    text, _ = with_mismatch("N1 d g s s nmos_lvt nfin=1\n", sigma_per_fin=0.02)
    assert drawn(text) == ["0.02/sqrt((1)*(1))"]


@pytest.mark.parametrize("text, message", [
    ("N1 d g s s nmos_lvt l=20n\n", "no nfin"),
    ("R1 a b 1k\n", "no FinFET"),
    ("N1 d g s s nmos_lvt nfin=2 delvtrand=0.01\n", "already"),
    ("N1 d g s s nmos_lvt\n+ m=2 delvtrand=0.01\n", "already"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MismatchError, match=message):
        with_mismatch(text)


def test_bad_sigma_fails():
    with pytest.raises(MismatchError):
        with_mismatch(CELL, sigma_per_fin=0)


def currents(folder, seed):
    text, _ = with_mismatch(".subckt one d g\nN1 d g 0 0 nmos_lvt l=20n nfin=1 m=1\n.ends\n")
    deck = folder / f"seed{seed}.sp"
    deck.write_text(f"mismatch draw\n.include {kit.models('TT')}\n"
                    f".options seed={seed}\n{text}"
                    "Vd d 0 0.7\nVg g 0 0.3\nVa da 0 0.7\nVb db 0 0.7\nVc dc 0 0.7\n"
                    "Xa da g one\nXb db g one\nXc dc g one\n"
                    ".op\n.control\nrun\nprint i(Va) i(Vb) i(Vc)\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=60, check=True).stdout
    return [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("i(v")]


def test_each_instance_draws_its_own_offset(tmp_path):
    kit.write_spiceinit(tmp_path)
    first = currents(tmp_path, 3)
    assert len(first) == 3
    assert len(set(first)) == 3
    assert currents(tmp_path, 3) == first
    assert currents(tmp_path, 4) != first


# drawn offsets read back from ngspice's expanded listing

LISTING = (ROOT / "tests" / "cases" / "listing_expanded.txt").read_text()
SYNC = """.subckt logic_input in vdd vss
Ninput_pmos vdd in input_out vdd pmos_lvt l=20n nfin=1 m=1
Ninput_nmos input_out in vss vss nmos_lvt l=20n nfin=1 m=1
.ends
"""


def test_listed_offsets_of_one_instance():
    assert listed_offsets(LISTING, "xsync") == {"ninput_pmos": -5.935820360542954e-03,
                                                "ninput_nmos": 2.826303608848846e-03}
    comparator = listed_offsets(LISTING, "xcomparator")
    assert sorted(comparator) == ["nswapb_nmos", "nswapb_pmos", "nswapt_nmos", "nswapt_pmos"]
    assert comparator["nswapb_pmos"] == pytest.approx(1.286728390769699e-02)


def test_drawn_offsets_replace_the_draws_in_order():
    text, _ = with_mismatch(SYNC)
    fixed = with_offsets(text, "logic_input_drawn", listed_offsets(LISTING, "xsync"))
    lines = fixed.splitlines()
    assert lines[0] == ".subckt logic_input_drawn in vdd vss"
    assert lines[1].endswith("delvtrand=-0.005935820360542954")
    assert lines[2].endswith("delvtrand=0.002826303608848846")
    assert "agauss" not in fixed


@pytest.mark.parametrize("listing, message", [
    (LISTING.replace("delvtrand=   -5.935820360542954e-03", ""), "no drawn delvtrand"),
    (LISTING.replace("-5.935820360542954e-03", "-5.9x"), "no number"),
    (LISTING.replace("xsync", "xother"), "no FinFET under xsync"),
    (LISTING + LISTING.splitlines()[-2] + "\n", "listed twice"),
])
def test_a_garbled_listing_fails(listing, message):
    with pytest.raises(MismatchError, match=message):
        listed_offsets(listing, "xsync")


@pytest.mark.parametrize("values, message", [
    ({"ninput_pmos": 0.001}, "no drawn value for Ninput_nmos"),
    ({"ninput_pmos": 0.001, "ninput_nmos": 0.002, "nother": 0.003}, "without a device: nother"),
])
def test_offsets_of_another_cell_fail(values, message):
    text, _ = with_mismatch(SYNC)
    with pytest.raises(MismatchError, match=message):
        with_offsets(text, "logic_input_drawn", values)


def test_a_cell_without_draws_fails():
    with pytest.raises(MismatchError, match="no agauss"):
        with_offsets(SYNC, "logic_input_drawn", {"ninput_pmos": 0.001, "ninput_nmos": 0.002})
