#!/usr/bin/env python3
"""Self-checking bench of the SystemVerilog logic around the DCC and duty detector models."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive.bench import run_main  # noqa: E402
from pavdrive import logicsim  # noqa: E402
from pavdrive.codes import (BIAS_STEP_MAX, IDLE_BIAS, IDLE_MOD, IDLE_WALK_POST, LOW_FLOOR,  # noqa: E402
                            LOW_MIN_MA, MOD_FULL_MA, MOD_STEP_MAX, POST_MAX, SPLIT_WORST, SWING_MAX_MA,
                            TARGET_MAX, TARGET_MIN, UNITS_PER_MA, WALK_EVALUATION, bias_legs, data_walk,
                            drive_codes, idle_level_ma, largest_bias, leave_walk, longest_walk, low_level_ma,
                            walk_clocks, walk_moves)
from pavdrive.stimulus import prbs7  # noqa: E402

# DCC transfer at typical from a 50% pair (benches/blocks/dcc_transfer.sp, schematic): duty of
# ckp at codes 0, 32 and 63, in %. The table between them is linear, and a bench clock away
# from 50% shifts it by its own error.
DCC_CODE0_PCT = 39.146
DCC_CODE32_PCT = 49.907
DCC_CODE63_PCT = 60.331

# Duty detector at typical (Duty detector document): both sections close to 7.2 ns, ripple,
# decision time at 1 mV; the comparator offset is set by each case.
TAU_NS = 7.2
RIPPLE_MV = 0.0268
DECISION_NS = 0.113
VDD = 0.70
OFFSET_SEED1_MV = -2.305
OFFSET_SEED5_MV = 8.633

# The settling wait covers the filter's 54.8 ns to 1/32 at slow.
SETTLE_WAIT = 64
# reset values of ramp_step (the walk's hold) and ramp_limit
WALK_HOLD = 4
RAMP_LIMIT = 1024
TRAIN_CLOCKS_MAX = 2000
RESIDUAL_MAX_PCT = 0.5
LINE_BITS = 254


class BenchError(Exception):
    pass


def duty_table(bench_duty_pct):
    """Duty fraction of ckp at each code for a bench clock of bench_duty_pct."""
    shift = bench_duty_pct - 50.0
    table = []
    for code in range(64):
        if code <= 32:
            pct = DCC_CODE0_PCT + (DCC_CODE32_PCT - DCC_CODE0_PCT) * code / 32
        else:
            pct = DCC_CODE32_PCT + (DCC_CODE63_PCT - DCC_CODE32_PCT) * (code - 32) / 31
        table.append((pct + shift) / 100)
    return table


def pair(bench_duty_pct, offset_mv):
    return logicsim.PairModel(duty=duty_table(bench_duty_pct), tau1_ns=TAU_NS, tau2_ns=TAU_NS,
                              ripple_mv=RIPPLE_MV, offset_mv=offset_mv, decision_ns=DECISION_NS, vdd=VDD)


class Cases:
    def __init__(self, folder):
        self.folder = folder
        self.results = []
        self.timeout_flagged = None
        self.reset_unknown = None

    def record(self, name, passed, detail):
        self.results.append((name, passed))
        print(f"case {name}: {'pass' if passed else 'MISS'} ({detail})")

    def trained(self, name, bench_duty_pct, offset_i_mv, offset_q_mv, **extra):
        return logicsim.train(self.folder / name, pair(bench_duty_pct, offset_i_mv),
                              pair(bench_duty_pct, offset_q_mv), SETTLE_WAIT, **extra)


def settled_search(table, offset_mv, ripple_mv=RIPPLE_MV, vdd=VDD):
    """Result of one 6-step search on fully settled filters, as the model's comparator decides it."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if not 1000 * vdd * (2 * table[trial] - 1) + ripple_mv / 2 > offset_mv:
            code = trial
    return code


def expected_pair(bench_duty_pct, offset_mv):
    """(straight, swapped, flagged) that the model gives a pair: flagged at a rail or past 16 LSB apart."""
    table = duty_table(bench_duty_pct)
    straight, swapped = settled_search(table, offset_mv), settled_search(table, -offset_mv)
    flagged = abs(straight - swapped) > 16 or {straight, swapped} & {0, 63} != set()
    return straight, swapped, flagged


