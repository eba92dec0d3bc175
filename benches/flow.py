#!/usr/bin/env python3
"""Logic through the kit's stock OpenROAD flow: the floorplan timed with the SDC first, then each corner timed on
the routed layout."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive.bench import run_main  # noqa: E402
from pavdrive import kit  # noqa: E402

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "asap7" / "pavdrive_logic" / "base"
LOGS = WORK / "logs" / "asap7" / "pavdrive_logic" / "base"
SDC = ROOT / "flow" / "constraints.sdc"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# Each corner's session, on the routed layout with the flow's extracted parasitics. The SPEF is
# read again after the SDC because set_load in the SDC is timed wrongly until it is.
SESSION = """\
read_db {odb}
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_spef {spef}
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

puts "== clocks"
foreach clock [all_clocks] {{
  puts "clock [get_name $clock] [get_property $clock period] [get_property $clock is_propagated]"
}}
puts "== setup"
report_worst_slack -max -digits 6
puts "== hold"
report_worst_slack -min -digits 6
puts "== setup path"
report_checks -path_delay max -digits 6
puts "== hold path"
report_checks -path_delay min -digits 6
"""

# the same register path with and without the derate
DERATE = """\
set registers [all_registers -clock_pins]
set data [all_registers -data_pins]
set late [lindex [find_timing_paths -path_delay max -from $registers -to $data -sort_by_slack] 0]
set late_through [get_property $late startpoint]
set late_to [get_property $late endpoint]
set early [lindex [find_timing_paths -path_delay min -from $registers -to $data -sort_by_slack] 0]
set early_through [get_property $early startpoint]
set early_to [get_property $early endpoint]
puts "== late derated"
report_checks -path_delay max -through $late_through -to $late_to -digits 6
puts "== early derated"
report_checks -path_delay min -through $early_through -to $early_to -digits 6
unset_timing_derate
puts "== late plain"
report_checks -path_delay max -through $late_through -to $late_to -digits 6
puts "== early plain"
report_checks -path_delay min -through $early_through -to $early_to -digits 6
"""

# The floorplan with the SDC before the tree, at the slow corner. The constraints are printed as
# OpenSTA holds them, after the derate is unset, so the port delays are read from what the SDC
# made, not from its text.
FLOORPLAN_SESSION = """\
read_db {odb}
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_sdc {sdc}
"""

FLOORPLAN_REPORTS = """\
puts "== clocks"
foreach clock [all_clocks] {{
  puts "clock [get_name $clock] [get_property $clock period] [get_property $clock is_propagated]"
}}
puts "== ports"
foreach port [get_ports *] {{
  puts "port [get_full_name $port] [get_property $port direction]"
}}
write_sdc -digits 3 {written}
puts "== constraints"
# whole lines, as one long puts comes out garbled
set written [open {written}]
while {{[gets $written line] >= 0}} {{ puts $line }}
close $written
puts "== end"
"""

CLOCKS_PS = {"clk_ser": 500.0, "clk_word": 1000.0}
SECTIONS = ["clocks", "setup", "hold", "setup path", "hold path", "late derated", "early derated", "late plain",
            "early plain", "end"]
FLOORPLAN_SECTIONS = ["late derated", "early derated", "late plain", "early plain", "clocks", "ports", "constraints",
                      "end"]

# the SDC's on-chip variation, 0.95 early and 1.05 late
DERATE_PCT = 5.0

# Every bit of these ports needs a max and a min delay for both data edges, against this clock and edge
PORT_DELAYS = {
    "reg_addr": ("input", "clk_word", "rise"),
    "reg_wdata": ("input", "clk_word", "rise"),
    "reg_we": ("input", "clk_word", "rise"),
    "tx_word": ("input", "clk_word", "rise"),
    "reg_rdata": ("output", "clk_word", "rise"),
    "bias_code": ("output", "clk_word", "rise"),
    "mod_code": ("output", "clk_word", "rise"),
    "post_code": ("output", "clk_word", "rise"),
    "dcc_i": ("output", "clk_word", "rise"),
    "dcc_q": ("output", "clk_word", "rise"),
    "tx_idle": ("output", "clk_word", "rise"),
    "det_clk": ("output", "clk_word", "rise"),
    "det_swap": ("output", "clk_word", "rise"),
    "ready": ("output", "clk_word", "rise"),
    "fault_timeout": ("output", "clk_word", "rise"),
    "ser_data": ("output", "clk_ser", "fall"),
}
# the clock, the word clock leaving on its own port, and the asynchronous inputs
UNTIMED_PORTS = {"clk_ser", "clk_word", "rst_n", "det_i", "det_q"}


class BenchError(Exception):
    pass


def sections_of(text, names=SECTIONS):
    """The session's report split at its '== name' markers; every marker exactly once, in order."""
    found = {}
    order = []
    current = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (.+)", line.strip())
        if marker:
            current = marker.group(1)
            if current in found:
                raise BenchError(f"section {current} twice")
            found[current] = []
            order.append(current)
        elif current is not None:
            found[current].append(line)
    for name in names:
        if name not in found:
            raise BenchError(f"no section {name}")
    if order != names:
        raise BenchError(f"sections out of order: {order}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def clocks_of(text):
    """{name: (period in ps, propagated)} from the session's clock lines."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        clock = re.fullmatch(r"clock (\S+) (\d+(?:\.\d+)?) (\d)", line.strip())
        if not clock or clock.group(1) in found:
            raise BenchError(f"a garbled clock line {line.strip()!r}")
        found[clock.group(1)] = (float(clock.group(2)), clock.group(3) == "1")
    return found


def clock_slips(found, propagated):
    """What is wrong with the clocks; propagated None leaves the tree out of it."""
    if set(found) != set(CLOCKS_PS):
        return [f"clocks {sorted(found)} where {sorted(CLOCKS_PS)} were expected"]
    slips = []
    for name, period in CLOCKS_PS.items():
        if abs(found[name][0] - period) > 1e-3:
            slips.append(f"{name} is not a {period:g} ps clock")
        elif propagated is not None and found[name][1] != propagated:
            slips.append(f"{name} is not a {'propagated' if propagated else 'ideal'} {period:g} ps clock")
    return slips


def check_clocks(text):
    """Both clocks with their periods, propagated, and no other."""
    slips = clock_slips(clocks_of(text), propagated=True)
    if slips:
        raise BenchError(slips[0])


def ports_of(text):
    """{port: direction} from the session's port lines."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        port = re.fullmatch(r"port (\S+) (input|output|inout|power|ground)", line.strip())
        if not port or port.group(1) in found:
            raise BenchError(f"a garbled port line {line.strip()!r}")
        found[port.group(1)] = port.group(2)
    if not found:
        raise BenchError("no ports in the floorplan session")
    return found


def port_delays(text):
    """{port: {(kind, side, data edge, clock, clock edge)}} from the SDC that OpenSTA wrote."""
    text = text.replace("\\\n", " ")
    if not re.search(r"^current_design \S+\s*$", text, re.M):
        raise BenchError("no written SDC in the floorplan session")
    found = {}
    for line in text.splitlines():
        command = re.match(r"\s*set_(input|output)_delay\s+(-?\d+(?:\.\d+)?)\s+(.*)$", line)
        if not command:
            if re.match(r"\s*set_(input|output)_delay\b", line):
                raise BenchError(f"a garbled port delay {line.strip()[:80]!r}")
            continue
        rest = command.group(3)
        ports = re.findall(r"\[get_ports \{([^{}]+)\}\]", rest)
        clock = re.findall(r"-clock \[get_clocks \{([^{}]+)\}\]", rest)
        words = re.sub(r"\[get_(?:ports|clocks|pins) \{[^{}]+\}\]", " ", rest).replace("[list", " ").replace("]", " ")
        words = words.split()
        known = {"-clock", "-clock_fall", "-rise", "-fall", "-max", "-min", "-add_delay", "-reference_pin",
                 "-source_latency_included", "-network_latency_included"}
        if not ports or len(clock) > 1 or any(word not in known for word in words):
            raise BenchError(f"a garbled port delay {line.strip()[:80]!r}")
        sides = [side for side in ("max", "min") if f"-{side}" in words] or ["max", "min"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in words] or ["rise", "fall"]
        clock_edge = "fall" if "-clock_fall" in words else "rise"
        for port in ports:
            found.setdefault(port, set()).update((command.group(1), side, edge, clock[0] if clock else None, clock_edge)
                                                 for side in sides for edge in edges)
    return found


def port_slips(ports_text, constraints_text):
    """Every bit of every port in PORT_DELAYS with its delays, one line for each bus and missing delay."""
    ports = ports_of(ports_text)
    delays = port_delays(constraints_text)
    buses = {}
    for port, direction in ports.items():
        bus = re.sub(r"\[\d+\]$", "", port)
        if bus in UNTIMED_PORTS or direction in ("power", "ground"):
            continue
        if bus not in PORT_DELAYS:
            raise BenchError(f"port {port} is neither timed nor untimed in the bench")
        if PORT_DELAYS[bus][0] != direction:
            raise BenchError(f"port {port} is an {direction}, not an {PORT_DELAYS[bus][0]}")
        buses.setdefault(bus, []).append(port)
    for bus in PORT_DELAYS:
        if bus not in buses:
            raise BenchError(f"no port {bus} in the floorplan")

    slips = []
    for bus, (kind, clock, clock_edge) in PORT_DELAYS.items():
        for side in ("max", "min"):
            for edge in ("rise", "fall"):
                wanted = (kind, side, edge, clock, clock_edge)
                missing = [port for port in buses[bus] if wanted not in delays.get(port, set())]
                if missing:
                    against = "rising" if clock_edge == "rise" else "falling"
                    slips.append(f"{bus} ({len(missing)} of {len(buses[bus])} ports): no {side} {kind} delay of a"
                                 f" {edge} against the {against} edge of {clock}")
    return slips


def floorplan_figures(text):
    """The derate measured on the floorplan and every missing clock, derate or port delay."""
    sections = sections_of(text, FLOORPLAN_SECTIONS)
    slips = clock_slips(clocks_of(sections["clocks"]), propagated=None)
    derate = derate_pct(sections)
    if round(derate, 2) < DERATE_PCT:
        slips.append(f"a derate of {derate:.2f}% where the SDC's {DERATE_PCT:g}% was expected")
    slips += port_slips(sections["ports"], sections["constraints"])
    return {"derate_pct": derate, "slips": slips}


def worst_slack_ps(text):
    """The one 'worst slack' line of report_worst_slack, in ps."""
    lines = [line for line in text.splitlines() if line.strip()]
    slacks = [re.fullmatch(r"\s*worst slack (?:max |min )?(-?\d+(?:\.\d+)?)\s*", line) for line in lines]
    if len(lines) != 1 or slacks[0] is None:
        raise BenchError(f"no worst slack in {text.strip()[:80]!r}")
    return float(slacks[0].group(1))


def paths_of(text):
    """Startpoint, endpoint, data arrival and slack (ps) of each path of a report_checks report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise BenchError(f"no path in {text.strip()[:80]!r}")
    paths = []
    for block in blocks:
        start = re.findall(r"^Startpoint: (.+)$", block, re.M)
        end = re.findall(r"^Endpoint: (.+)$", block, re.M)
        arrival = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", block, re.M)
        slack = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        if len(end) != 1 or len(slack) != 1 or len(arrival) != 2:
            raise BenchError(f"a garbled path in {block.strip()[:80]!r}")
        if float(arrival[0]) != -float(arrival[1]):
            raise BenchError("a path's two data arrival times differ")
        launch = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+clock network delay", block, re.M)
        paths.append({"from": start[0].strip(), "to": end[0].strip(), "arrival": float(arrival[0]),
                      "launch": float(launch.group(1)) if launch else None, "slack": float(slack[0])})
    return paths


def worst_path(text):
    return min(paths_of(text), key=lambda path: path["slack"])


def path_of(text):
    paths = paths_of(text)
    if len(paths) != 1:
        raise BenchError(f"{len(paths)} paths where one was asked for")
    return paths[0]


def derate_pct(sections):
    """The derate the session applied: the lesser of the late and early change of one register path.

    The launch clock's latency is left out because the driving cell at the clock port is not derated.
    """
    delays = {}
    for name in ("late derated", "late plain", "early derated", "early plain"):
        path = path_of(sections[name])
        if path["launch"] is None:
            raise BenchError(f"the {name} path starts at no register")
        delays[name] = path["arrival"] - path["launch"]
    if delays["late plain"] <= 0 or delays["early plain"] <= 0:
        raise BenchError("a register path with no delay")
    late = delays["late derated"] / delays["late plain"]
    early = delays["early derated"] / delays["early plain"]
    return min((late - 1) * 100, (1 - early) * 100)


def corner_figures(text):
    sections = sections_of(text)
    check_clocks(sections["clocks"])
    setup = worst_slack_ps(sections["setup"])
    hold = worst_slack_ps(sections["hold"])
    setup_path = worst_path(sections["setup path"])
    hold_path = worst_path(sections["hold path"])
    if abs(setup_path["slack"] - setup) > 0.01 or abs(hold_path["slack"] - hold) > 0.01:
        raise BenchError("the worst path's slack is not the worst slack")
    return {"setup_ns": setup / 1000, "hold_ns": hold / 1000, "derate_pct": derate_pct(sections),
            "setup_path": setup_path, "hold_path": hold_path}


def route_violations(log):
    """The detailed router's count after its last iteration."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise BenchError("the detailed router did not finish")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise BenchError("no violation count in the detailed router's log")
    return int(counts[-1])


def design_size(metrics):
    """Standard cells and their area (um2) from the final report's metrics."""
    try:
        data = json.loads(metrics)
        return int(data["finish__design__instance__count__stdcell"]), float(data["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no cell count or area in the final metrics: {error}")


def run_time(text):
    """CPU (user plus system) and wall seconds from /usr/bin/time -v."""
    user = re.search(r"^\s*User time \(seconds\): (\d+(?:\.\d+)?)\s*$", text, re.M)
    system = re.search(r"^\s*System time \(seconds\): (\d+(?:\.\d+)?)\s*$", text, re.M)
    wall = re.search(r"^\s*Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\s*$",
                     text, re.M)
    status = re.search(r"^\s*Exit status: (\d+)\s*$", text, re.M)
    if not (user and system and wall and status):
        raise BenchError("no CPU or wall time in the run's time report")
    if int(status.group(1)) != 0:
        raise BenchError(f"the flow exited with {status.group(1)}")
    hours, minutes, seconds = wall.groups()
    return (float(user.group(1)) + float(system.group(1)),
            int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds))


def library_files(variable):
    result = subprocess.run(
        ["make", "-s", "-f", str(kit.flow_file("Makefile")), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={WORK}", f"print-{variable}"],
        cwd=ROOT, env={**os.environ, "PAVDRIVE_ROOT": str(ROOT)}, capture_output=True, text=True)
    found = re.search(rf"^{variable}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise BenchError(f"the flow gives no {variable}")
    files = found.group(1).split()
    for name in files:
        if not Path(name).is_file():
            raise BenchError(f"missing Liberty {name}")
    return files


def session(name, script_text):
    """Run one openroad session in build/flow and return its report."""
    script = WORK / f"sta_{name}.tcl"
    script.write_text(script_text)
    report = WORK / f"sta_{name}.log"
    with open(report, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=WORK,
                                stdout=out, stderr=subprocess.STDOUT, timeout=1800)
    text = report.read_text()
    if result.returncode != 0:
        raise BenchError(f"openroad at {name} exited with {result.returncode}; see {report}")
    if re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"openroad at {name} reported an error; see {report}")
    return text


def time_floorplan():
    odb = RESULTS / "2_floorplan.odb"
    if not odb.is_file():
        raise BenchError(f"missing {odb}")
    written = WORK / "sta_floorplan.sdc"
    written.unlink(missing_ok=True)
    text = (FLOORPLAN_SESSION.format(odb=odb, sdc=SDC, libs=" ".join(library_files(CORNERS["slow"])))
            + DERATE + FLOORPLAN_REPORTS.format(written=written))
    return floorplan_figures(session("floorplan", text))


def time_corner(corner):
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    text = (SESSION.format(odb=RESULTS / "6_final.odb", spef=RESULTS / "6_final.spef", sdc=SDC,
                           libs=" ".join(library_files(CORNERS[corner]))) + DERATE + 'puts "== end"\n')
    return corner_figures(session(corner, text))


def run_stage(stage):
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), stage], cwd=ROOT, timeout=7200)
    if result.returncode != 0:
        raise BenchError(f"the flow's {stage} exited with {result.returncode}")


