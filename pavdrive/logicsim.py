"""Bring-up of the SystemVerilog logic in Icarus, around the duty models or a table of decisions."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "model" / "dcc.sv", ROOT / "model" / "duty_detector.sv"]
BENCH = [ROOT / "benches" / "logic" / "decision_table.sv", ROOT / "benches" / "logic" / "tb_bringup.sv"]

REGISTERS = {
    "control": 0, "status": 1, "target": 2, "mod": 3, "post": 4, "dcc_i": 5, "dcc_q": 6,
    "settle_wait": 7, "ramp_step": 8, "ramp_limit": 9, "train_limit": 10, "taps_limit": 11,
    "bias": 12, "result_i": 13, "result_q": 14, "train_cycles": 15,
}
STATUS_FLAGS = {"ramp": 2, "dcc_i": 3, "dcc_q": 4, "taps": 5}
# status bit 7: the DCC codes in use were written, not trained
DCC_WRITTEN_BIT = 7
STATES = {"off": 0, "ramp": 1, "train": 2, "taps": 3, "ready": 4, "fault": 5, "leave": 6}
SETTLE_RANGE = range(4, 256)
MAX_WORD_CLOCKS = 10000
SER_PERIOD_NS = 0.5


class LogicSimError(Exception):
    pass


@dataclass
class PairModel:
    duty: list
    tau1_ns: float
    tau2_ns: float
    ripple_mv: float
    offset_mv: float
    decision_ns: float
    vdd: float

    def check(self, name):
        if len(self.duty) != 64:
            raise ValueError(f"pair {name}: {len(self.duty)} duties, not 64")
        for code, duty in enumerate(self.duty):
            if not isinstance(duty, (int, float)) or not 0.0 < duty < 1.0:
                raise ValueError(f"pair {name}: duty {duty!r} at code {code} is not a fraction")
        for label in ("tau1_ns", "tau2_ns", "decision_ns", "vdd"):
            value = getattr(self, label)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"pair {name}: {label} {value!r} must be a positive number")
        for label in ("ripple_mv", "offset_mv"):
            value = getattr(self, label)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"pair {name}: {label} {value!r} is not a number")
        if self.ripple_mv < 0:
            raise ValueError(f"pair {name}: ripple must not be negative")


@dataclass
class TrainResult:
    codes: dict
    straight: dict
    swapped: dict
    train_cycles: int
    timeout: dict
    ready: bool
    line_bits: list
    residual_pct: dict
    trace: list
    registers: dict = field(default_factory=dict)
    word_clocks: int = 0
    ports: list = field(default_factory=list)
    states: list = field(default_factory=list)
    release: dict = None
    late_writes: list = field(default_factory=list)
    detector: dict = field(default_factory=dict)


def compile_bench(folder):
    """Icarus build of the logic, the models and the testbench in folder."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not installed")
    binary = folder / "bringup.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "benches" / "logic"), "-s", "tb_bringup", "-o", str(binary),
               *map(str, RTL + MODELS + BENCH)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise LogicSimError(f"iverilog failed, see {folder / 'compile.log'}")
    return binary


def register_writes(settle_wait, registers):
    if not isinstance(settle_wait, int) or settle_wait not in SETTLE_RANGE:
        raise ValueError(f"settling wait {settle_wait!r} must be a whole number of word clocks, 4 to 255")
    writes = [(REGISTERS["settle_wait"], settle_wait)]
    for key, value in (registers or {}).items():
        address = REGISTERS[key] if isinstance(key, str) else key
        if address not in REGISTERS.values() or not isinstance(value, int) or not 0 <= value < 2 ** 16:
            raise ValueError(f"register write {key!r} = {value!r} is not valid")
        writes.append((address, value))
    return writes