def describe(result):
    flags = ", ".join(name for name, value in result.timeout.items() if value) or "none"
    return (f"ready {int(result.ready)}, flags {flags}, dcc i {result.codes['dcci']} q {result.codes['dccq']},"
            f" straight {result.straight['i']}/{result.straight['q']}, swapped {result.swapped['i']}/{result.swapped['q']},"
            f" {result.train_cycles} word clocks of training")


def only_flags(result, *names):
    """fault_timeout with exactly the named flags, and not ready."""
    wanted = set(names) | {"fault_timeout"}
    return {name for name, value in result.timeout.items() if value} == wanted and not result.ready


def legs_on(code):
    unary, binary = bias_legs(code)
    return {f"u{index}" for index in range(unary)} | {f"b{bit}" for bit in range(3) if binary >> bit & 1}


def pair_changes(readings):
    """(word clock, mod, bias) where the code pair differs from the reading before."""
    return [(reading["word_clock"], reading["mod"], reading["bias"])
            for before, reading in zip(readings, readings[1:])
            if (reading["mod"], reading["bias"]) != (before["mod"], before["bias"])]


def walk_faults(changes, start, end, post, hold=WALK_HOLD, whole=True):
    """What is wrong with the moves [(word clock, mod, bias)] of a walk from start to end at this
    post code; none for a clean walk. A walk cut short by a fault passes as a part of the rule's."""
    faults = []
    pairs = [(mod, bias) for _, mod, bias in changes]
    expected = walk_moves(start, end, post)
    if pairs != (expected if whole else expected[:len(pairs)]):
        faults.append(f"moves {pairs} where the rule gives {expected}")

    # each move on its own: one code, bounded, bias legs one way, the floor held
    before = tuple(start)
    for clock, mod, bias in changes:
        if mod != before[0] and bias != before[1]:
            faults.append(f"both codes moved at word clock {clock}")
        if abs(mod - before[0]) > MOD_STEP_MAX:
            faults.append(f"modulation moved {before[0]} to {mod} at word clock {clock}")
        added, removed = legs_on(bias) - legs_on(before[1]), legs_on(before[1]) - legs_on(bias)
        if (added and removed) or abs(bias - before[1]) > BIAS_STEP_MAX:
            faults.append(f"bias moved {before[1]} to {bias} at word clock {clock}")
        if (mod, bias) != tuple(end) and low_level_ma(mod, bias, post) < LOW_FLOOR / UNITS_PER_MA:
            faults.append(f"{mod}/{bias} holds {low_level_ma(mod, bias, post):.3f} mA at post {post}")
        before = (mod, bias)

    # the code that raises the low level goes first
    if pairs:
        mod_leads = end[0] > start[0]
        if (pairs[0][0] != start[0]) != mod_leads and (end[1] != start[1] or mod_leads):
            faults.append(f"the first move {start} to {pairs[0]} is the wrong code")

    # word clocks between moves exactly as the rule's hold and turns give them
    clocks = walk_clocks(start, end, post, hold)
    expected_at = [index for index, pair in enumerate(clocks) if pair != (clocks[index - 1] if index else tuple(start))]
    gaps = [after[0] - before[0] for before, after in zip(changes, changes[1:])]
    expected_gaps = [after - before for before, after in zip(expected_at, expected_at[1:])]
    if gaps != expected_gaps[:len(gaps)]:
        faults.append(f"word clocks between moves {gaps} where the rule gives {expected_gaps}")
    if any(gap < hold + WALK_EVALUATION for gap in gaps):
        faults.append(f"two moves {min(gaps)} word clocks apart, under the hold and a turn")
    return faults


def requested_codes(result):
    """(mod, bias, post) that the registers read back at the end of a bring-up."""
    return tuple(result.registers[logicsim.REGISTERS[name]] for name in ("mod", "bias", "post"))


