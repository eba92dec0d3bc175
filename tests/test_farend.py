"""Tests of the far-end model."""

import math
from pathlib import Path

import numpy as np
import pytest

from pavdrive import channel

CORNER_TEMPERATURES = (0, 25, 85)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("farend")


@pytest.fixture(scope="module")
def s21(folder):
    return channel.measure_s21(folder / "ac")


def laser_voltage(current):
    """Terminal voltage of the laser model, 130 ohm plus the diode at 25 C."""
    diode = channel.EMISSION * channel.thermal_voltage() * math.log1p(current / channel.diode_saturation_current())
    return channel.SERIES_RESISTANCE * current + diode


def run_deck(folder, name, body, output, columns, rows=None):
    deck = f"{name}\n.include {channel.FAREND}\n{channel.PARAMS}{body}.end\n"
    (Path(folder) / output).unlink(missing_ok=True)
    channel.run_ngspice(deck, folder, name)
    return channel.read_table(Path(folder) / output, columns, rows)


# Laser

@pytest.mark.parametrize("temperature", CORNER_TEMPERATURES)
def test_laser_drops_2v05_at_5ma5(folder, temperature):
    body = (
        f".temp {temperature}\n"
        ".options reltol=1e-6\n"
        "vanode anode 0 2.9\n"
        "xlaser anode cathode laser\n"
        "isink cathode 0 5.5m\n"
        ".control\n"
        "dc isink 1m 11m 0.5m\n"
        "wrdata laser.txt v(anode,cathode) i(v.xlaser.vjunc)\n"
        ".endc\n"
    )
    table = run_deck(folder / f"laser{temperature}", "laser", body, "laser.txt", 4, 21)
    current, voltage, junction = table[:, 0], table[:, 1], table[:, 3]
    at_bias = np.argmin(np.abs(current - 5.5e-3))

    assert voltage[at_bias] == pytest.approx(2.05, abs=5e-3)
    assert junction == pytest.approx(current, rel=1e-6)

    # Slope is 130 ohm plus rd (139 ohm), where N = 1 would give 135 ohm
    slope = np.gradient(voltage, current)[at_bias]
    assert slope == pytest.approx(channel.SERIES_RESISTANCE + channel.diode_resistance(), abs=1.0)
    assert voltage == pytest.approx([laser_voltage(i) for i in current], abs=1e-4)


def test_diode_values():
    assert channel.diode_saturation_current() == pytest.approx(2.866e-14, rel=1e-3)
    assert channel.diode_resistance() == pytest.approx(9.343, abs=0.01)
    assert laser_voltage(5.5e-3) == pytest.approx(2.05, abs=1e-6)


def test_junction_current_excludes_120ff(folder):
    body = (
        "vanode anode 0 2.9\n"
        "xlaser anode cathode laser\n"
        "isink cathode 0 dc 5.5m ac 1\n"
        ".control\n"
        "ac lin 3 1e9 2e9\n"
        "wrdata low.txt i(v.xlaser.vjunc)\n"
        f"ac lin 1 {1 / (2 * math.pi * channel.diode_resistance() * 120e-15):.6e} 1e12\n"
        "wrdata corner.txt i(v.xlaser.vjunc)\n"
        ".endc\n"
    )
    low = run_deck(folder / "junction", "junction", body, "low.txt", 3, 3)
    corner = channel.read_table(folder / "junction" / "corner.txt", 3, 1)

    assert abs(low[0, 1] + 1j * low[0, 2]) == pytest.approx(1.0, abs=1e-3)

    # At 1 / (2 pi rd C) the capacitor takes the junction current down by 3 dB
    assert abs(corner[0, 1] + 1j * corner[0, 2]) == pytest.approx(1 / math.sqrt(2), abs=0.01)


# Trace in 50 ohm

