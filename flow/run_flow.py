#!/usr/bin/env python3
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
DESIGN = "necstep_logic"
SDC = ROOT / "flow" / "necstep_logic.sdc"
LIBRARIES = {
    "slow": PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_DIR / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
# the timer works in seconds
puts "setup_slack [format %.4f [expr [sta::worst_slack_cmd max] * 1e9]]"
puts "hold_slack [format %.4f [expr [sta::worst_slack_cmd min] * 1e9]]"
"""


class FlowError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def route_violations(metrics):
    """Detailed-route DRC errors plus nets with antenna violations, from the route stage's metrics."""
    data = json.loads(metrics)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in data:
            raise FlowError(f"route metrics lack {key}")
        counts.append(int(data[key]))
    return sum(counts)


def sta_slacks(log):
    """Worst setup and hold slack from the timing log; unclean check_setup fails."""
    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if checks is None:
        raise FlowError("timing log lacks the check_setup section")
    if checks.group(1).strip():
        raise FlowError("check_setup reports: " + checks.group(1).strip())
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack (\S+)$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} {kind} slack lines")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {found[0]}") from None
        if abs(value) > 1e6:
            raise FlowError(f"{kind} slack {found[0]}: no constrained path")
        slacks[kind] = value
    return slacks


def library_figures(corner, slacks):
    return {f"setup_{corner}_ns": slacks["setup"], f"hold_{corner}_ns": slacks["hold"],
            f"slack_{corner}_ns": min(slacks["setup"], slacks["hold"])}


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work), NUM_CORES="1")
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with status {result.returncode}, see {work / 'flow.log'}")


def time_library(work, corner):
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef, LIBRARIES[corner]):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(library=LIBRARIES[corner], netlist=netlist, design=DESIGN, sdc=SDC,
                                        spef=spef))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"sta at the {corner} library failed with status {result.returncode}")
    if re.search(r"^(Error|Warning|\[ERROR|\[WARNING)", result.stdout + result.stderr, re.M):
        raise FlowError(f"sta at the {corner} library reported an error or a warning")
    return sta_slacks(result.stdout)


def main():
    work = work_folder()
    try:
        run_flow(work)
        metrics = work / "logs" / "ihp-sg13g2" / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"missing {metrics}")
        figures = {"route_violations": route_violations(metrics.read_text())}
        for corner in LIBRARIES:
            figures.update(library_figures(corner, time_library(work, corner)))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