def late_write_lines(late_writes):
    """Calls of tb_bringup's write_in_state for (state, word clocks after entering it, register, value)."""
    lines = []
    for write in late_writes or ():
        if not isinstance(write, (tuple, list)) or len(write) != 4:
            raise ValueError(f"late write {write!r} is not (state, delay, register, value)")
        state, delay, key, value = write
        address = REGISTERS.get(key) if isinstance(key, str) else key
        if state not in ("ramp", "train", "taps", "ready"):
            raise ValueError(f"late write {write!r}: the state must be ramp, train, taps or ready")
        if not isinstance(delay, int) or isinstance(delay, bool) or delay < 0:
            raise ValueError(f"late write {write!r}: the delay must be a whole number of word clocks")
        if address not in REGISTERS.values() or not isinstance(value, int) or not 0 <= value < 2 ** 16:
            raise ValueError(f"late write {write!r} is not a valid register write")
        lines.append(f"    write_in_state({STATES[state]}, {delay}, {address}, {value});")
    return lines


# detector parameters in settings.svh, and the values that stand in when a table decides
PAIR_PARAMETERS = (("Tau1Ns", "tau1_ns", 7.2), ("Tau2Ns", "tau2_ns", 7.2), ("RippleMv", "ripple_mv", 0.0),
                   ("OffsetMv", "offset_mv", 0.0), ("DecisionNs", "decision_ns", 0.15), ("Vdd", "vdd", 0.7))


def settings_text(writes, line_bits, pairs=None, table=None, stuck=(-1, -1), late_writes=()):
    """settings.svh for tb_bringup: pairs maps "i" and "q" to (PairModel, duty file) in model mode."""
    late = late_write_lines(late_writes)
    lines = [f"localparam real SerPeriodNs = {SER_PERIOD_NS};",
             f"localparam int MaxWordClocks = {MAX_WORD_CLOCKS};",
             f"localparam int LineBits = {line_bits};",
             f"localparam int TableMode = {0 if table is None else 1};",
             f'localparam TableFile = "{table or ""}";',
             f"localparam int StuckI = {stuck[0]};",
             f"localparam int StuckQ = {stuck[1]};"]
    decision_ns = max(model.decision_ns for model, _ in pairs.values()) if pairs else 0.15
    lines.append(f"localparam real DecisionNs = {float(decision_ns)!r};")
    for name in ("i", "q"):
        model, path = pairs[name] if pairs else (None, "")
        suffix = name.upper()
        lines.append(f'localparam DutyFile{suffix} = "{path}";')
        for label, key, stand_in in PAIR_PARAMETERS:
            value = float(getattr(model, key)) if model else stand_in
            lines.append(f"localparam real {label}{suffix} = {value!r};")
    lines.append("task automatic setup_registers();")
    lines += [f"  write_register({address}, {value});" for address, value in writes]
    lines.append("endtask")
    lines.append("task automatic late_writes();")
    if late:
        lines += ["  fork", *late, "  join"]
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def run_bench(folder, binary):
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(text)
    # Icarus marks a failed assertion with ERROR and $fatal with FATAL at the start of a line.
    if done.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|stopped)", text):
        raise LogicSimError(f"the logic simulation failed, see {Path(folder) / 'run.log'}")
    if not re.search(r"(?m)^end$", text):
        raise LogicSimError(f"the logic simulation did not finish, see {Path(folder) / 'run.log'}")
    return text


PORTS_LINE = re.compile(r"ports (\d+) mod (\d+) bias (\d+) post (\d+) idle ([01]) ready ([01])")
STATE_LINE = re.compile(r"state (\d+) (\d+)")


def port_changes(text):
    """Every change of the code ports, tx_idle and ready as dicts, and the sequencer's states as
    (word clock, state), in order."""
    ports, states = [], []
    for line in text.splitlines():
        if line.startswith("ports "):
            found = PORTS_LINE.fullmatch(line)
            if not found:
                raise LogicSimError(f"garbled port line {line!r}")
            values = list(map(int, found.groups()))
            ports.append(dict(zip(("word_clock", "mod", "bias", "post", "idle", "ready"), values)))
        elif line.startswith("state "):
            found = STATE_LINE.fullmatch(line)
            if not found or int(found.group(2)) not in STATES.values():
                raise LogicSimError(f"garbled state line {line!r}")
            states.append((int(found.group(1)), int(found.group(2))))
    if not ports or not states:
        raise LogicSimError("the logic simulation's log lacks its port changes")
    clocks = [entry["word_clock"] for entry in ports]
    if clocks != sorted(clocks) or len(set(clocks)) != len(clocks):
        raise LogicSimError("the port changes are out of order")
    return ports, states


