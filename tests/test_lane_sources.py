"""B sources of the lane and pulse runs: the waves of the PULSE and PWL sources they replace."""

import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pavdrive import simulate, stimulus

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
NODES = ("p0_in", "p90_in", "p180_in", "p270_in")


def pulse_wave(words):
    low, high, delay, rise, fall, width, period = words

    def wave(time):
        into = np.where(time < delay, -1.0, (time - delay) % period)
        out = np.full(time.shape, low)
        out = np.where((into >= 0) & (into < rise), low + (high - low) * into / rise, out)
        out = np.where((into >= rise) & (into < rise + width), high, out)
        falling = (into >= rise + width) & (into < rise + width + fall)
        return np.where(falling, high + (low - high) * (into - rise - width) / fall, out)
    return wave


def spice_pwl(time, *points):
    """ngspice's B-source pwl(): linear between the points, the end segments carried on."""
    xs, ys = np.array(points[0::2]), np.array(points[1::2])
    after = ys[-1] + (time - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(time > xs[-1], after, np.interp(time, xs, ys))


def b_wave(expression):
    text = expression.replace("{vdd}", repr(VDD))
    names = {"u": lambda x: (np.asarray(x) > 0).astype(float), "min": np.minimum, "max": np.maximum,
             "floor": np.floor, "pwl": spice_pwl}
    return lambda time: np.broadcast_to(eval(text, {"__builtins__": {}}, dict(names, time=time)),  # noqa: S307
                                        time.shape).astype(float)


def waves(lines):
    """{node: wave} of every PULSE or B source behind its resistor."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found, behind = {}, {}
    for card in cards:
        pulse = re.match(r"(?i)^v\S+\s+(\S+)\s+0\s+pulse\((.*)\)$", card)
        behavioural = re.match(r"(?i)^b\S+\s+(\S+)\s+0\s+v\s*=\s*(.*)$", card)
        resistor = re.match(r"(?i)^r\S+\s+(\S+)\s+(\S+)\s+\S+$", card)
        if pulse:
            words = [VDD if word == "{vdd}" else float(word) for word in pulse[2].split()]
            found[pulse[1]] = pulse_wave(words)
        elif behavioural:
            found[behavioural[1]] = b_wave(behavioural[2])
        elif resistor:
            behind[resistor[1]] = resistor[2]
    return {behind[node]: wave for node, wave in found.items()}


TIME = np.arange(0, 2e-9, 0.1e-12)


def test_quadrature_b_sources_give_the_pulse_waves():
    pulses = waves(stimulus.quadrature(NODES, PERIOD, PERIOD, 15e-12, "{vdd}", 100))
    lines = stimulus.quadrature(NODES, PERIOD, PERIOD, 15e-12, "{vdd}", 100, breakpoints=False)
    assert not any("PULSE" in line for line in lines)
    assert [line.split()[0] for line in lines] == ["Bphase0", "Rphase0", "Bphase1", "Rphase1",
                                                   "Bphase2", "Rphase2", "Bphase3", "Rphase3"]
    found = waves(lines)
    assert set(found) == set(NODES)
    for node in NODES:
        assert found[node](TIME) == pytest.approx(pulses[node](TIME), abs=1e-12)
    # divider start: 0, 0, 1, 1 until P0 rises at 250 ps
    assert [found[node](np.array([240e-12]))[0] for node in NODES] == pytest.approx([0, 0, VDD, VDD])
    assert [found[node](np.array([330e-12]))[0] for node in NODES] == pytest.approx([VDD, VDD, 0, 0])


def test_clock_source_known_levels():
    wave = waves(stimulus.clock_source("ck", "ck", 100e-12, 500e-12, 20e-12, "{vdd}", 100))["ck"]
    times = np.array([0, 89e-12, 100e-12, 111e-12, 340e-12, 350e-12, 361e-12, 600e-12])
    assert wave(times) == pytest.approx([0, 0, VDD / 2, VDD, VDD, VDD / 2, 0, VDD / 2])
    high = waves(stimulus.clock_source("ck", "ck", 100e-12, 500e-12, 20e-12, "{vdd}", 100, start_high=True))["ck"]
    assert high(times) == pytest.approx(VDD - wave(times))


@pytest.mark.parametrize("first_edge, edge", [(5e-12, 15e-12), (100e-12, 0.0), (100e-12, 130e-12)])
def test_clock_source_refuses_garbled_settings(first_edge, edge):
    with pytest.raises(ValueError):
        stimulus.clock_source("ck", "ck", first_edge, PERIOD, edge, "{vdd}", 100)


def test_pwl_source_is_the_pwl_wave_and_holds_its_last_level():
    levels = [1, 1, 0, 1, 0, 0, 1]
    text = stimulus.pwl(levels, 1e-9, 5e-10, 15e-12, 0, VDD, invert=True)
    words = [float(word) for word in text[4:-1].replace("+", " ").split()]
    lines = stimulus.pwl_source("data0", "data0", levels, 1e-9, 5e-10, 15e-12, 0, VDD, 100, invert=True)
    assert lines[1] == "Rdata0 data0_source data0 100"
    wave = waves(lines)["data0"]
    time = np.arange(0, 5e-9, 0.25e-12)
    assert wave(time) == pytest.approx(np.interp(time, words[0::2], words[1::2]), abs=1e-12)
    # the last level (inverted 1) holds long after the last change
    assert wave(np.array([50e-9]))[0] == pytest.approx(0.0)


def lane_deck(setting):
    files = {key: Path(f"{key}.sp") for key in ("header", "netlist", "lane", *lane.BLOCKS, "farend")}
    ck2_fall = lane.CK2_FALL + lane.CLOCK_INSERTION
    times = lane.schedule(20, ck2_fall)
    bits = stimulus.prbs7(times["total"])
    return lane.deck_text(files, bits, times, 1, ["v(pada)"], ck2_fall, dict(lane.HAND_CODES), setting=setting)


def pulse_deck(setting):
    setup = SimpleNamespace(header=Path("header.sp"), netlist=Path("netlist.sp"), wire_scale=1)
    bits, _ = model.pulse_pattern()
    return model.data_path_deck(setup, dict(lane.HAND_CODES), bits, setting)


@pytest.mark.parametrize("deck", [lane_deck, pulse_deck])
def test_runs_set_no_breakpoints_and_take_each_setting(deck):
    first, last = deck(simulate.LANE_SETTINGS[0]), deck(simulate.LANE_SETTINGS[-1])
    assert "PULSE(" not in first and "PWL(" not in first
    assert len(re.findall(r"(?m)^B\S+ \S+_source 0 V = ", first)) >= 5
    assert ".options klu method=trap rshunt=1e9 noopiter gminsteps=0" in first
    assert re.search(r"(?m)^\.tran 1e-12 \S+ 0 1.95e-12$", first)
    assert ".options klu method=gear rshunt=1e9" in last
    assert re.search(r"(?m)^\.tran 1e-12 \S+ 0 1e-12$", last)


@pytest.mark.parametrize("deck", [lane_deck, pulse_deck])
def test_every_bench_source_of_the_runs_is_rounded(deck):
    text = deck(simulate.LANE_SETTINGS[0])
    cards = re.sub(r"\n\+ ", " ", text).splitlines()
    sources = [card for card in cards if card.startswith("B")]
    assert sources and all("max(0,min(" in card and "pwl(" not in card for card in sources)


def test_the_serializer_stress_bench_keeps_its_pulse_sources():
    for vdd_first in (False, True):
        text = lane.pulse("ck2", "ck2", 548.75e-12, 500e-12, vdd_first=vdd_first)
        assert text.startswith("Vck2 ck2_source 0 PULSE(")
        # the same wave as the lane's own B source, corners apart
        sharp = waves(text.splitlines())["ck2"]
        smooth = waves(lane.pulse("ck2", "ck2", 548.75e-12, 500e-12, vdd_first=vdd_first,
                                  breakpoints=False).splitlines())["ck2"]
        assert np.max(np.abs(sharp(TIME) - smooth(TIME))) == pytest.approx(VDD * 3 / 120, abs=2e-3)


def test_settings_go_to_source_stepping_first_and_keep_their_fallbacks():
    assert simulate.LANE_SETTINGS[0] == ("klu method=trap rshunt=1e9 noopiter gminsteps=0", 1.95e-12)
    assert simulate.PULSE_SETTINGS[0] == ("method=trap rshunt=1e9 noopiter gminsteps=0", 1.95e-12)
    # the settings before come next, gear at 1 ps last
    assert ("klu method=trap rshunt=1e9", 1.95e-12) in simulate.LANE_SETTINGS[1:]
    assert simulate.PULSE_SETTINGS[1] == ("method=trap rshunt=1e9", 1.95e-12)
    assert simulate.PULSE_SETTINGS[-1] == ("method=gear rshunt=1e9", 1e-12)
    assert simulate.LANE_SETTINGS[-1] == ("klu method=gear rshunt=1e9", 1e-12)


def test_rounded_clock_keeps_its_50_and_10_90_points():
    sharp = waves(stimulus.clock_source("ck", "ck", 100e-12, 500e-12, 15e-12, "{vdd}", 100))["ck"]
    smooth = waves(stimulus.clock_source("ck", "ck", 100e-12, 500e-12, 15e-12, "{vdd}", 100, corner=3e-12))["ck"]
    time = np.arange(0, 2e-9, 0.05e-12)
    # a 3 ps window over a 15 ps ramp moves each corner by 3 / 120 of the swing at most
    assert np.max(np.abs(smooth(time) - sharp(time))) == pytest.approx(VDD * 3 / 120, rel=1e-3)
    checks = np.array([92.5e-12, 94.0e-12, 100e-12, 106e-12, 107.5e-12, 350e-12, 600e-12, 850e-12])
    # 10%, 50% and 90% points as before, corners rounded, flat between
    assert smooth(checks) == pytest.approx([VDD * 0.025, VDD * 0.1, VDD / 2, VDD * 0.9, VDD * 0.975,
                                            VDD / 2, VDD / 2, VDD / 2], abs=1e-9)
    assert smooth(np.array([0.0, 90.9e-12, 300e-12, 365e-12]))[:] == pytest.approx([0, 0, VDD, 0], abs=1e-12)
    # its slope has no step: the largest change between 0.05 ps samples is the ramp's own
    assert np.max(np.abs(np.diff(smooth(time)))) == pytest.approx(VDD * 0.05 / 15, rel=1e-6)
    inverse = waves(stimulus.clock_source("ck", "ck", 100e-12, 500e-12, 15e-12, "{vdd}", 100, start_high=True,
                                          corner=3e-12))["ck"]
    assert inverse(time) == pytest.approx(VDD - smooth(time), abs=1e-12)


def test_rounded_data_steps_at_the_same_points():
    levels = [1, 1, 0, 1, 0, 0, 1]
    sharp = waves(stimulus.pwl_source("d", "d", levels, 1e-9, 5e-10, 15e-12, 0, VDD, 100, invert=True))["d"]
    smooth = waves(stimulus.pwl_source("d", "d", levels, 1e-9, 5e-10, 15e-12, 0, "{vdd}", 100, invert=True,
                                       corner=3e-12))["d"]
    time = np.arange(0, 5e-9, 0.05e-12)
    assert np.max(np.abs(smooth(time) - sharp(time))) == pytest.approx(VDD * 3 / 120, rel=1e-3)
    # inverted levels 0 0 1 0 1 1 0, changing at 1.5, 2, 2.5 and 3.5 ns
    centres = np.array([0.5e-9, 1.5e-9, 1.75e-9, 2e-9, 2.25e-9, 2.5e-9, 3e-9, 3.5e-9, 4.5e-9])
    assert smooth(centres) == pytest.approx([0, VDD / 2, VDD, VDD / 2, 0, VDD / 2, VDD, VDD / 2, 0], abs=1e-9)


@pytest.mark.parametrize("corner, first", [(4e-12, 100e-12), (-1e-12, 100e-12), (3e-12, 8e-12)])
def test_rounded_sources_refuse_garbled_corners(corner, first):
    with pytest.raises(ValueError):
        stimulus.clock_source("ck", "ck", first, PERIOD, 15e-12, "{vdd}", 100, corner=corner)
    with pytest.raises(ValueError):
        stimulus.pwl_source("d", "d", [0, 1], first, PERIOD, 15e-12, 0, "{vdd}", 100, corner=corner)


def test_b_sources_against_their_pulse_and_pwl_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    levels = [0, 1, 1, 0, 1]
    lines = ["b sources against pulse and pwl", ".param vdd=0.7",
             *stimulus.clock_source("ck", "ck", 48.75e-12, 500e-12, 15e-12, "{vdd}", 100, start_high=True),
             "Vref ref_source 0 PULSE({vdd} 0 41.25p 15p 15p 235p 500p)", "Rref ref_source ref 100",
             *stimulus.pwl_source("data", "data", levels, 0.3e-9, 0.5e-9, 15e-12, 0, "{vdd}", 100),
             "Vdref dref_source 0 " + stimulus.pwl(levels, 0.3e-9, 0.5e-9, 15e-12, 0, "{vdd}"),
             "Rdref dref_source dref 100",
             *stimulus.pwl_source("round", "round", levels, 0.3e-9, 0.5e-9, 15e-12, 0, "{vdd}", 100, corner=3e-12),
             "Cck ck 0 2f", "Cref ref 0 2f", "Cdata data 0 2f", "Cdref dref 0 2f", "Cround round 0 2f",
             ".tran 0.25p 2.5n 0 0.25p", ".control", "run",
             "let clock = abs(v(ck) - v(ref))", "let bits = abs(v(data) - v(dref))",
             "meas tran clock_gap max clock", "meas tran data_gap max bits", "meas tran clock_top max v(ck)",
             "meas tran data_end find v(data) at=2.4n",
             "let rounding = abs(v(round) - v(data))", "meas tran round_gap max rounding",
             "meas tran round_end find v(round) at=2.4n",
             ".endc", ".end", ""]
    (tmp_path / "b.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "b.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    names = {"clock_gap", "data_gap", "clock_top", "data_end", "round_gap", "round_end"}
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout))
    assert names <= set(found), result.stdout[-2000:]
    assert float(found["clock_top"]) == pytest.approx(VDD, abs=1e-6)
    assert float(found["data_end"]) == pytest.approx(VDD, abs=1e-6)
    assert float(found["round_end"]) == pytest.approx(VDD, abs=1e-6)
    # the rounded corners lie 3 / 120 of the swing off the sharp ones, and nothing else moves
    assert float(found["round_gap"]) == pytest.approx(VDD * 3 / 120, abs=4e-3)
    # ramp corners fall between time points of either wave, so a few mV at most
    assert float(found["clock_gap"]) < 2e-3
    assert float(found["data_gap"]) < 2e-3
