#!/usr/bin/env python3
"""Duty bench: DCC and duty detector on transistors with mismatch, trained by the real sequencer."""

import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from pavdrive.bench import run_main  # noqa: E402
from pavdrive import budget, mismatch, simulate, spice_session  # noqa: E402
from pavdrive.measure import duty, raw as measure_raw  # noqa: E402

PERIOD = 250e-12
EDGE = 15e-12
SOURCE_OHMS = 100

# Trapezoidal steps, fixed. The phases are read through a cubic spline. At 2 ps the trapezoidal
# rule still reads the duty 0.006% low on average and up to 0.013% off a 1 ps run, so the duty and
# residual runs take 1.5 ps. A decision run only needs a logic level, and takes 2 ps.
STEP = 1.5e-12
DECISION_STEP = 2e-12

# bench clock duty of each pair's ckp
INPUT_HIGH = {"i": 0.45, "q": 0.55}
CODE_NAMES = {"i": "dcci", "q": "dccq"}

# The Q pair is another instance on the same chip, so it draws its own mismatch.
SEED_STEP_Q = 100

# Run lengths. The duty and residual runs read the whole period from the first edge after
# 0.15 ns, ckp's first fall, which ends by 0.5 ns at slow. The period from the first rise can be
# 0.3% off, but this one reads within 0.001% of the next one. The decision run clocks the
# comparator at 50 ps, before the filter can drift from its preset, and reads out 250 ps later,
# because a decision near the threshold takes up to 190 ps at slow.
DUTY_STOP = 0.52e-9
DUTY_AFTER = 0.15e-9
CLOCK_AT = 0.05e-9
DECISION_STOP = 0.3e-9

# The residual run must repeat the duty run at a code that both measured, else the draws
# moved. The duty run leaves out the comparator, which comes last in the deck so that the DCC
# keeps its draws.
REPEAT_TOLERANCE = 1e-4

# DCC step used for a first preset, a fraction of the period per code
NOMINAL_LSB = 0.0033

# Sequencer settling wait in word clocks. Decisions come from presets here, so it sets only the
# cycle count; 64 ns covers the filter's 54.8 ns at slow.
SETTLE_WAIT = 64

# Seeds trained at once. Four keep the bench's wall time near a quarter of its CPU time where the
# cores are free, and only share the cores where they are not.
WORKERS = 4

CELLS = ("clkbuf", "dcc", "dutyfilt", "dutycmp")
# line bits that the sequencer sends after ready, for the model eye
MODEL_BITS = 400

# synchroniser input of the logic on the comparator output
LOGIC_INPUT = """.subckt logic_input in vdd vss
Ninput_pmos vdd in input_out vdd pmos_lvt l=20n nfin=1 m=1 asej={1.2e-15} adej={1.2e-15} psej={88e-9} pdej={88e-9}
Ninput_nmos input_out in vss vss nmos_lvt l=20n nfin=1 m=1 asej={1.2e-15} adej={1.2e-15} psej={88e-9} pdej={88e-9}
.ends
"""


class BenchError(Exception):
    pass


def pulse(name, plus, low, high, width, delay=0.0, period=PERIOD):
    return (f"V{name} {plus} 0 PULSE({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g} {width} {period:.6g})")


def code_levels(code):
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} outside 0 to 63")
    return {f"code{bit}": (code >> bit) & 1 for bit in range(5, -1, -1)}