def parse(text, duty=None):
    """TrainResult from the testbench's log."""
    result = re.search(r"(?m)^result ready ([01]) fault_timeout ([01]) word_clock (\d+)$", text)
    port = re.search(r"(?m)^port bias (\d+) mod (\d+) tap (\d+) dcci (\d+) dccq (\d+) idle ([01])$", text)
    registers = {int(a): int(v) for a, v in re.findall(r"(?m)^register (\d+) (\d+)$", text)}
    detector = re.search(r"(?m)^detector clk ([01]) swap ([01])$", text)
    if not result or not port or not detector or sorted(registers) != list(range(16)):
        raise LogicSimError("the logic simulation's log lacks its results")
    ports, states = port_changes(text)
    codes = dict(zip(("bias", "mod", "tap", "dcci", "dccq"), map(int, port.groups()[:5])))
    status = registers[REGISTERS["status"]]
    timeout = {name: bool(status >> bit & 1) for name, bit in STATUS_FLAGS.items()}
    timeout["fault_timeout"] = result.group(2) == "1"
    straight = {"i": registers[13] & 63, "q": registers[14] & 63}
    swapped = {"i": registers[13] >> 8 & 63, "q": registers[14] >> 8 & 63}
    trace = [dict(pair=pair, orientation="swapped" if swap == "1" else "straight", code=int(code),
                  decision=int(decision))
             for pair, swap, code, decision in re.findall(r"(?m)^decision ([iq]) ([01]) (\d+) ([01x])$", text)
             if decision in "01"]
    line = re.search(r"(?m)^line ([01]*)$", text)
    # the codes on either side of each fall of tx_idle
    releases = [dict(mod=(before["mod"], after["mod"]), bias=(before["bias"], after["bias"]),
                     word_clock=after["word_clock"])
                for before, after in zip(ports, ports[1:]) if before["idle"] and not after["idle"]]
    if len(releases) > 1:
        raise LogicSimError("the logic released tx_idle more than once")
    late = [dict(address=int(a), value=int(v), state=int(s), det_clk=c == "1", det_swap=w == "1")
            for a, v, s, c, w in re.findall(r"(?m)^late_write (\d+) (\d+) state (\d+) det_clk ([01]) det_swap ([01])$",
                                            text)]
    residual = {"i": None, "q": None}
    if duty:
        residual = {"i": 100 * (duty["i"][codes["dcci"]] - 0.5), "q": 100 * (duty["q"][codes["dccq"]] - 0.5)}
    return TrainResult(codes=codes, straight=straight, swapped=swapped,
                       train_cycles=registers[REGISTERS["train_cycles"]], timeout=timeout,
                       ready=result.group(1) == "1", line_bits=[int(b) for b in line.group(1)] if line else [],
                       residual_pct=residual, trace=trace, registers=registers,
                       word_clocks=int(result.group(3)), ports=ports, states=states,
                       release=releases[0] if releases else None, late_writes=late,
                       detector={"clk": detector.group(1) == "1", "swap": detector.group(2) == "1",
                                 "written": bool(registers[REGISTERS["status"]] >> DCC_WRITTEN_BIT & 1)})