def idle_walk_faults(result):
    """The moves in idle: the rule's walk from the idle pair to the derived pair, and after a fault
    the rule's walk back. A release must leave the codes where they are."""
    mod, bias, post = requested_codes(result)
    hold = result.registers[logicsim.REGISTERS["ramp_step"]]
    walk_post = max(post, IDLE_WALK_POST)
    fault_at = next((clock for clock, state in result.states if state == logicsim.STATES["fault"]), None)
    released_at = result.release["word_clock"] if result.release else None
    idle = [reading for reading in result.ports if released_at is None or reading["word_clock"] < released_at]
    changes = pair_changes(idle)
    faults = []
    if idle[0]["mod"] != IDLE_MOD or idle[0]["bias"] != IDLE_BIAS:
        faults.append(f"reset codes {idle[0]['mod']}/{idle[0]['bias']}")
    # a turn chosen before the fault still makes its move, up to a turn's length after it
    turned_at = None if fault_at is None else fault_at + WALK_EVALUATION - 1
    out = [change for change in changes if turned_at is None or change[0] <= turned_at]
    back = [change for change in changes if turned_at is not None and change[0] > turned_at]
    faults += walk_faults(out, (IDLE_MOD, IDLE_BIAS), (mod, bias), walk_post, hold, whole=fault_at is None)
    if back:
        turned = (out[-1][1], out[-1][2]) if out else (IDLE_MOD, IDLE_BIAS)
        faults += walk_faults(back, turned, (IDLE_MOD, IDLE_BIAS), walk_post, hold, whole=False)
    if result.ready:
        release = result.release
        if release is None or release["mod"] != (mod, mod) or release["bias"] != (bias, bias):
            faults.append(f"release {release}")
    elif result.release is not None:
        faults.append("released with a flag")
    return faults


def idle_text(result, faults):
    mod, bias, _ = requested_codes(result)
    idle = [reading for reading in result.ports if reading["idle"]]
    moves = len(pair_changes(idle))
    text = f"{moves} moves in idle toward {mod}/{bias}"
    if result.release:
        text += (f", released at {result.release['mod'][1]}/{result.release['bias'][1]} from"
                 f" {result.release['mod'][0]}/{result.release['bias'][0]}")
    return text + (f"; walk faults: {'; '.join(faults)}" if faults else "; walk as the rule gives it")


def trained_well(result):
    residuals = [abs(value) for value in result.residual_pct.values()]
    return (result.ready and not result.timeout["fault_timeout"] and result.train_cycles <= TRAIN_CLOCKS_MAX
            and max(residuals) <= RESIDUAL_MAX_PCT and not idle_walk_faults(result))


def residual_text(result):
    return f"residual i {result.residual_pct['i']:+.3f}% q {result.residual_pct['q']:+.3f}%"


def codes_text(result):
    return f"codes (mod, bias, post) {result.codes['mod']}, {result.codes['bias']}, {result.codes['tap']}"