def test_trace_loss_is_3db_at_8ghz(s21):
    frequencies, response = s21
    loss = channel.loss_db(response)

    assert loss[np.argmin(np.abs(frequencies - 8e9))] == pytest.approx(3.0, abs=0.1)

    # 10 ohm at DC between 50 ohm ends gives S21 = 100 / 110
    assert response[0].real == pytest.approx(100 / 110, abs=1e-4)
    assert abs(response[0].imag) < 1e-6


def test_trace_loss_rises_with_frequency(s21):
    frequencies, response = s21
    loss = channel.loss_db(response)
    at = {f: loss[np.argmin(np.abs(frequencies - f))] for f in (4e9, 8e9, 16e9, 30e9)}

    assert np.all(np.diff(loss) > 0)
    assert at[4e9] == pytest.approx(2.2, abs=0.1)
    assert at[16e9] == pytest.approx(4.19, abs=0.1)
    assert at[30e9] < 7.0


def test_ladder_equations_match_ngspice(s21):
    frequencies, response = s21
    values = channel.section_values(channel.fit_skin())
    ladder = channel.ladder_s21(values, frequencies)

    assert channel.loss_db(ladder) == pytest.approx(channel.loss_db(response), abs=0.01)
    assert np.max(np.abs(np.angle(ladder / response, deg=True))) < 0.5


def test_ladder_tracks_distributed_line():
    values = channel.section_values(channel.fit_skin())
    frequencies = np.linspace(1e8, 25e9, 250)
    ladder = channel.ladder_s21(values, frequencies)
    line = channel.line_s21(values, frequencies)

    assert channel.loss_db(ladder) == pytest.approx(channel.loss_db(line), abs=0.1)
    assert np.max(np.abs(np.angle(ladder / line, deg=True))) < 2.0


def test_branches_follow_their_targets():
    coefficient = channel.fit_skin()
    values = channel.section_values(coefficient)
    frequencies = np.geomspace(*channel.FIT_BAND, 100)
    omega = 2 * math.pi * frequencies
    skin = channel.SECTIONS * channel.skin_impedance(values["skin"], frequencies).real
    dielectric = channel.SECTIONS * channel.dielectric_admittance(values["dielectric"], frequencies).real

    assert skin == pytest.approx(coefficient * np.sqrt(frequencies), rel=0.03)
    assert dielectric == pytest.approx(omega * channel.DELAY / channel.IMPEDANCE * channel.TAN_DELTA, rel=0.12)
    assert coefficient * math.sqrt(8e9) == pytest.approx(22.95, abs=0.1)


# Pulse through the trace
#
# The transient must match the inverse FFT of the ngspice S21 within 0.2 % of the
# peak at a 0.1 ps step, and within 2 % at 1 ps, the coarsest step a lane bench may use.

@pytest.mark.parametrize("step, bound", [(0.1e-12, 0.002), (1e-12, 0.02)])
def test_pulse_matches_fft_of_s21(folder, step, bound):
    times, simulated, expected, error = channel.compare_pulse(folder / f"pulse{step:.0e}", step)

    assert error < bound
    assert simulated.max() == pytest.approx(0.407, abs=0.01)
    assert channel.pulse_delay(times, simulated) == pytest.approx(47e-12, abs=3e-12)

    # The bound is tight enough to see a 5 ps shift or a halved response
    shifted = np.roll(simulated, 5)
    assert np.max(np.abs(shifted - expected)) / np.max(np.abs(expected)) > 5 * bound
    assert np.max(np.abs(simulated / 2 - expected)) / np.max(np.abs(expected)) > 10 * bound


# Far end on its pads

def test_pads_reach_their_own_lasers(folder):
    body = (
        "vanode vanode 0 2.9\n"
        "xfe pada padb vanode farend\n"
        "isinka pada 0 7m\n"
        "isinkb padb 0 4m\n"
        ".control\n"
        "dc isinka 7m 7m 1m\n"
        "wrdata pads.txt v(pada) v(padb) i(v.xfe.xlaser.vjunc) i(v.xfe.xreplica.vjunc)\n"
        ".endc\n"
    )
    table = run_deck(folder / "pads", "pads", body, "pads.txt", 8, 1)
    pada, padb, laser, replica = table[0, 1], table[0, 3], table[0, 5], table[0, 7]

    assert laser == pytest.approx(7e-3, rel=1e-6)
    assert replica == pytest.approx(4e-3, rel=1e-6)
    assert pada == pytest.approx(2.9 - laser_voltage(7e-3) - 10 * 7e-3, abs=1e-3)
    assert padb == pytest.approx(2.9 - laser_voltage(4e-3) - 10 * 4e-3, abs=1e-3)


