"""Tests of the netlist flattening and the FinFET stress scan."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.raw import RawError, read
from pavdrive.measure.stress import (Device, NetlistError, StressResult, devices_from_netlist,
                                     scan, vector_names)
from test_measure_raw import CASES, DECK, run_deck, write_raw

PAIR = CASES / "measure_stress_pair.spice"
TIME = [0.0, 1e-12, 2e-12, 3e-12]


def pair_raw(path, changes):
    """Raw file of the pair's six nets, all at 0.3 V except changes[(net, point)]."""
    nets = ["a1", "b1", "c1", "a2", "b2", "c2"]
    values = np.full((len(TIME), len(nets) + 1), 0.3)
    values[:, 0] = TIME
    for (net, point), volts in changes.items():
        values[point, 1 + nets.index(net)] = volts
    return read(write_raw(path, ["time"] + [f"v({net})" for net in nets], values))


# Flattening

def test_flat_names_and_nets():
    assert devices_from_netlist([PAIR], ["xdut"]) == [
        Device("xdut.nfirst", "a1", "b1", "c1", "0", "nmos_lvt"),
        Device("xdut.xinner.nsecond", "a2", "b2", "c2", "0", "pmos_lvt"),
    ]
    assert devices_from_netlist(DECK, "XTX") == [
        Device("xtx.xfirst.n1", "xtx.mid", "drive", "vdd", "vdd", "pmos_lvt"),
        Device("xtx.xfirst.n2", "xtx.mid", "drive", "0", "0", "nmos_lvt"),
        Device("xtx.xsecond.n1", "out", "xtx.mid", "vdd", "vdd", "pmos_lvt"),
        Device("xtx.xsecond.n2", "out", "xtx.mid", "0", "0", "nmos_lvt"),
    ]


@pytest.mark.parametrize("case", ["measure_stress_unterminated.spice",
                                  "measure_stress_unknown.spice", "absent.spice"])
def test_broken_netlist_files(case):
    with pytest.raises(NetlistError):
        devices_from_netlist([CASES / case], ["xdut"])


@pytest.mark.parametrize("text", [
    ".subckt cell d g s b\nN1 d g s b nmos_lvt\n.ends\nxdut a b c cell\n",
    ".subckt cell d g s b\nN1 d g s nmos_lvt\n.ends\nxdut a b c 0 cell\n",
    ".subckt cell d g s b\nN1 d g s b nmos_lvt\nx1 d g s b cell\n.ends\nxdut a b c 0 cell\n",
    ".subckt cell d g s b\nN1 d g s b nmos_lvt\n.ends other\nxdut a b c 0 cell\n",
    ".ends\nxdut a b c 0 cell\n",
    ".include measure_absent.spice\nxdut a b c 0 cell\n",
    "xdut a b c 0 cell\nxdut a b c 0 cell\n.subckt cell d g s b\nN1 d g s b nmos_lvt\n.ends\n",
    "+ nfin=2\n.subckt cell d g s b\nN1 d g s b nmos_lvt\n.ends\nxdut a b c 0 cell\n",
    ".subckt cell d g s b\nR1 d s 1k\n.ends\nxdut a b c 0 cell\n",
])
def test_broken_netlist_text(tmp_path, text):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(NetlistError):
        devices_from_netlist([path], ["xdut"])


def test_missing_top_instance():
    with pytest.raises(NetlistError):
        devices_from_netlist([PAIR], ["xother"])


# Known worst cases, each with the device list in both orders

WORST = {
    # first: Vgd 0.8 V at 2 ps; second: Vds 0.7 V at 1 ps
    "vgd": ({("a1", 2): 0.1, ("b1", 2): 0.9, ("c1", 2): 0.5,
             ("a2", 1): 0.0, ("b2", 1): 0.35, ("c2", 1): 0.7},
            StressResult(0.8, "xdut.nfirst", "vgd", 2e-12)),
    # the same with the second device's drain at -0.15 V, so Vds 0.85 V wins
    "vds": ({("a1", 2): 0.1, ("b1", 2): 0.9, ("c1", 2): 0.5,
             ("a2", 1): -0.15, ("b2", 1): 0.35, ("c2", 1): 0.7},
            StressResult(0.85, "xdut.xinner.nsecond", "vds", 1e-12)),
    # a negative Vgs of -0.9 V at 3 ps on the second device
    "vgs": ({("a1", 2): 0.1, ("b1", 2): 0.9, ("c1", 2): 0.5,
             ("a2", 3): 0.6, ("b2", 3): -0.2, ("c2", 3): 0.7},
            StressResult(0.9, "xdut.xinner.nsecond", "vgs", 3e-12)),
}


@pytest.mark.parametrize("case", sorted(WORST))
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pair(tmp_path, case, reverse):
    changes, expected = WORST[case]
    devices = devices_from_netlist([PAIR], ["xdut"])
    if reverse:
        devices.reverse()
    result = scan(pair_raw(tmp_path / "pair.raw", changes), devices)
    assert (result.device, result.pair) == (expected.device, expected.pair)
    assert result.max_v == pytest.approx(expected.max_v, abs=1e-12)
    assert result.time == pytest.approx(expected.time, abs=1e-18)


def test_missing_vector_is_an_error(tmp_path):
    devices = devices_from_netlist([PAIR], ["xdut"])
    raw = pair_raw(tmp_path / "pair.raw", {})
    partial = read(raw.path, names=["a1", "b1", "c1", "a2", "b2"])
    with pytest.raises(RawError, match="xdut.xinner.nsecond"):
        scan(partial, devices)


def test_nan_and_no_devices(tmp_path):
    devices = devices_from_netlist([PAIR], ["xdut"])
    with pytest.raises(MeasureError):
        scan(pair_raw(tmp_path / "nan.raw", {("b2", 2): np.nan}), devices)
    with pytest.raises(MeasureError):
        scan(pair_raw(tmp_path / "none.raw", {}), [])


# ngspice run of the deck

def test_deck_against_ngspice(tmp_path):
    binary, _ = run_deck(tmp_path)
    devices = devices_from_netlist([DECK], ["xtx"])
    raw = read(binary)

    # ngspice names each FinFET's internal drain after the device's flat name
    for device in devices:
        assert f"v(n.{device.name}#di)" in raw

    worst = 0.0
    for device in devices:
        drain, gate, source = (raw.vector(net) if net != "0" else np.zeros_like(raw.time)
                               for net in (device.drain, device.gate, device.source))
        pairs = np.abs([drain - source, gate - source, gate - drain])
        worst = max(worst, float(pairs.max()))
    result = scan(raw, devices)
    assert worst > 0.6
    assert result.max_v == worst
    assert scan(read(binary, names=vector_names(devices)), devices) == result