def bring_up_cases(cases):
    # normal bring-up from a 45/55 bench clock, with the offsets of seeds 1 and 5, and its line bits
    result = cases.trained("normal", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, line_bits=LINE_BITS)
    reference = "".join(map(str, prbs7(127 * 4)))
    line = "".join(map(str, result.line_bits))
    prbs_ok = len(line) == LINE_BITS and line in reference
    cases.record("normal_bringup", trained_well(result) and prbs_ok,
                 f"{describe(result)}, {residual_text(result)}, {len(line)} line bits"
                 f" {'follow' if prbs_ok else 'do not follow'} PRBS7; {idle_text(result, idle_walk_faults(result))}")

    # 35/65 bench clock: beyond the DCC's range
    result = cases.trained("clock_35_65", 35.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV)
    flagged = only_flags(result, "dcc_i", "dcc_q")
    cases.timeout_flagged = int(flagged)
    faults = idle_walk_faults(result)
    cases.record("clock_35_65", flagged and not faults, f"{describe(result)}; {idle_text(result, faults)}")

    # comparator offsets of +20 mV and -20 mV on each pair, cancelled by the two searches
    for offset_i, offset_q in ((20.0, -20.0), (-20.0, 20.0)):
        name = f"offset_i{offset_i:+.0f}mv_q{offset_q:+.0f}mv"
        result = cases.trained(name, 45.0, offset_i, offset_q)
        cases.record(name, trained_well(result), f"{describe(result)}, {residual_text(result)}")

    # Bench clocks near the edge of the DCC's range with large offsets. A pair whose search ends at
    # a rail must be flagged, and a pair whose searches both stay inside must train within the limit.
    for clock, offset_i, offset_q in ((39.2, 11.5, 11.5), (38.8, 20.0, -20.0), (38.8, -20.0, 20.0),
                                      (40.0, 20.0, -20.0), (40.0, -20.0, 20.0)):
        name = f"clock_{clock:g}_i{offset_i:+g}mv_q{offset_q:+g}mv".replace(".", "p")
        result = cases.trained(name, clock, offset_i, offset_q)
        expected = {"i": expected_pair(clock, offset_i), "q": expected_pair(clock, offset_q)}
        searches_match = all((result.straight[pair], result.swapped[pair]) == expected[pair][:2] for pair in "iq")
        flags = [f"dcc_{pair}" for pair in "iq" if expected[pair][2]]
        if flags:
            passed = only_flags(result, *flags) and not idle_walk_faults(result)
            verdict = f"model: flag {', '.join(flags)}"
        else:
            passed = trained_well(result)
            verdict = "model: trained"
        model_text = ", ".join(f"{pair} {expected[pair][0]}/{expected[pair][1]}" for pair in "iq")
        cases.record(name, passed and searches_match,
                     f"{verdict} (straight/swapped {model_text}); {describe(result)}, {residual_text(result)}")

    # a stuck comparator flags its own pair
    for level, stuck, flag in ((0, (0, None), "dcc_i"), (1, (None, 1), "dcc_q")):
        name = f"stuck_at_{level}_{flag[-1]}"
        result = cases.trained(name, 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, stuck=stuck)
        cases.record(name, only_flags(result, flag) and not idle_walk_faults(result), describe(result))

    # Each phase's limit under the time that the phase needs. The training limit is shared by the
    # two pairs, so it sets both flags at once; the stuck cases set each alone.
    walk_29 = len(walk_clocks((IDLE_MOD, IDLE_BIAS), (29, 62), IDLE_WALK_POST, WALK_HOLD))
    limits = (("ramp_limit", {"mod": 29, "ramp_limit": 100}, ("ramp",),
               f"walk to 29/62 of {walk_29} word clocks after the code block's pass"),
              ("train_limit", {"train_limit": 500}, ("dcc_i", "dcc_q"), "training of 841 word clocks"),
              ("taps_limit", {"taps_limit": 4}, ("taps",), "tap load held 8 word clocks"))
    for name, registers, flags, need in limits:
        result = cases.trained(name, 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, registers=registers)
        limit = next(value for key, value in registers.items() if key.endswith("limit"))
        faults = idle_walk_faults(result)
        cases.record(name, only_flags(result, *flags) and not faults,
                     f"limit {limit} word clocks against a {need}, expected flags {', '.join(flags)}; "
                     f"{describe(result)}; {idle_text(result, faults)}")

    # a long walk at the longest hold against the reset limits: ramp step 15 to bias 63
    result = cases.trained("ramp_step_15", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"ramp_step": 15, "target": 567, "mod": 17})
    limit = result.registers[logicsim.REGISTERS["ramp_limit"]]
    cases.record("ramp_step_15", trained_well(result) and result.codes["bias"] == 63 and limit == RAMP_LIMIT,
                 f"ramp step 15, target 567, mod request 17: bias {result.codes['bias']} against the reset"
                 f" ramp_limit of {limit}; {describe(result)}")

    # An override written while det_clk is high ends the training with det_clk and det_swap low,
    # and status bit 7 stays set after the override is cleared in ready.
    result = cases.trained("override_in_training", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"dcc_i": 40, "dcc_q": 24},
                           late_writes=[("train", 135, "control", 7), ("ready", 5, "control", 3)])
    written = result.late_writes[0] if result.late_writes else {}
    passed = (written.get("det_clk") is True and result.ready and not result.detector["clk"]
              and not result.detector["swap"] and result.detector["written"]
              and (result.codes["dcci"], result.codes["dccq"]) == (40, 24)
              and result.registers[logicsim.REGISTERS["control"]] == 3)
    cases.record("override_in_training", passed,
                 f"override written with det_clk {int(bool(written.get('det_clk')))} and det_swap"
                 f" {int(bool(written.get('det_swap')))}, cleared in ready: det_clk {int(result.detector['clk'])},"
                 f" det_swap {int(result.detector['swap'])}, status bit 7 {int(result.detector['written'])},"
                 f" dcc i {result.codes['dcci']} q {result.codes['dccq']}; {describe(result)}")

    # The largest bias code that the clamp gives. In idle every segment sits on pad A, so the laser
    # carries bias + mod (1 + split) / 2, and the walk may put it at most one unary leg over the
    # idle pair's level.
    bias, (target, mod, post) = largest_bias()
    result = cases.trained("idle_largest_bias", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"target": target, "mod": mod, "post": post})
    wanted = drive_codes(target, mod, post)[1:]
    got = (result.codes["mod"], result.codes["bias"], result.codes["tap"])
    faults = idle_walk_faults(result)
    idle_pairs = [(reading["mod"], reading["bias"]) for reading in result.ports if reading["idle"]]
    excess = max(idle_level_ma(*pair) for pair in idle_pairs) - idle_level_ma(IDLE_MOD, IDLE_BIAS)
    leg = idle_level_ma(0, 8)
    cases.record("idle_largest_bias", trained_well(result) and got == wanted and result.codes["bias"] == bias
                 and excess <= leg + 1e-9,
                 f"target {target}, mod request {mod}, post {post}: bias code {bias} expected, {codes_text(result)};"
                 f" the idle level at most {excess:.3f} mA over the idle pair's (one leg {leg:.3f} mA);"
                 f" {idle_text(result, faults)}")

    # A write that changes the codes, late in the training and early in the tap load. The
    # training write lands 6 word clocks before the training ends, where a code block that only
    # finished the pass in progress would leave the tap load past its limit.
    for name, state, delay, write in (("write_in_training", "train", 835, ("mod", 40)),
                                      ("write_in_taps", "taps", 2, ("post", 0))):
        requests = {"target": 693, "mod": 63, "post": 3} | {write[0]: write[1]}
        wanted = drive_codes(requests["target"], requests["mod"], requests["post"])[1:]
        result = cases.trained(name, 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, late_writes=[(state, delay, *write)])
        got = (result.codes["mod"], result.codes["bias"], result.codes["tap"])
        landed = [entry["state"] for entry in result.late_writes] == [logicsim.STATES[state]]
        passed = trained_well(result) and got == wanted and landed
        cases.record(name, passed,
                     f"{write[0]} {write[1]} written {delay} word clocks into {state}"
                     f" ({'landed there' if landed else 'did not land there'}), expected (mod, bias, post) {wanted};"
                     f" {describe(result)}, {codes_text(result)}; {idle_text(result, idle_walk_faults(result))}")


