#!/usr/bin/env python3
"""Run rtl/dcl.sv through the stock OpenROAD flow on sky130hd and read its violations and slack.

    python3 flow/run.py [FOLDER] [NAME=VALUE ...]

The flow works in FOLDER ($SIGNOFF_DIR when signoff runs it, else build/flow), and NAME=VALUE
overrides a flow variable of flow/config.mk for a trial (CORE_UTILIZATION=55). Each Liberty
corner is then timed on its own in OpenSTA on the routed design with its extracted parasitics.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dcl.sdc"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

CHECKS = """
read_db {odb}
set block [ord::get_db_block]

# unrouted signal nets
set unrouted 0
foreach net [$block getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted_nets = $unrouted"
puts "antenna_violations = [check_antennas]"

# size
set cells 0
foreach inst [$block getInsts] {{
    if {{![regexp {{__(fill|decap|tapvpwrvgnd)_}} [[$inst getMaster] getName]]}} {{ incr cells }}
}}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts "die_width_um = [expr {{[$die dx] / double($micron)}}]"
puts "die_height_um = [expr {{[$die dy] / double($micron)}}]"
"""

TIMING = """
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3 > {report}
report_checks -path_delay min -format full_clock_expanded -digits 3 >> {report}
puts "setup_slack_ns = [expr {{[sta::worst_slack_cmd max] * 1e9}}]"
puts "hold_slack_ns = [expr {{[sta::worst_slack_cmd min] * 1e9}}]"
"""


class FlowError(RuntimeError):
    pass


def figures(text, names, what):
    """The named `name = number` figures of a tool's output, all finite."""
    found = dict(FIGURE.findall(text))
    result = {}
    for name in names:
        if name not in found:
            raise FlowError(f"{what} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"{what} printed {name} = {found[name]}, not a number") from None
        # OpenSTA reports a slack of 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{what} printed {name} = {found[name]}, out of range")
        result[name] = value
    return result


def constraint_problems(text):
    """Warnings and errors that OpenSTA printed, check_setup's among them."""
    return [line for line in text.splitlines() if re.match(r"^\[?(warning|error)", line, re.IGNORECASE)]


def route_violations(log, report):
    """Violations left by the detailed router: its last count in the log, checked against its report."""
    if not log.is_file():
        raise FlowError(f"no detailed route log {log}")
    if not report.is_file():
        raise FlowError(f"no detailed route report {report}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the router counted {counts[-1]} violations but {report.name} lists {listed}")
    return listed


def make_command(folder, overrides):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            *overrides]


def make_variables(folder, overrides, names):
    done = subprocess.run(make_command(folder, overrides) + ["-s", *(f"print-{name}" for name in names)],
                          cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if done.returncode or missing:
        raise FlowError(f"the flow's make gives no {', '.join(missing) or 'variables'}: {done.stderr.strip()}")
    return {name: found[name].strip() for name in names}


def openroad(folder, name, script):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(path)],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\[?ERROR", done.stdout + done.stderr, re.MULTILINE):
        raise FlowError(f"openroad {name} failed, see {folder / name}.log")
    return done.stdout


def run_flow(folder, overrides):
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(make_command(folder, overrides), cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = (folder / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def main(arguments):
    overrides = [argument for argument in arguments if "=" in argument]
    places = [argument for argument in arguments if "=" not in argument]
    if len(places) > 1:
        raise FlowError("give at most one folder")
    folder = Path(places[0] if places else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
    os.environ["TMPDIR"] = "/tmp"
    started = os.times()

    run_flow(folder, overrides)
    paths = make_variables(folder, overrides, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] +
                           [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    results = Path(paths["RESULTS_DIR"])
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for needed in (odb, spef):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")

    found = figures(openroad(folder, "checks", CHECKS.format(odb=odb)),
                    ["unrouted_nets", "antenna_violations", "cells", "die_width_um", "die_height_um"], "checks")
    found["route_violations"] = route_violations(Path(paths["LOG_DIR"]) / "5_2_route.log",
                                                 Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt")

    for corner in CORNERS:
        report = folder / f"timing_{corner}.rpt"
        text = openroad(folder, f"timing_{corner}", TIMING.format(
            liberty=paths[f"{corner.upper()}_LIB_FILES"], odb=odb, sdc=SDC, spef=spef, report=report))
        problems = constraint_problems(text)
        if problems:
            raise FlowError(f"the constraints do not check at the {corner} corner: {problems[0]}")
        slack = figures(text, ["setup_slack_ns", "hold_slack_ns"], f"timing at the {corner} corner")
        found[f"setup_slack_{corner}_ns"] = slack["setup_slack_ns"]
        found[f"hold_slack_{corner}_ns"] = slack["hold_slack_ns"]
        found[f"slack_{corner}_ns"] = min(slack.values())

    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system

    print(f"cells = {found['cells']:.0f}")
    print(f"die_width_um = {found['die_width_um']:.2f}")
    print(f"die_height_um = {found['die_height_um']:.2f}")
    for name in ("route_violations", "antenna_violations", "unrouted_nets"):
        print(f"{name} = {found[name]:.0f}")
    print(f"violations = {found['route_violations'] + found['antenna_violations'] + found['unrouted_nets']:.0f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.3f}")
        print(f"slack_{corner}_ns = {found[f'slack_{corner}_ns']:.3f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"flow: {error}")