def pad_admittance(folder, name, rscale, cscale):
    body = (
        f".param rscale={rscale} cscale={cscale}\n"
        "vanode vanode 0 2.9\n"
        "xfe pada padb vanode farend\n"
        "vpada pada 0 dc 0.8 ac 1\n"
        "vpadb padb 0 dc 0.8 ac 1\n"
        ".control\n"
        "ac lin 1 100e6 200e6\n"
        "wrdata admittance.txt i(vpada) i(vpadb)\n"
        ".endc\n"
    )
    table = run_deck(folder / name, "admittance", body, "admittance.txt", 6, 1)
    return table[0, 0], -np.array([table[0, 1] + 1j * table[0, 2], table[0, 4] + 1j * table[0, 5]])


def test_only_pad_capacitance_scales(folder):
    frequency, nominal = pad_admittance(folder, "nominal", 1.0, 1.0)
    _, resistors = pad_admittance(folder, "rscale", 1.15, 1.0)
    _, slow = pad_admittance(folder, "slow", 1.0, 1.15)
    _, fast = pad_admittance(folder, "fast", 1.0, 0.85)
    omega = 2 * math.pi * frequency

    assert resistors == pytest.approx(nominal, rel=1e-9)
    assert nominal[0] == pytest.approx(nominal[1], rel=1e-9)
    assert (slow - nominal).imag / omega == pytest.approx([22.5e-15, 22.5e-15], abs=0.1e-15)
    assert (nominal - fast).imag / omega == pytest.approx([22.5e-15, 22.5e-15], abs=0.1e-15)
    assert (slow - nominal).real == pytest.approx([0, 0], abs=1e-9)


# Helpers fail loudly

def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    "1.0 2.0\n3.0 garbage\n",
    "1.0 2.0 3.0\n4.0 5.0 6.0\n",
    "1.0 nan\n2.0 3.0\n",
    "<html>not a table</html>\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_table(path, 2)


def test_short_output_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1.0 2.0\n")
    with pytest.raises(ValueError):
        channel.read_table(path, 2, rows=2)


def test_stale_output_is_not_read(tmp_path, monkeypatch):
    channel.measure_s21(tmp_path)
    monkeypatch.setattr(channel, "run_ngspice", lambda deck, folder, name: "")
    with pytest.raises(FileNotFoundError):
        channel.measure_s21(tmp_path)


def test_wrong_frequencies_raise(tmp_path, monkeypatch):
    def fake(deck, folder, name):
        rows = [f"{f:.6e} 1 0 {f:.6e} 1 0" for f in np.linspace(0, 60e9, 301)]
        (Path(folder) / "s21.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(channel, "run_ngspice", fake)
    with pytest.raises(ValueError):
        channel.measure_s21(tmp_path)


@pytest.mark.parametrize("body", [
    "xtrace a b no_such_subckt\nrload b 0 50\n.control\nop\n.endc\n",
    "xtrace a b trace\nrload b 0 50\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n",
])
def test_failed_simulation_raises(tmp_path, body):
    deck = f"broken\n.include {channel.FAREND}\n{channel.PARAMS}vsource a 0 1\n{body}.end\n"
    with pytest.raises(RuntimeError):
        channel.run_ngspice(deck, tmp_path, "broken")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        channel.run_ngspice("empty\n.end\n", tmp_path, "empty")


def test_crossing_that_never_happens_raises():
    times = np.arange(10) * 1e-12
    with pytest.raises(ValueError):
        channel.rising_crossing(times, np.zeros(10), 0.5)