# word clocks watched after a write in data: the code block's pass and the longest walk at the
# reset hold, with room
DATA_WINDOW = 300


def watched(folder, setup, steps):
    """Port readings of each watch window, with its word clocks counted from 0: the setup commands,
    then for each (writes, clocks) of steps the writes as (address, value) and a watch."""
    commands = list(setup)
    for writes, clocks in steps:
        commands += [("w", *write) for write in writes] + [("watch", clocks)]
    readings = [reading for reading in logicsim.run_registers(folder, commands) if isinstance(reading, dict)]
    windows, first = [], 0
    for _, clocks in steps:
        windows.append([dict(reading, word_clock=index) for index, reading in enumerate(readings[first:first + clocks])])
        first += clocks
    return windows


def port_states(window):
    """(mod, bias, post) after each change, the window's first reading first."""
    states = []
    for reading in window:
        state = (reading["mod"], reading["bias"], reading["tap"])
        if not states or states[-1] != state:
            states.append(state)
    return states


def data_walk_faults(window, start, end):
    """What is wrong with a walk with data on from start to end as (mod, bias, post): every reading in
    data, the states of the rule's walk with the post code rising first or falling last, the moves
    and their word clocks as the rule gives them."""
    faults = [f"tx_idle {reading['idle']} or ready {reading['ready']} at word clock {reading['word_clock']}"
              for reading in window if reading["idle"] or not reading["ready"]][:1]
    states = port_states(window)
    expected = [tuple(start)] + data_walk(start, end)
    if states != expected:
        faults.append(f"states {states} where the rule gives {expected}")
    walk_post = max(start[2], end[2])
    faults += walk_faults(pair_changes(window), start[:2], end[:2], walk_post)
    return faults


def leave_faults(window, start):
    """What is wrong with a return to idle from data at start (mod, bias, post): the rule's walk with
    data on, tx_idle rising only at the idle pair with no code moving, then post code 0."""
    faults = []
    data = [reading for reading in window if not reading["idle"]]
    idle = [reading for reading in window if reading["idle"]]
    if not data or not idle or data[-1]["word_clock"] > idle[0]["word_clock"]:
        return [f"tx_idle did not rise once after the walk ({len(data)} word clocks in data, {len(idle)} idle)"]
    states = port_states(data)
    expected = [tuple(start)] + leave_walk(start)
    if states != expected:
        faults.append(f"states in data {states} where the rule gives {expected}")
    walk_post = max(start[2], IDLE_WALK_POST)
    faults += walk_faults(pair_changes(data), start[:2], (IDLE_MOD, IDLE_BIAS), walk_post)
    rise = idle[0]
    if (data[-1]["mod"], data[-1]["bias"], rise["mod"], rise["bias"]) != (IDLE_MOD, IDLE_BIAS, IDLE_MOD, IDLE_BIAS):
        faults.append(f"tx_idle rose with the codes at {rise['mod']}/{rise['bias']}")
    if port_states(idle)[-1] != (IDLE_MOD, IDLE_BIAS, 0) or any(reading["ready"] for reading in idle):
        faults.append(f"idle ends at {port_states(idle)[-1]}")
    return faults


