"""The bias step bench's code sources and the reading of its transfer run."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import bias_step  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402


def transfer_log(codes=range(64), lsb=47.6e-6, pads=(0.35, 1.35)):
    lines = ["Circuit: pavdrive bias DAC transfer"]
    for code in codes:
        current = 2e-6 + lsb * code
        lines.append(f"code {code} a {current:e} b {current * 0.999:e} vdd {1e-3 + current:e} iref 3.25e-01")
    lines += [f"pads {volts} a {2.9e-3 + volts * 1e-4:e}" for volts in pads]
    return "\n".join(lines) + "\n"


def test_code_pwl_ramps_each_change_over_the_code_edge():
    text = bias_step.code_pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (4.5e-9, 0)], 0.7)
    assert text == "PWL(0 0 9.75e-10 0 1.025e-09 0.7 4.475e-09 0.7 4.525e-09 0)"


def test_code_sources_split_the_code_into_bits():
    lines = bias_step.code_sources("bias", [(0.0, 13), (1e-9, 32)], 0.7)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vcode_bias0"].endswith("PWL(0 0.7 9.75e-10 0.7 1.025e-09 0)")
    assert sources["Vcode_bias1"].endswith("PWL(0 0)")
    assert sources["Vcode_bias5"].endswith("PWL(0 0 9.75e-10 0 1.025e-09 0.7)")
    assert sum(line.startswith("Rcode_bias") for line in lines) == 6


def test_transfer_log_is_read_in_code_order():
    table, edges = bias_step.read_transfer(transfer_log())
    assert table.shape == (64, 4)
    assert table[63, 0] == pytest.approx(2e-6 + 63 * 47.6e-6)
    assert table[10, 1] == pytest.approx((2e-6 + 10 * 47.6e-6) * 0.999)
    assert edges == pytest.approx({0.35: 2.935e-3, 1.35: 3.035e-3})


def test_a_transfer_log_with_a_missing_code_fails():
    with pytest.raises(BenchError):
        bias_step.read_transfer(transfer_log(codes=[code for code in range(64) if code != 40]))


def test_a_transfer_log_without_a_pad_edge_fails():
    with pytest.raises(BenchError):
        bias_step.read_transfer(transfer_log(pads=(0.35,)))


def test_a_transfer_log_with_a_garbled_value_fails():
    with pytest.raises(BenchError):
        bias_step.read_transfer(transfer_log().replace("vdd 1.", "vdd garbage1.", 1))
    with pytest.raises(BenchError):
        bias_step.read_transfer(transfer_log().replace("code 7 a 3", "code 7 a nan3", 1))
    with pytest.raises(BenchError):
        bias_step.read_transfer(transfer_log().replace("pads 1.35 a 3", "pads 1.35 a -nan", 1))


def test_code_pairs_are_read_in_order():
    assert bias_step.pairs("13,32/0,62") == ((13, 32), (0, 62))
    assert bias_step.pairs("32,13") == ((32, 13),)


def test_garbled_code_pairs_fail():
    for text in ("13", "13,32,40", "13,64", "13,13", "a,b", "13,32/"):
        with pytest.raises(Exception):
            bias_step.pairs(text)


def test_logic_steps_are_the_release_and_a_register_write_at_the_default_target():
    steps = bias_step.logic_steps()
    idle, clamp, top = bias_step.State(1, 63, 0), bias_step.State(0, 63, 0), bias_step.State(0, 29, 62)
    assert steps == [("release_29_62", idle, top), ("write_63_0_29_62", clamp, top)]
    # at post code 0 the clamp lowers the modulation code and raises the bias
    assert bias_step.logic_steps(post_code=0)[1][1] == bias_step.State(0, 51, 22)


def test_step_cases_keep_the_bias_pairs_at_full_modulation_and_name_each_direction():
    cases = bias_step.step_cases(((0, 62),), "all")
    assert [names for names, _, _, _ in cases] == [("step_0_62", "step_62_0"), ("release_29_62", "idle_from_29_62"),
                                                   ("write_63_0_29_62", "write_63_0_29_62_back")]
    assert cases[0][1:] == (bias_step.State(0, 63, 0), bias_step.State(0, 63, 62), "bias")
    # the logic's own steps take the longer window
    assert [kind for _, _, _, kind in cases] == ["bias", "logic", "logic"]
    assert len(bias_step.step_cases(((0, 62),), "bias")) == 1
    assert [names[0] for names, _, _, _ in bias_step.step_cases(((0, 62),), "logic")] == ["release_29_62",
                                                                                           "write_63_0_29_62"]


def test_idle_pin_follows_the_states_with_the_code_edge():
    events = [(0.0, bias_step.State(1, 63, 0)), (1e-9, bias_step.State(0, 29, 62)), (4.5e-9, bias_step.State(1, 63, 0))]
    assert bias_step.idle_pwl(events, 0.7) == "PWL(0 0.7 9.75e-10 0.7 1.025e-09 0 4.475e-09 0 4.525e-09 0.7)"


def test_modulation_current_is_checked_against_its_own_code():
    samples = np.full(10, 29 / 63 * 11e-3)
    bias_step.check_modulation("test", bias_step.State(0, 29, 62), samples)
    # idle forces the full code whatever the pins say
    bias_step.check_modulation("test", bias_step.State(1, 63, 0), samples * 63 / 29)
    for wrong in (samples / 2, samples * 2):
        with pytest.raises(BenchError):
            bias_step.check_modulation("test", bias_step.State(0, 29, 62), wrong)
    with pytest.raises(BenchError):
        bias_step.check_modulation("test", bias_step.State(1, 29, 62), samples)


def test_step_deck_drives_idle_and_both_codes_from_the_states(tmp_path):
    from pavdrive.simulate import Setup
    setup = Setup("typical", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 2.9, 25, 0.7, "TT")
    events = [(0.0, bias_step.State(1, 63, 0)), (1e-9, bias_step.State(0, 29, 62))]
    lines = bias_step.step_deck(setup, events, 8e-9, ["v(pada)"], "klu").splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vidle"].endswith("PWL(0 0.7 9.75e-10 0.7 1.025e-09 0)")
    # 63 to 29 clears bits 1 and 5, 0 to 62 sets bits 1 to 5
    assert sources["Vcode_mod1"].endswith("PWL(0 0.7 9.75e-10 0.7 1.025e-09 0)")
    assert sources["Vcode_mod0"].endswith("PWL(0 0.7)")
    assert sources["Vcode_bias0"].endswith("PWL(0 0)")
    assert sources["Vcode_bias5"].endswith("PWL(0 0 9.75e-10 0 1.025e-09 0.7)")
    assert "Ridle idle_source idle 1000" in lines


def step_waves(mod_tau):
    time = np.linspace(0.0, 8e-9, 8001)
    after = np.clip(time - 1e-9, 0.0, None)
    stepped = time >= 1e-9
    flat = np.zeros_like(time)
    # 11 mA held before and 10 mA after; the step run undershoots the new level by 0.2 mA
    modulation = np.where(stepped, 10e-3 - 0.2e-3 * np.exp(-after / mod_tau), 11e-3)
    laser = np.where(stepped, 5e-3 + 2e-3 * np.exp(-after / 0.5e-9), 7e-3)
    run = {"time": time, "modulation": modulation, "laser": laser, "iref": flat, "vtail": flat}
    first = {"time": time, "modulation": flat + 11e-3, "laser": flat + 7e-3, "iref": flat, "vtail": flat}
    second = {"time": time, "modulation": flat + 10e-3, "laser": flat + 5e-3, "iref": flat, "vtail": flat}
    return {"step": run, "first": first, "second": second}


def test_step_figures_known_answer():
    figures, unsettled = bias_step.step_figures(step_waves(1e-9), 1e-9, 4.5e-9, "first", "second")
    assert unsettled == []
    # below the range of the held runs, back within 55 uA after ln(200/55) ns plus half a UI of averaging
    assert figures["mod_excursion_ua"] == pytest.approx(-200, abs=10)
    assert figures["mod_recovery_ns"] == pytest.approx(1.29 + 0.03, abs=0.05)
    # the laser settles to 1/32 of its 2 mA step after 0.5 ns times ln(32)
    assert figures["laser_settle_ns"] == pytest.approx(1.73 + 0.03, abs=0.05)
    assert figures["laser_excursion_ua"] == pytest.approx(0, abs=1)
    assert figures["mod_held_ma"] == pytest.approx((11.0, 10.0))
    assert figures["laser_step_ma"] == pytest.approx(2.0)


def test_a_step_still_outside_its_band_gets_no_settling_time():
    figures, unsettled = bias_step.step_figures(step_waves(10e-9), 1e-9, 4.5e-9, "first", "second")
    assert [name for name, _ in unsettled] == ["mod_recovery_ns"]
    assert "mod_recovery_ns" not in figures
    assert figures["mod_excursion_ua"] == pytest.approx(-200, abs=10)
    assert "laser_settle_ns" in figures
