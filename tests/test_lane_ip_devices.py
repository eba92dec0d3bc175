import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402
from pavdrive.measure.stress import Device  # noqa: E402


def device(name):
    return Device(name=name, drain="d", gate="g", source="s", body="b", model="nmos_lvt")


def test_ip_devices_keep_the_lane_and_drop_the_kit_flops():
    devices = [device("xtx.xser.xpost.n7c"), device("xflop0.n4"), device("xtx.xout.xseg_main.n4"), device("xflop7.n1")]
    own = lane.ip_devices(devices)
    assert [item.name for item in own] == ["xtx.xser.xpost.n7c", "xtx.xout.xseg_main.n4"]
    assert [item.name for item in lane.ip_devices(list(reversed(devices)))] == [
        "xtx.xout.xseg_main.n4", "xtx.xser.xpost.n7c"]


def test_ip_devices_refuse_strays_and_an_empty_lane():
    with pytest.raises(BenchError):
        lane.ip_devices([device("xtx.n1"), device("xother.n2")])
    with pytest.raises(BenchError):
        lane.ip_devices([device("xflop0.n4")])
    with pytest.raises(BenchError):
        lane.ip_devices([])