def walk_cases(cases):
    # the bring-up walk from the idle pair to 29/62 at post code 3, every move checked
    result = cases.trained("walk_bringup", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, registers={"mod": 29})
    faults = idle_walk_faults(result)
    cases.record("walk_bringup", trained_well(result) and (result.codes["mod"], result.codes["bias"]) == (29, 62),
                 f"mod request 29: {codes_text(result)}; {idle_text(result, faults)}")

    # The longest walk of any register value, at the longest hold, within the reset ramp limit. The
    # ramp's word clocks include the code block's pass after the register writes.
    clocks, (target, request, post) = longest_walk(15)
    result = cases.trained("longest_walk", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"target": target, "mod": request, "post": post, "ramp_step": 15})
    entered = dict((state, clock) for clock, state in reversed(result.states))
    ramp = entered.get(logicsim.STATES["train"], 0) - entered.get(logicsim.STATES["ramp"], 0)
    limit = result.registers[logicsim.REGISTERS["ramp_limit"]]
    faults = idle_walk_faults(result)
    cases.record("longest_walk", trained_well(result) and 0 < ramp < limit == RAMP_LIMIT,
                 f"target {target}, mod request {request}, post {post}, ramp step 15: a walk of {clocks} word"
                 f" clocks, the ramp {ramp} word clocks against ramp_limit {limit}; {codes_text(result)};"
                 f" {idle_text(result, faults)}")

    # Register writes with data on: to 29/62 and back, then post 0 and back to post 3. A falling
    # post code goes last and a rising one first.
    writes = [([(3, 29)], (693, 29, 3)), ([(3, 63)], (693, 63, 3)), ([(4, 0)], (693, 63, 0)),
              ([(4, 3)], (693, 63, 3))]
    windows = watched(cases.folder / "walk_in_data", [("w", 0, 5), ("wait", 40)],
                      [(write, DATA_WINDOW) for write, _ in writes])
    codes = [drive_codes(693, 63, 3)[1:]] + [drive_codes(*request)[1:] for _, request in writes]
    for window, start, end in zip(windows, codes, codes[1:]):
        faults = data_walk_faults(window, start, end)
        moves = len(pair_changes(window))
        cases.record(f"walk_in_data_{start[0]}_{start[1]}_{start[2]}_to_{end[0]}_{end[1]}_{end[2]}", not faults,
                     f"{moves} moves with data on from {start} to {end} as (mod, bias, post)"
                     + (f"; walk faults: {'; '.join(faults)}" if faults else "; as the rule gives them"))

    # Across the bias carries 31/32 and 7/8, both ways, with data on: target 683 and 684 at mod 45,
    # 671 and 672 at mod 57.
    writes = [([(3, 45), (2, 683)], (683, 45, 3)), ([(2, 684)], (684, 45, 3)), ([(2, 683)], (683, 45, 3)),
              ([(3, 57), (2, 671)], (671, 57, 3)), ([(2, 672)], (672, 57, 3)), ([(2, 671)], (671, 57, 3))]
    windows = watched(cases.folder / "walk_carries", [("w", 0, 5), ("wait", 40)],
                      [(write, DATA_WINDOW) for write, _ in writes])
    codes = [drive_codes(693, 63, 3)[1:]] + [drive_codes(*request)[1:] for _, request in writes]
    for index in (1, 2, 4, 5):
        window, start, end = windows[index], codes[index], codes[index + 1]
        faults = data_walk_faults(window, start, end)
        biases = [start[1]] + [bias for _, _, bias in pair_changes(window)]
        cases.record(f"walk_bias_{start[1]}_to_{end[1]}", not faults,
                     f"mod {start[0]}: bias {' to '.join(map(str, biases))} with data on"
                     + (f"; walk faults: {'; '.join(faults)}" if faults else "; as the rule gives it"))

    # Returns to idle from data: at post 3 from 29/62, and at post 0 from 51/22, where the post code
    # goes to 3 first because the idle pair misses the floor at post 0 to 2.
    for name, writes in (("leave_29_62_3", [(3, 29)]), ("leave_51_22_0", [(4, 0)])):
        windows = watched(cases.folder / name, [("w", 0, 5), ("wait", 40)] + [("w", *write) for write in writes]
                          + [("wait", DATA_WINDOW)], [([(0, 4)], DATA_WINDOW)])
        start = port_states(windows[0])[0]
        faults = leave_faults(windows[0], start)
        idle_at = next((reading["word_clock"] for reading in windows[0] if reading["idle"]), None)
        cases.record(name, not faults,
                     f"enable low from {start} as (mod, bias, post): {len(pair_changes(windows[0]))} moves,"
                     f" tx_idle up {idle_at} word clocks after the write"
                     + (f"; walk faults: {'; '.join(faults)}" if faults else "; as the rule gives them"))