def deck(header, cells, seed, pair, detector=True, wire_scale=1):
    """One pair: bench clock, clkbuf, dcc with the lane's load, dutyfilt and, with detector, dutycmp.

    The code, swap, comparator clock and filter presets are parameters, which a run changes with
    alterparam and reset. The reset parses the deck again and draws the same mismatch, and so
    does the deck without the detector, whose instances are the first ones of the full deck.
    """
    high = INPUT_HIGH[pair]
    width = f"{{{high}*{PERIOD:.6g}-{EDGE:.6g}}}"
    clock = (pulse("clk", "clk_source", 0, "{clocked*vdd}", f"{1e-9:.6g}", CLOCK_AT - EDGE / 2, 2e-9) if detector
             else "Vclk clk_source 0 0")
    defaults = dict(code_levels(32), swapped=0, clocked=0, preset_p=0, preset_n=0)
    lines = [
        f"duty bench: {pair} pair, seed {seed}, {'detector' if detector else 'duty'} runs", "",
        # the seed goes ahead of the header, because ngspice keeps the first seed it reads
        f".options seed={seed + (SEED_STEP_Q if pair == 'q' else 0)}",
        f".include {header}", f".include {cells}", f".param wire_scale={wire_scale}",
        ".param " + " ".join(f"{name}={value}" for name, value in defaults.items()),
        # Without the comparator, source stepping finds the operating point in about 70 Newton
        # iterations where gmin stepping takes about 250, and both reach the same one within
        # nanovolts. With it, source stepping would start the comparator's keeper at a rail, and a
        # decision near the threshold could then flip it too late, so the whole deck keeps gmin
        # stepping, which leaves the keeper in the middle.
        ".options klu method=trap" + ("" if detector else " gminsteps=-1"), "",
        "Vvdd vdd 0 {vdd}", "",
        "* bench pair behind 100 ohm",
        pulse("ckp", "ckp_source", 0, "{vdd}", width),
        pulse("ckn", "ckn_source", "{vdd}", 0, width),
        f"Rckp ckp_source ckp_in {SOURCE_OHMS}", f"Rckn ckn_source ckn_in {SOURCE_OHMS}", "",
        "* clock path and its load",
        "Xbuf_p ckp_in buf_p vdd 0 clkbuf", "Xbuf_n ckn_in buf_n vdd 0 clkbuf",
        "Xdcc buf_p buf_n ckp ckn code5 code4 code3 code2 code1 code0 vdd 0 dcc",
        "Xload_p ckp vdd 0 clk_load", "Xload_n ckn vdd 0 clk_load", "",
        "Xfilter ckp ckn avgp avgn 0 dutyfilt", "",
        "* code, swap and comparator clock from the logic, 15 ps edges behind 100 ohm",
    ]
    lines += [f"Vcode{bit} code{bit} 0 {{code{bit}*vdd}}" for bit in range(5, -1, -1)]
    lines += [
        "Vswap swap_source 0 {swapped*vdd}", f"Rswap swap_source swap {SOURCE_OHMS}",
        clock, f"Rclk clk_source clk {SOURCE_OHMS}", ""]
    if detector:
        lines += ["Xcomparator avgp avgn swap clk out vdd 0 dutycmp", "Xsync out vdd 0 logic_input", ""]
    lines += [
        "* filters preset at the phase means",
        ".ic v(xfilter.midp)={preset_p} v(avgp)={preset_p} v(xfilter.midn)={preset_n} v(avgn)={preset_n}",
        ".end", ""]
    return "\n".join(lines)


def run_commands(parameters, stop, raw_path, saves, step=STEP):
    """ngspice commands of one run: parameters, a fresh parse, the transient and its raw file."""
    lines = [f"alterparam {name}={value:.9g}" if isinstance(value, float) else f"alterparam {name}={value}"
             for name, value in parameters.items()]
    return lines + ["reset", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                    f"write {raw_path} " + " ".join(saves), "destroy all"]


def subckt_text(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"no subckt {name} in the mismatch netlist")
    return found.group(0)


def comparator_deck(header, cells, seed, pair, wire_scale):
    """The decision run without the DCC: the filter fed the phase means behind 100 ohm."""
    return "\n".join([
        f"duty bench: comparator of the {pair} pair, seed {seed}", "",
        f".include {header}", f".include {cells}", f".param wire_scale={wire_scale}",
        ".param inp=0 inn=0 swapped=0", ".options klu method=trap", "",
        "Vvdd vdd 0 {vdd}",
        "Vinp inp_source 0 {inp}", "Vinn inn_source 0 {inn}",
        f"Rinp inp_source ckp {SOURCE_OHMS}", f"Rinn inn_source ckn {SOURCE_OHMS}",
        "Xfilter ckp ckn avgp avgn 0 dutyfilt",
        "Vswap swap_source 0 {swapped*vdd}", f"Rswap swap_source swap {SOURCE_OHMS}",
        pulse("clk", "clk_source", 0, "{vdd}", f"{1e-9:.6g}", CLOCK_AT - EDGE / 2, 2e-9),
        f"Rclk clk_source clk {SOURCE_OHMS}",
        "Xcomparator avgp avgn swap clk out vdd 0 dutycmp_drawn", "Xsync out vdd 0 logic_input_drawn",
        ".end", ""])


