"""The serializer stress bench's crossing and clock-to-q measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import ser_stress  # noqa: E402
from pavdrive.measure.raw import Raw  # noqa: E402

STEP = 1e-12


def test_crossings_interpolate_and_keep_the_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert ser_stress.crossings_of(time, wave, 0.25) == pytest.approx([0.25, 2.75])
    assert ser_stress.crossings_of(time, wave, 0.25, rising=True) == pytest.approx([0.25])
    assert ser_stress.crossings_of(time, wave, 0.25, rising=False) == pytest.approx([2.75])


def edge_wave(time, edges, start_high=False):
    """0/1 wave that toggles at each edge time with a 2 ps ramp."""
    wave = np.full(time.shape, 1.0 if start_high else 0.0)
    for edge in edges:
        ramp = np.clip((time - edge) / 2e-12 + 0.5, 0.0, 1.0)
        wave = np.abs(wave - ramp)
    return wave


def flop_raw(delays):
    """CK2 rising at 1.25 ns and 1.75 ns; output k changes delays[k] after one of them."""
    time = np.arange(0, 2.2e-9, STEP)
    names = ["time", "v(ck2)"] + [f"v(d{index})" for index in range(8)]
    columns = [time, edge_wave(time, [1.25e-9, 1.5e-9, 1.75e-9, 2.0e-9])]
    for index in range(8):
        columns.append(edge_wave(time, [1.25e-9 + delays[index]] if index % 2 else [1.75e-9 + delays[index]]))
    return Raw("memory", "test", names, np.column_stack(columns))


def test_clock_to_q_known_answer_in_both_orders():
    delays = [20e-12, 30e-12, 25e-12, 21e-12, 22e-12, 23e-12, 24e-12, 26e-12]
    for order in (delays, delays[::-1]):
        found = ser_stress.clock_to_q(flop_raw(order), "ck2", 0.5)
        assert sorted(found) == pytest.approx(sorted(order), abs=0.05e-12)
        assert found.max() == pytest.approx(30e-12, abs=0.05e-12)


def test_clock_to_q_fails_without_output_edges():
    with pytest.raises(ser_stress.BenchError):
        ser_stress.clock_to_q(flop_raw([5e-9] * 8), "ck2", 0.5)


def test_clock_to_q_fails_on_a_missing_vector():
    raw = flop_raw([20e-12] * 8)
    short = Raw("memory", "test", raw.names[:-1], raw.data[:, :-1].copy())
    with pytest.raises(Exception):
        ser_stress.clock_to_q(short, "ck2", 0.5)


def test_flop_ports_are_found_through_includes(tmp_path):
    (tmp_path / "kit.sp").write_text(".subckt FLOP VSS VDD CLK D QN\n.ends\n")
    (tmp_path / "top.spice").write_text('* cells\n.include "kit.sp"\n')
    text = ser_stress.expanded_text(tmp_path / "top.spice")
    assert ser_stress.flop_ports(text, "FLOP") == ["VSS", "VDD", "CLK", "D", "QN"]
    (tmp_path / "bad.spice").write_text(".include absent.sp\n")
    with pytest.raises(ser_stress.BenchError):
        ser_stress.expanded_text(tmp_path / "bad.spice")
    with pytest.raises(ser_stress.BenchError):
        ser_stress.flop_ports(text, "OTHER")