def register_cases(cases):
    # a modulation code past the clamp at post code 0, then one past the field
    commands = [("w", 4, 0), ("w", 3, 63), ("wait", 100), ("r", 3), ("r", 12),
                ("w", 3, 100), ("wait", 100), ("r", 3)]
    reads = [value for _, value in logicsim.run_registers(cases.folder / "mod_clamp", commands)]
    expected = [drive_codes(693, 63, 0)[1], drive_codes(693, 63, 0)[2], drive_codes(693, 63, 0)[1]]
    cases.record("mod_clamp", reads == expected,
                 f"mod 63 and 100 at post 0 read back {reads[0]} and {reads[2]} with bias {reads[1]},"
                 f" expected {expected[0]} with bias {expected[1]}")

    # 2 mA target with 4 mA of modulation, then 4.5 mA with full modulation, both at post 0
    commands = [("w", 4, 0), ("w", 2, 252), ("w", 3, 23), ("wait", 100), ("r", 2), ("r", 3), ("r", 12),
                ("w", 2, 567), ("w", 3, 63), ("wait", 100), ("r", 2), ("r", 3), ("r", 12)]
    reads = [value for _, value in logicsim.run_registers(cases.folder / "low_level_clamp", commands)]
    expected = list(drive_codes(252, 23, 0)[:3]) + list(drive_codes(567, 63, 0)[:3])
    lows = [low_level_ma(reads[1], reads[2], 0), low_level_ma(reads[4], reads[5], 0)]
    unclamped = [low_level_ma(23, 0, 0), low_level_ma(63, 0, 0)]
    passed = reads == expected and min(lows) >= LOW_MIN_MA and max(unclamped) < LOW_MIN_MA
    cases.record("low_level_clamp", passed,
                 f"target 252 mod 23 read back target {reads[0]} mod {reads[1]} bias {reads[2]},"
                 f" target 567 mod 63 read back mod {reads[4]} bias {reads[5]}; nominal low levels"
                 f" {lows[0]:.3f} and {lows[1]:.3f} mA at the worst split, {unclamped[0]:.3f} and"
                 f" {unclamped[1]:.3f} mA unclamped")

    # The same writes one at a time with data running, the ports read on every word clock. Each
    # change of the codes must be the walk that the rule gives, and every state on the ports must
    # keep the nominal low level and the swing at its own post code.
    requests = ((693, 63, 3), (693, 63, 0), (252, 63, 0), (252, 20, 0))
    windows = watched(cases.folder / "clamp_in_data", [("w", 0, 5), ("wait", 40)],
                      [([(4, 0)], DATA_WINDOW), ([(2, 252)], DATA_WINDOW), ([(3, 20)], DATA_WINDOW)])
    codes = [drive_codes(*request)[1:] for request in requests]
    faults, states = [], [codes[0]]
    for window, start, end in zip(windows, codes, codes[1:]):
        faults += data_walk_faults(window, start, end)
        states += port_states(window)[1:]
    lows = [low_level_ma(*state) for state in states]
    swings = [state[0] * MOD_FULL_MA / 63 * SPLIT_WORST * (1 - state[2] / 16) for state in states]
    passed = not faults and min(lows) >= LOW_MIN_MA and max(swings) <= SWING_MAX_MA
    cases.record("clamp_in_data", passed,
                 f"{len(states)} code states in data over the writes, from {states[0]} through"
                 f" {', '.join(map(str, codes[1:]))} as (mod, bias, post); lowest nominal low level"
                 f" {min(lows):.3f} mA, largest swing {max(swings):.3f} mA"
                 + (f"; walk faults: {'; '.join(faults)}" if faults else "; every change as the rule gives it"))

    # every register: reset values, writes, clamps of the wait and the ramp step, read-only ones
    writes = {0: 6, 2: 650, 4: 12, 5: 17, 6: 45, 7: 1, 8: 0, 9: 1234, 10: 1777, 11: 99}
    expected = {0: 6, 2: 650, 4: 10, 5: 17, 6: 45, 7: 4, 8: 1, 9: 1234, 10: 1777, 11: 99}
    resets = {0: 2, 1: 0x40, 2: 693, 3: 63, 4: 3, 5: 32, 6: 32, 7: 64, 8: 4, 9: 1024, 10: 2000, 11: 64,
              12: 0, 13: 0, 14: 0, 15: 0}
    commands = [("r", address) for address in range(16)]
    commands += [("w", address, value) for address, value in writes.items()] + [("wait", 100)]
    commands += [("r", address) for address in writes] + [("w", 7, 300), ("r", 7), ("w", 1, 0xffff), ("r", 1)]
    reads = [value for _, value in logicsim.run_registers(cases.folder / "registers", commands)]
    got_resets = dict(zip(range(16), reads[:16]))
    got_writes = dict(zip(writes, reads[16:16 + len(writes)]))
    wait_high, status = reads[-2], reads[-1]
    wrong = [f"reset {a}: {got_resets[a]}" for a in resets if got_resets[a] != resets[a]]
    wrong += [f"write {a}: {got_writes[a]}" for a in expected if got_writes[a] != expected[a]]
    if wait_high != 255:
        wrong.append(f"settle wait 300 read {wait_high}")
    # the status register is read-only; control 6 wrote the override, so bit 7 shows written codes
    if status != 0xc0:
        wrong.append(f"status after a write {status:#x}")
    cases.record("registers", not wrong,
                 f"{len(resets)} reset values, {len(writes) + 2} writes read back" + (f"; wrong: {', '.join(wrong)}" if wrong else ""))