def train(folder, pair_i, pair_q, settle_wait, registers=None, line_bits=0, stuck=(None, None),
          late_writes=()):
    """Reset, register writes, code walk, duty training, tap load and ready, around the models.

    stuck holds a comparator output level per pair (None for the model's own decision).
    late_writes holds register writes made during the bring-up, as (state, word clocks after
    the sequencer enters it, register, value).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(line_bits, int) or line_bits < 0:
        raise ValueError(f"line bits {line_bits!r} must be a whole number")
    pairs = {}
    for name, model in (("i", pair_i), ("q", pair_q)):
        if not isinstance(model, PairModel):
            raise ValueError(f"pair {name} is not a PairModel")
        model.check(name)
        path = folder / f"duty_{name}.txt"
        path.write_text("".join(f"{duty!r}\n" for duty in model.duty))
        pairs[name] = (model, path)
    levels = tuple(-1 if level is None else int(level) for level in stuck)
    if any(level not in (-1, 0, 1) for level in levels):
        raise ValueError(f"stuck levels {stuck!r} must be None, 0 or 1")
    writes = register_writes(settle_wait, registers)
    (folder / "settings.svh").write_text(settings_text(writes, line_bits, pairs=pairs, stuck=levels,
                                                       late_writes=late_writes))
    binary = compile_bench(folder)
    text = run_bench(folder, binary)
    return parse(text, duty={"i": pair_i.duty, "q": pair_q.duty})


def train_on_table(folder, oracle, settle_wait, registers=None, line_bits=0, max_runs=40, late_writes=()):
    """The same bring-up with each decision taken from oracle(pair, code, swapped) -> 0 or 1.

    The run stops at the first decision that the table lacks; the oracle gives it and the
    run starts again, until a run needs none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(line_bits, int) or line_bits < 0:
        raise ValueError(f"line bits {line_bits!r} must be a whole number")
    writes = register_writes(settle_wait, registers)
    table_path = folder / "decisions.txt"
    table_path.write_text("")
    (folder / "settings.svh").write_text(settings_text(writes, line_bits, table=table_path,
                                                       late_writes=late_writes))
    binary = compile_bench(folder)
    decisions = {}
    for _ in range(max_runs):
        text = run_bench(folder, binary)
        missing = re.findall(r"(?m)^missing ([iq]) ([01]) (\d+)$", text)
        if not missing:
            return parse(text)
        for pair, swap, code in missing:
            key = (pair, int(swap), int(code))
            if key in decisions:
                raise LogicSimError(f"decision {key} was given and is still missing")
            decision = oracle(pair, int(code), bool(int(swap)))
            if decision not in (0, 1) or isinstance(decision, float):
                raise ValueError(f"the oracle gave {decision!r} for {key}, not 0 or 1")
            decisions[key] = int(decision)
        table_path.write_text("".join(f"{pair} {swap} {code} {decision}\n"
                                      for (pair, swap, code), decision in sorted(decisions.items())))
    raise LogicSimError(f"the bring-up still lacked decisions after {max_runs} runs")


def run_registers(folder, commands):
    """Register accesses on the logic alone: ("w", address, value), ("r", address), ("wait", clocks),
    ("ports",) and ("watch", clocks), which reads the ports on every word clock. Returns the reads as
    (address, value) and the port readings as dicts, in order.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for command in commands:
        kind, *values = command
        if kind == "w" and len(values) == 2 and values[0] in REGISTERS.values() and 0 <= values[1] < 2 ** 16:
            lines.append(f"w {values[0]} {values[1]}")
        elif kind == "r" and len(values) == 1 and values[0] in REGISTERS.values():
            lines.append(f"r {values[0]} 0")
        elif kind == "wait" and len(values) == 1 and values[0] > 0:
            lines.append(f"wait 0 {values[0]}")
        elif kind == "ports" and not values:
            lines.append("ports 0 0")
        elif kind == "watch" and len(values) == 1 and values[0] > 0:
            lines.append(f"watch 0 {values[0]}")
        else:
            raise ValueError(f"register command {command!r} is not valid")
    script = folder / "script.txt"
    script.write_text("\n".join(lines) + "\n")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not installed")
    binary = folder / "registers.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "logic"), "-s", "tb_registers", f'-Ptb_registers.SCRIPT="{script}"',
                           "-o", str(binary), *map(str, RTL), str(ROOT / "benches" / "logic" / "tb_registers.sv")],
                          capture_output=True, text=True, cwd=folder)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise LogicSimError(f"iverilog failed, see {folder / 'compile.log'}")
    text = run_bench(folder, binary)
    results = []
    for line in text.splitlines():
        read = re.fullmatch(r"read (\d+) (\d+)", line)
        ports = re.fullmatch(r"ports bias (\d+) mod (\d+) tap (\d+) idle ([01]) ready ([01])", line)
        if read:
            results.append((int(read.group(1)), int(read.group(2))))
        elif ports:
            results.append(dict(zip(("bias", "mod", "tap", "idle", "ready"), map(int, ports.groups()))))
    expected = sum(1 for command in commands if command[0] in ("r", "ports"))
    expected += sum(command[1] for command in commands if command[0] == "watch")
    if len(results) != expected:
        raise LogicSimError(f"{len(results)} of {expected} register results came back, see {folder / 'run.log'}")
    return results