@dataclass
class Costs:
    seconds: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    processes: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def add(self, kind, cpu):
        with self.lock:
            self.seconds[kind] = self.seconds.get(kind, 0.0) + cpu
            self.counts[kind] = self.counts.get(kind, 0) + 1

    def add_process(self, cpu):
        with self.lock:
            self.processes += cpu

    def total(self):
        """Whole CPU time of the ngspice processes, start-up and parsing included."""
        return self.processes


class Pair:
    """One seed's DCC and detector for one clock pair, each run made once when first asked for.

    Duty runs go to an ngspice process on the deck without the comparator, which saves a third
    of their time. A decision is the pair's own comparator in a small deck, with the offsets that
    the seed drew for it in the whole deck and its filter fed the phase means of the duty run at
    that code. With whole=True every decision is a run of the whole deck instead, as the residual
    and the check of the loaded code are.
    """

    def __init__(self, bench, seed, name, whole=False):
        self.bench = bench
        self.seed = seed
        self.name = name
        self.whole = whole
        self.folder = bench.folder / f"seed{seed:02d}_{name}{'_whole' if whole else ''}"
        self.duties = {}
        self.decisions = {}
        self.whole_decisions = {}
        self.residual = None
        self.sessions = {}
        self.decks = {}
        self.comparator = None
        self.comparator_deck = None
        self.runs = 0

    def deck_path(self, detector):
        kind = "detector" if detector else "duty"
        path = self.folder / kind / "pair.sp"
        if kind not in self.decks:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck(self.bench.header, self.bench.cells, self.seed, self.name, detector=detector,
                                 wire_scale=self.bench.setup.wire_scale))
            self.decks[kind] = path
        return path

    def session(self, detector):
        kind = "detector" if detector else "duty"
        if kind not in self.sessions:
            path = self.deck_path(detector)
            self.sessions[kind] = spice_session.Session(path.parent, path)
        return self.sessions[kind]

    @staticmethod
    def command(session, commands):
        """Reply and CPU seconds of one command group in a running ngspice process."""
        before = session.cpu()
        reply = session.command(commands)
        return reply, session.cpu() - before

    def simulate(self, label, code, preset, stop, detector=True, clocked=False, swapped=False, step=STEP):
        path = self.deck_path(detector)
        self.runs += 1
        raw_path = path.parent / f"{self.runs:02d}_{label}.raw"
        parameters = dict(code_levels(code), swapped=int(swapped), clocked=int(clocked),
                          preset_p=float(preset[0]), preset_n=float(preset[1]))
        saves = ["v(ckp)", "v(ckn)", "v(avgp)", "v(avgn)"] + (["v(clk)", "v(out)"] if detector else [])
        _, cpu = self.command(self.session(detector), run_commands(parameters, stop, raw_path.name, saves, step))
        self.bench.costs.add(label.split("_")[-1], cpu)
        raw = measure_raw.read(raw_path)
        if raw.time[-1] < stop * 0.999:
            raise BenchError(f"{raw_path}: the run stopped at {raw.time[-1]:.4g} s")
        return raw

    def close(self):
        for session in self.sessions.values():
            self.bench.costs.add_process(session.close())
        if self.comparator is not None:
            self.bench.costs.add_process(self.comparator.close())

    def drawn_cells(self):
        """Filter, comparator and synchroniser with the pair's own drawn offsets.

        ngspice draws the mismatch by instance order, so a small deck of its own would draw other
        offsets. They are read from the whole deck's expanded listing instead.
        """
        listing, _ = self.command(self.session(True), ["listing e"])
        text = self.bench.cells.read_text()
        cells = [subckt_text(text, "dutyfilt")]
        for cell, instance in (("dutycmp", "xcomparator"), ("logic_input", "xsync")):
            offsets = mismatch.listed_offsets(listing, instance)
            cells.append(mismatch.with_offsets(subckt_text(text, cell), f"{cell}_drawn", offsets))
        path = self.folder / "comparator" / "cells_drawn.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(cells))
        return path

    def comparator_deck_path(self):
        if self.comparator_deck is None:
            cells = self.drawn_cells()
            deck_path = self.folder / "comparator" / "comparator.sp"
            deck_path.write_text(comparator_deck(self.bench.header, cells, self.seed, self.name,
                                                 self.bench.setup.wire_scale))
            self.comparator_deck = deck_path
        return self.comparator_deck

    def comparator_session(self):
        if self.comparator is None:
            deck_path = self.comparator_deck_path()
            self.comparator = spice_session.Session(deck_path.parent, deck_path)
        return self.comparator

    def phases(self, raw, after):
        vdd = self.bench.vdd
        result = {}
        for phase in ("ckp", "ckn"):
            fraction, _, mean = duty.smooth_period(raw.time, raw.vector(f"v({phase})"), vdd / 2, PERIOD, after)
            result[phase] = fraction
            result[f"mean_{phase}"] = mean
        return result

    def estimated_preset(self, code):
        """Phase means expected at a code, from the codes measured so far.

        The filter's first resistor loads the DCC output by about 10 uA, so a preset 30 mV off
        moves the duty by 0.02%; an estimate within a few millivolts keeps that below 0.002%.
        """
        known = sorted(self.duties)
        if code in self.duties:
            measured = self.duties[code]
            return measured["mean_ckp"], measured["mean_ckn"]
        if not known:
            high = INPUT_HIGH[self.name] + (code - 32) * NOMINAL_LSB
            return self.bench.vdd * high, self.bench.vdd * (1 - high)
        if len(known) == 1:
            low, high = known[0], None
        else:
            below = [c for c in known if c < code]
            above = [c for c in known if c > code]
            low, high = (below[-1] if below else above[0]), (above[0] if above and below else
                                                             (above[1] if not below else below[-2]))
        result = []
        for phase, sign in (("mean_ckp", 1), ("mean_ckn", -1)):
            start = self.duties[low][phase]
            if high is None:
                slope = sign * NOMINAL_LSB * self.bench.vdd
            else:
                slope = (self.duties[high][phase] - start) / (high - low)
            result.append(start + slope * (code - low))
        return tuple(result)

    def duty(self, code):
        if code not in self.duties:
            raw = self.simulate(f"code{code:02d}_duty", code, self.estimated_preset(code), DUTY_STOP,
                                detector=False)
            self.duties[code] = self.phases(raw, DUTY_AFTER)
        return self.duties[code]

    def decide(self, code, swapped):
        if self.whole:
            return self.decide_whole(code, swapped)
        key = (code, bool(swapped))
        if key not in self.decisions:
            measured = self.duty(code)
            deck_path = self.comparator_deck_path()
            self.runs += 1
            raw_path = deck_path.parent / f"{self.runs:02d}_code{code:02d}_{'swapped' if swapped else 'straight'}.raw"
            parameters = dict(inp=float(measured["mean_ckp"]), inn=float(measured["mean_ckn"]),
                              swapped=int(bool(swapped)))
            _, cpu = self.command(self.comparator_session(),
                                  run_commands(parameters, DECISION_STOP, raw_path.name, ["v(out)"], DECISION_STEP))
            self.bench.costs.add("comparator", cpu)
            raw = measure_raw.read(raw_path)
            if raw.time[-1] < DECISION_STOP * 0.999:
                raise BenchError(f"{raw_path}: the run stopped at {raw.time[-1]:.4g} s")
            self.decisions[key] = int(duty.logic_level(raw.vector("v(out)")[-1], self.bench.vdd))
        return self.decisions[key]

    def decide_whole(self, code, swapped):
        key = (code, bool(swapped))
        if key not in self.whole_decisions:
            measured = self.duty(code)
            preset = (measured["mean_ckp"], measured["mean_ckn"])
            label = f"code{code:02d}_{'swapped' if swapped else 'straight'}_decision"
            raw = self.simulate(label, code, preset, DECISION_STOP, clocked=True, swapped=bool(swapped),
                                step=DECISION_STEP)
            self.whole_decisions[key] = int(duty.logic_level(raw.vector("v(out)")[-1], self.bench.vdd))
        return self.whole_decisions[key]

    def read_residual(self, code):
        raw = self.simulate(f"code{code:02d}_residual", code, self.estimated_preset(code), DUTY_STOP)
        measured = self.phases(raw, DUTY_AFTER)
        if code in self.duties and abs(measured["ckp"] - self.duties[code]["ckp"]) > REPEAT_TOLERANCE:
            raise BenchError(f"seed {self.seed} {self.name} code {code}: duty {measured['ckp']:.5f} in the "
                             f"residual run against {self.duties[code]['ckp']:.5f} in the duty run")
        self.residual = dict(code=code, ckp=duty.error_pct(measured["ckp"]), ckn=duty.error_pct(measured["ckn"]))
        return self.residual