def reset_case(cases):
    folder = cases.folder / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    sources = [*map(str, logicsim.RTL), str(ROOT / "benches" / "logic" / "tb_reset.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "logic"), "-s", "tb_reset", "-o", str(binary), *sources],
                          capture_output=True, text=True, cwd=folder)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise BenchError(f"iverilog failed on the reset test, see {folder / 'compile.log'}")
    text = logicsim.run_bench(folder, binary)
    unknown = re.search(r"(?m)^reset_unknown_outputs (\d+)$", text)
    data = re.findall(r"(?m)^user_data (\w+) errors (\d+) bits (\d+)$", text)
    ready = re.findall(r"(?m)^bring_up (\w+) ready ([01])$", text)
    if not unknown or len(data) != 2 or len(ready) != 2:
        raise BenchError(f"the reset test's log lacks its results, see {folder / 'run.log'}")
    cases.reset_unknown = int(unknown.group(1))
    immediate = "reset_not_immediate" not in text
    cases.record("reset", cases.reset_unknown == 0 and immediate,
                 f"{cases.reset_unknown} outputs unknown from the first reset on; an asynchronous reset"
                 f" {'clears' if immediate else 'does not clear'} the outputs at once")
    for edge, errors, bits in data:
        edge_ready = dict(ready)[edge] == "1"
        cases.record(f"user_data_{edge}", edge_ready and int(errors) == 0 and int(bits) > 0,
                     f"reset released on a {edge} clk_ser edge, ready {int(edge_ready)}, {bits} user bits"
                     f" launched from clk_word, {errors} wrong")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outdir", type=Path, help="run folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()
    folder = args.outdir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"run folder {folder}; model figures typed in from the DCC transfer and the duty detector at typical")

    cases = Cases(folder)
    bring_up_cases(cases)
    walk_cases(cases)
    register_cases(cases)
    reset_case(cases)

    if cases.timeout_flagged is None or cases.reset_unknown is None:
        raise BenchError("a case that sets a figure did not run")
    failures = sum(1 for _, passed in cases.results if not passed)
    misses = [name for name, passed in cases.results if not passed]
    if misses:
        print(f"information: missed cases: {', '.join(misses)}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases.results)}")
    print(f"timeout_flagged = {cases.timeout_flagged}")
    print(f"reset_unknown_outputs = {cases.reset_unknown}")


if __name__ == "__main__":
    run_main(main, "logic bench")
