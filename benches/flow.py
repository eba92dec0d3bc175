#!/usr/bin/env python3
"""Logic through the kit's stock OpenROAD flow, then each corner timed on the routed layout."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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

# the same register path with and without the derate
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
puts "== end"
"""

CLOCKS_PS = {"clk_ser": 500.0, "clk_word": 1000.0}
SECTIONS = ["clocks", "setup", "hold", "setup path", "hold path", "late derated", "early derated", "late plain",
            "early plain", "end"]


class BenchError(Exception):
    pass


def sections_of(text):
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
    for name in SECTIONS:
        if name not in found:
            raise BenchError(f"no section {name}")
    if order != SECTIONS:
        raise BenchError(f"sections out of order: {order}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def check_clocks(text):
    """Both clocks with their periods, propagated, and no other."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        clock = re.fullmatch(r"clock (\S+) (\d+(?:\.\d+)?) (\d)", line.strip())
        if not clock or clock.group(1) in found:
            raise BenchError(f"a garbled clock line {line.strip()!r}")
        found[clock.group(1)] = (float(clock.group(2)), clock.group(3) == "1")
    if set(found) != set(CLOCKS_PS):
        raise BenchError(f"clocks {sorted(found)} where {sorted(CLOCKS_PS)} were expected")
    for name, period in CLOCKS_PS.items():
        if abs(found[name][0] - period) > 1e-3 or not found[name][1]:
            raise BenchError(f"{name} is not a propagated {period:g} ps clock")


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
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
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


def time_corner(corner):
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(SESSION.format(odb=RESULTS / "6_final.odb", spef=RESULTS / "6_final.spef", sdc=SDC,
                                     libs=" ".join(library_files(CORNERS[corner]))))
    report = WORK / f"sta_{corner}.log"
    with open(report, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=WORK,
                                stdout=out, stderr=subprocess.STDOUT, timeout=1800)
    text = report.read_text()
    if result.returncode != 0:
        raise BenchError(f"openroad at {corner} exited with {result.returncode}; see {report}")
    if re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"openroad at {corner} reported an error; see {report}")
    return corner_figures(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true", help="time the layout already in build/flow")
    args = parser.parse_args()

    try:
        if not args.no_run:
            result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=7200)
            if result.returncode != 0:
                raise BenchError(f"the flow exited with {result.returncode}")
        cpu, wall = run_time((WORK / "time.txt").read_text() if (WORK / "time.txt").is_file() else "")
        violations = route_violations((LOGS / "5_2_route.log").read_text()
                                      if (LOGS / "5_2_route.log").is_file() else "")
        cells, area = design_size((LOGS / "6_report.json").read_text()
                                  if (LOGS / "6_report.json").is_file() else "")
        corners = {corner: time_corner(corner) for corner in CORNERS}
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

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
    sys.exit(main())