class Bench:
    def __init__(self, setup, pairs, folder=None, line_bits=0):
        self.setup = setup
        self.line_bits = line_bits
        self.folder = Path(folder or setup.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = setup.header
        self.vdd = setup.vdd
        self.pairs = pairs
        self.costs = Costs()
        text = setup.netlist.read_text()
        for cell in CELLS:
            if f".subckt {cell} " not in text.lower():
                raise BenchError(f"{setup.netlist} has no subckt {cell}")
        # the serializer's clock load on each phase, as in the lane
        loads = (ROOT / "benches" / "blocks" / "clk_load.sp").read_text() + "\n" + LOGIC_INPUT
        drawn, self.devices = mismatch.with_mismatch(text + "\n" + loads)
        self.cells = self.folder / "cells_mismatch.spice"
        self.cells.write_text(drawn)

    def train(self, seed, train_on_table, whole=False):
        """One seed trained by the sequencer: ({pair: Pair}, result, decisions that differed).

        Both decisions at each loaded code are run again on the whole deck. Where one differs from
        the small deck's, the seed is trained again with every decision on the whole deck.
        """
        pairs = {name: Pair(self, seed, name, whole) for name in self.pairs}

        def oracle(pair, code, swapped):
            if pair not in pairs:
                raise BenchError(f"the sequencer asked for pair {pair!r}, which this run does not train")
            return pairs[pair].decide(int(code), bool(swapped))

        folder = self.folder / f"seed{seed:02d}_logic{'_whole' if whole else ''}"
        folder.mkdir(parents=True, exist_ok=True)
        differed = []
        try:
            result = train_on_table(folder, oracle, SETTLE_WAIT, line_bits=self.line_bits)
            for name, pair in pairs.items():
                code = result.codes[CODE_NAMES[name]]
                for swapped in (False, True):
                    if pair.decide_whole(code, swapped) != pair.decide(code, swapped):
                        differed.append(f"{name.upper()} code {code} {'swapped' if swapped else 'straight'}")
            if not differed:
                for name, pair in pairs.items():
                    pair.read_residual(result.codes[CODE_NAMES[name]])
                    pair.duty(32)
        finally:
            for pair in pairs.values():
                pair.close()
        if differed:
            pairs, result, _ = self.train(seed, train_on_table, whole=True)
        return pairs, result, differed


def worst_residual(pairs_by_seed):
    """Worst magnitude over seeds, pairs and both phases of a pair; with its place."""
    places = []
    values = []
    for seed, pairs in pairs_by_seed.items():
        for name, pair in pairs.items():
            for phase in ("ckp", "ckn"):
                places.append((seed, name, phase))
                values.append(pair.residual[phase])
    magnitude, value, index = duty.worst_magnitude(values)
    return magnitude, value, places[index]


def check_seeds_differ(pairs_by_seed):
    """Refuse a run whose seeds all gave one duty at code 32: the mismatch did not reach it."""
    if len(pairs_by_seed) < 2:
        raise BenchError("at least two seeds are needed to see the mismatch")
    for name in next(iter(pairs_by_seed.values())):
        values = {round(pairs[name].duty(32)["ckp"], 9) for pairs in pairs_by_seed.values()}
        if len(values) == 1:
            raise BenchError(f"every seed gave the {name} pair the same duty at code 32, so the seeds "
                             "did not reach the mismatch")


def pair_residue(residual):
    """A pair's duty error as its detector sees it, half the difference of its phases' errors, in %.

    This is the share of the period by which the second phase's rising edge moves when the
    phases are complementary, and it is what the jitter budget takes for the pair.
    """
    return (residual["ckp"] - residual["ckn"]) / 2


def seed_line(seed, trained, result, differed=()):
    parts = []
    for name, pair in trained.items():
        code = pair.residual["code"]
        straight, swapped = result.straight[name], result.swapped[name]
        parts.append(f"{name.upper()} code {code} (straight {straight}, swapped {swapped}), duty at 32 "
                     f"{100 * pair.duty(32)['ckp']:.3f}%, residual {pair.residual['ckp']:+.3f}% ckp "
                     f"{pair.residual['ckn']:+.3f}% ckn, {len(pair.duties)} duty, "
                     f"{len(pair.decisions)} comparator, {len(pair.whole_decisions)} whole-deck decision "
                     f"and 1 residual runs")
    line = f"seed {seed}: " + "; ".join(parts)
    if differed:
        line += (f"; trained again on whole-deck decisions, because the comparator deck decided "
                 f"{', '.join(differed)} otherwise")
    return line


def train_seeds(bench, seeds, report=print, workers=None):
    """Train every seed on transistors: {seed: {pair: Pair}} with each pair's residual, and
    {seed: result} of the sequencer."""
    from pavdrive import logicsim

    if seeds < 12:
        raise BenchError("the duty rows need at least 12 seeds")
    trained, results = {}, {}
    # Seeds run side by side, each in its own folder and ngspice processes; lines come in seed order.
    pool = ThreadPoolExecutor(max_workers=workers or simulate.workers(WORKERS))
    try:
        futures = {seed: pool.submit(bench.train, seed, logicsim.train_on_table) for seed in range(1, seeds + 1)}
        for seed, future in futures.items():
            pairs, result, differed = future.result()
            trained[seed], results[seed] = pairs, result
            report(seed_line(seed, pairs, result, differed))
            if any(result.timeout.values()):
                raise BenchError(f"seed {seed}: the sequencer timed out ({result.timeout})")
            if not result.ready:
                raise BenchError(f"seed {seed}: the sequencer never raised ready")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    check_seeds_differ(trained)
    return trained, results


def residues(trained):
    """{seed: (I, Q)} pair residues in percent, with their signs."""
    return {seed: tuple(pair_residue(pairs[name].residual) for name in ("i", "q")) for seed, pairs in trained.items()}


def data_codes(results):
    """Modulation, bias and post codes that every seed's sequencer loaded, with both DCC codes at 32.

    The pulse run takes 50/50 bench clocks, which the DCC passes within 0.1% at code 32; the
    seeds' own duty errors enter the estimate through their residues instead.
    """
    loaded = {tuple(result.codes[name] for name in ("mod", "bias", "tap")) for result in results.values()}
    if len(loaded) != 1:
        raise BenchError(f"the seeds loaded different data codes: {sorted(loaded)}")
    mod, bias, tap = loaded.pop()
    return dict(mod=mod, bias=bias, tap=tap, dcci=32, dccq=32)


def jitter_estimate(setup, trained, results, report=print):
    """Total jitter at 1e-12 from the worst seed's residues and the model eye of this run's own
    DAC and pulse runs; returns the budget and the CPU seconds of those runs."""
    codes = data_codes(results)
    dacs, dac_cpu = model_bench.measure_dacs(setup, codes)
    pulse, pulse_cpu = model_bench.measure_pulse(setup, codes)
    line_bits = list(results[min(results)].line_bits)
    if len(line_bits) < MODEL_BITS:
        raise BenchError(f"the logic recorded {len(line_bits)} line bits, not {MODEL_BITS}")
    own = model_bench.model_eye(setup.folder / "model_eye", dacs, pulse, codes, line_bits, model_bench.MODEL_SKIP_BITS)
    report(f"information: model eye at mod {codes['mod']}, bias {codes['bias']}, post {codes['tap']} over "
           f"{own['compared']} bits: {own['height_ma']:.4f} mA, {own['width_ui']:.4f} UI, {own['errors']} errors "
           f"(DAC run {dac_cpu:.0f} CPU s, pulse run {pulse_cpu:.0f} CPU s)")
    seed, residue_i, residue_q, _ = budget.worst_duty(residues(trained))
    report(f"information: duty term from seed {seed}, the widest slot-edge spread of {len(trained)} seeds")
    estimate = budget.estimate(residue_i, residue_q, own["width_ui"])
    for line in budget.report(estimate, residue_i, residue_q):
        report(line)
    return estimate, dac_cpu + pulse_cpu


def cost_line(costs):
    return ("cpu: " + ", ".join(f"{kind} {costs.counts[kind]} runs {costs.seconds[kind]:.0f} s "
                                f"({costs.seconds[kind] / costs.counts[kind]:.2f} s a run)"
                                for kind in sorted(costs.seconds))
            + f", ngspice processes {costs.total():.0f} s in all")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(simulate.CORNERS),
                        help="own header and netlist; without it the run takes the SIGNOFF_ settings")
    parser.add_argument("--seeds", type=int, default=12, help="mismatch seeds, from seed 1")
    parser.add_argument("--outdir", type=Path, help="run folder")
    parser.add_argument("--wire-scale", type=int, choices=(1, 2), default=1, help="wire loads estimated or doubled")
    return parser.parse_args()


