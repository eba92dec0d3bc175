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

from pavdrive import logicsim  # noqa: E402
from pavdrive.codes import (LOW_MIN_MA, MOD_FULL_MA, SPLIT_WORST, SWING_MAX_MA, drive_codes,  # noqa: E402
                            largest_bias, low_level_ma)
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


def idle_clean(result):
    """Bias DAC at zero and modulation at full code in every idle word clock, and both stepping on
    the release when there is one."""
    clean = result.idle["clocks"] > 0 and result.idle["bias_not_zero"] == 0 and result.idle["mod_not_full"] == 0
    if result.ready:
        release = result.release
        clean = clean and release is not None and release["mod"] == (63, result.codes["mod"]) \
            and release["bias"] == (0, result.codes["bias"])
    else:
        clean = clean and result.release is None
    return clean


def idle_text(result):
    text = (f"{result.idle['clocks']} idle word clocks, bias not zero in {result.idle['bias_not_zero']},"
            f" modulation not full in {result.idle['mod_not_full']}")
    if result.release:
        text += (f"; at the release mod {result.release['mod'][0]} to {result.release['mod'][1]} and bias"
                 f" {result.release['bias'][0]} to {result.release['bias'][1]} on one word clock")
    return text


def trained_well(result):
    residuals = [abs(value) for value in result.residual_pct.values()]
    return (result.ready and not result.timeout["fault_timeout"] and result.train_cycles <= TRAIN_CLOCKS_MAX
            and max(residuals) <= RESIDUAL_MAX_PCT and idle_clean(result))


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
                 f" {'follow' if prbs_ok else 'do not follow'} PRBS7; {idle_text(result)}")

    # 35/65 bench clock: beyond the DCC's range
    result = cases.trained("clock_35_65", 35.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV)
    flagged = only_flags(result, "dcc_i", "dcc_q")
    cases.timeout_flagged = int(flagged)
    cases.record("clock_35_65", flagged and idle_clean(result), f"{describe(result)}; {idle_text(result)}")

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
            passed = only_flags(result, *flags) and idle_clean(result)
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
        cases.record(name, only_flags(result, flag) and idle_clean(result), describe(result))

    # Each phase's limit under the time that the phase needs. The training limit is shared by the
    # two pairs, so it sets both flags at once; the stuck cases set each alone.
    limits = (("ramp_limit", {"mod": 29, "ramp_limit": 100}, ("ramp",), "ramp of 62 bias codes at 4 word clocks a step"),
              ("train_limit", {"train_limit": 500}, ("dcc_i", "dcc_q"), "training of 841 word clocks"),
              ("taps_limit", {"taps_limit": 4}, ("taps",), "tap load held 8 word clocks"))
    for name, registers, flags, need in limits:
        result = cases.trained(name, 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV, registers=registers)
        limit = next(value for key, value in registers.items() if key.endswith("limit"))
        cases.record(name, only_flags(result, *flags) and idle_clean(result),
                     f"limit {limit} word clocks against a {need}, expected flags {', '.join(flags)}; "
                     f"{describe(result)}; {idle_text(result)}")

    # the longest bias ramp of any register value against the reset limits: ramp step 15 to bias 63
    result = cases.trained("ramp_step_15", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"ramp_step": 15, "target": 567, "mod": 17})
    limit = result.registers[logicsim.REGISTERS["ramp_limit"]]
    cases.record("ramp_step_15", trained_well(result) and result.codes["bias"] == 63 and limit == 1024,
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

    # the largest bias code that the clamp gives: zero on the DAC in every idle clock
    bias, (target, mod, post) = largest_bias()
    result = cases.trained("idle_largest_bias", 45.0, OFFSET_SEED1_MV, OFFSET_SEED5_MV,
                           registers={"target": target, "mod": mod, "post": post})
    wanted = drive_codes(target, mod, post)[1:]
    got = (result.codes["mod"], result.codes["bias"], result.codes["tap"])
    cases.record("idle_largest_bias", trained_well(result) and got == wanted and result.codes["bias"] == bias,
                 f"target {target}, mod request {mod}, post {post}: bias code {bias} expected, {codes_text(result)};"
                 f" {idle_text(result)}")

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
                     f" {describe(result)}, {codes_text(result)}; {idle_text(result)}")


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

    # the same writes one at a time with data running, the ports read on every word clock
    commands = [("w", 0, 5), ("wait", 40), ("w", 4, 0), ("watch", 100), ("w", 2, 252), ("watch", 100),
                ("w", 3, 20), ("watch", 100)]
    ports = [reading for reading in logicsim.run_registers(cases.folder / "clamp_in_data", commands)
             if isinstance(reading, dict)]
    running = [reading for reading in ports if reading["ready"] and not reading["idle"]]
    states = []
    for reading in running:
        state = (reading["mod"], reading["bias"], reading["tap"])
        if not states or states[-1] != state:
            states.append(state)
    lows = [low_level_ma(*state) for state in states]
    swings = [state[0] * MOD_FULL_MA / 63 * SPLIT_WORST * (1 - state[2] / 16) for state in states]
    # a code that moved a clock before the others would show as a state of its own
    expected = [drive_codes(*request)[1:] for request in ((693, 63, 3), (693, 63, 0), (252, 63, 0), (252, 20, 0))]
    passed = (len(running) == len(ports) == 300 and states == expected
              and min(lows) >= LOW_MIN_MA and max(swings) <= SWING_MAX_MA)
    cases.record("clamp_in_data", passed,
                 f"codes (mod, bias, post) in data after each write: {', '.join(map(str, states))};"
                 f" lowest nominal low level {min(lows):.3f} mA, largest swing {max(swings):.3f} mA")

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
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(binary), *sources],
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
    try:
        main()
    except Exception as error:  # every failure must end the bench with a non-zero status
        message = f"logic bench failed: {type(error).__name__}: {error}".replace("=", " is ")
        print(message, file=sys.stderr)
        sys.exit(1)
