#!/usr/bin/env python3
# ============================================================================
# logic_flow.py  munas_ctrl through ORFS, slack and routing DRC
# ============================================================================
"""Runs the stock OpenROAD flow on munas_ctrl, then OpenSTA one corner at a
time. Prints figures as 'name = value' and exits non-zero when a step fails
or a report cannot be read."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "munas_ctrl"
PLATFORM = "sky130hd"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
CORES = 2


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def parse_drc_report(text):
    """Number of violations in a detailed-route DRC report. An empty report
    means a clean route; any other text must hold violation entries."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("DRC report holds text but no violation entries")
    return count


def parse_route_log(text):
    """Violation count that the detailed router printed last."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("route log holds no violation count")
    if "Complete detail routing" not in text:
        raise FlowError("route log does not show detailed routing complete")
    return int(counts[-1])


def parse_slacks(text):
    """Worst setup and hold slack from the marked lines of the STA script."""
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^MUNAS_{kind.upper()}_SLACK\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one {kind} slack line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {found[0]}") from None
        if abs(value) > 1e6:
            raise FlowError(f"{kind} slack {value} means an unconstrained design")
        slacks[kind] = value
    unchecked = re.search(r"^MUNAS_UNCHECKED\s+(\d+)\s*$", text, re.MULTILINE)
    if unchecked is None:
        raise FlowError("no count of unconstrained endpoints")
    if int(unchecked.group(1)) != 0:
        raise FlowError("check_setup reports missing constraints or clocks")
    return slacks


# ----------------------------------------------------------------------------
# Flow and timing runs
# ----------------------------------------------------------------------------
STA_SCRIPT = """\
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
               -no_input_delay -loops -generated_clocks]
puts "MUNAS_UNCHECKED [expr {{$clean ? 0 : 1}}]"
puts "MUNAS_SETUP_SLACK [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "MUNAS_HOLD_SLACK [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
"""


def run_logged(command, log_path, env=None, cwd=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    return result.returncode


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    env = dict(os.environ, MUNAS_ROOT=str(ROOT), NUM_CORES=str(CORES))
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / DESIGN / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    started = time.monotonic()
    status = run_logged(command, work / "flow.log", env=env)
    elapsed = time.monotonic() - started
    if status != 0:
        raise FlowError(f"flow stopped with status {status}, see {work / 'flow.log'}")
    return elapsed


def run_sta(work, corner, results):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    lib = Path(pdk_root, LIB_DIR, CORNER_LIBS[corner])
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        lib=lib, netlist=results / "6_final.v", design=DESIGN,
        sdc=ROOT / "flow" / DESIGN / "constraint.sdc", spef=results / "6_final.spef",
        early=DERATE_EARLY, late=DERATE_LATE))
    log = work / f"sta_{corner}.log"
    status = run_logged(["sta", "-no_init", "-no_splash", "-exit", str(script)], log)
    text = log.read_text()
    if status != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    return parse_slacks(text)


def main():
    work = ROOT / "build" / "logic" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    elapsed = run_flow(work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for needed in (results / "6_final.v", results / "6_final.spef",
                   reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not needed.is_file():
            raise FlowError(f"flow left no {needed.name}")

    violations = parse_drc_report((reports / "5_route_drc.rpt").read_text())
    logged = parse_route_log((logs / "5_2_route.log").read_text())
    if violations != logged:
        raise FlowError(f"DRC report holds {violations} violations, route log {logged}")

    figures = {"drc_violations": violations}
    for corner in ("slow", "fast"):
        slacks = run_sta(work, corner, results)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    figures["flow_minutes"] = round(elapsed / 60.0, 2)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