def main():
    args = arguments()
    pairs = list(INPUT_HIGH)
    if args.seeds < 12:
        raise BenchError("the duty rows need at least 12 seeds")
    setup = simulate.setup("duty", args.corner, outdir=args.outdir, wire_scale=args.wire_scale)
    model_bench.needs_subckts(setup.netlist, CELLS + model_bench.DATA_PATH_CELLS)
    bench = Bench(setup, pairs, line_bits=MODEL_BITS)
    print(f"corner {setup.corner}, vdd {setup.vdd:g} V, wire loads x{setup.wire_scale}, schematic netlist "
          f"{setup.netlist}", flush=True)
    print(f"mismatch: delvtrand on every FinFET ({bench.devices} device lines in the netlist), "
          f"{mismatch.sigma_mv_per_fin():g} mV per fin scaled by 1/sqrt(fins); pairs trained on transistors: "
          f"{', '.join(p.upper() for p in pairs)}",
          flush=True)

    trained, results = train_seeds(bench, args.seeds, report=lambda line: print(line, flush=True))
    magnitude, value, (seed, name, phase) = worst_residual(trained)
    print(cost_line(bench.costs))
    estimate, _ = jitter_estimate(setup, trained, results, report=lambda line: print(line, flush=True))
    print(f"worst residual {value:+.3f}% on seed {seed}, {name.upper()} pair, {phase}")
    print(f"residual_worst_pct = {magnitude:.4f}")
    print(f"seeds = {len(trained)}")
    print(f"sigma_mv_per_fin = {mismatch.sigma_mv_per_fin():g}")
    print(f"rj_ps_rms = {estimate.rj_ps_rms:.3f}")
    print(f"tj_1e12_ui = {estimate.total_ui:.4f}")


if __name__ == "__main__":
    run_main(main, "duty bench")