def flow_time(stages):
    """CPU and wall seconds of the stages run, summed."""
    cpu = wall = 0.0
    for stage in stages:
        report = WORK / f"time_{stage}.txt"
        stage_cpu, stage_wall = run_time(report.read_text() if report.is_file() else "")
        cpu += stage_cpu
        wall += stage_wall
    return cpu, wall


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true", help="time the layout already in build/flow")
    args = parser.parse_args()

    # The floorplan is timed with the SDC before anything is placed. A missing clock, derate or
    # port delay stops the bench there with the derate it measured and exit status 0, because the
    # slip is a measured failure, not a broken run. The routed figures are then not printed, so
    # their rows fail as missing.
    try:
        kit.flow_home()
        if not args.no_run:
            run_stage("floorplan")
        floorplan = time_floorplan()
        if floorplan["slips"]:
            cpu, wall = flow_time(["floorplan"])
        else:
            if not args.no_run:
                run_stage("finish")
            cpu, wall = flow_time(["floorplan", "finish"])
            violations = route_violations((LOGS / "5_2_route.log").read_text()
                                          if (LOGS / "5_2_route.log").is_file() else "")
            cells, area = design_size((LOGS / "6_report.json").read_text()
                                      if (LOGS / "6_report.json").is_file() else "")
            corners = {corner: time_corner(corner) for corner in CORNERS}
    except (BenchError, kit.KitError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    if floorplan["slips"]:
        for slip in floorplan["slips"]:
            print(f"floorplan: {slip}")
        print("flow stopped at the floorplan: no placement, routing or routed timing")
        print(f"flow_cpu_s = {cpu:.0f}")
        print(f"flow_wall_s = {wall:.0f}")
        print(f"derate_pct = {floorplan['derate_pct']:.2f}")
        return 0

    for corner, figures in corners.items():
        for check in ("setup", "hold"):
            path = figures[f"{check}_path"]
            print(f"{corner} {check} path: {path['from']} -> {path['to']}, slack {path['slack']:.1f} ps")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(figures['derate_pct'] for figures in corners.values()):.2f}")
    return 0


if __name__ == "__main__":
    # main gives the exit status: 0 with the figures or after a slip at the floorplan
    run_main(lambda: sys.exit(main()), "flow bench")
