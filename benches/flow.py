#!/usr/bin/env python3
"""OpenROAD flow bench of the logic"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import flow_report  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = {"slow": "WC_NLDM_LIB_FILES_T", "fast": "BC_NLDM_LIB_FILES_T", "typical": "TC_NLDM_LIB_FILES_T"}
THRESHOLDS = ("R", "L")
STAGE = re.compile(r"^(\d_\S+)\s+(\d+)\s+\d+\s+[0-9a-f]{20}$")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make_command(flow_home, folders, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"FLOW_HOME={flow_home}", *(f"{name}={path}" for name, path in folders.items()),
            f"NUM_CORES={cores}", *targets]


def flow_variables(flow_home, folders, names):
    """Return the flow's values of the named make variables, each a list of words."""
    result = subprocess.run(make_command(flow_home, folders, 1, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, cwd=folders["WORK_HOME"])
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"the flow gives no {', '.join(missing) or 'variables'}: {result.stderr.strip()}")
    return values


def run_logged(command, log, env=None, cwd=None):
    """Run a command into a log file, print the flow's stage lines as they come, and return its exit code."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=env, cwd=cwd)
        for line in process.stdout:
            handle.write(line)
            stage = STAGE.match(line.strip())
            if stage:
                print(f"flow: {stage.group(1)} took {stage.group(2)} s", flush=True)
        return process.wait()


def tail(path, count=20):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def main():
    # Work only in the sign-off folder or a temporary one
    sys.dont_write_bytecode = True
    given = os.environ.get("SIGNOFF_DIR")
    work = Path(given) if given else Path(tempfile.mkdtemp(prefix="flow_"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow: working in {work}", flush=True)

    # Stop on a missing tool or flow
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} not found", flush=True)
            return 2
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").exists():
        print("flow: FLOW_HOME does not hold the OpenROAD flow scripts", flush=True)
        return 2
    folders = {"WORK_HOME": work, "RESULTS_DIR": work / "results", "LOG_DIR": work / "logs",
               "REPORTS_DIR": work / "reports", "OBJECTS_DIR": work / "objects"}
    cores = os.environ.get("NUM_CORES") or str(os.cpu_count() or 1)
    started = time.time()

    # Synthesise, place and route
    print(f"flow: running the flow to detailed routing on {cores} cores", flush=True)
    make_log = work / "flow_make.log"
    if run_logged(make_command(flow_home, folders, cores, "route"), make_log, cwd=work) != 0:
        print(f"flow: the flow failed, see {make_log}\n{tail(make_log)}", flush=True)
        return 1
    routed = folders["RESULTS_DIR"] / "5_route.odb"
    route_log = folders["LOG_DIR"] / "5_2_route.log"
    for path in (routed, route_log):
        if not path.exists():
            print(f"flow: the flow left no {path}", flush=True)
            return 1

    # Extract the routed parasitics, then time each corner with its Liberty alone. The
    # corners are the kit's own lists, in every threshold that the flow may use, and not the
    # flow's, so that a slip in the flow's corners cannot reach the timing.
    try:
        variables = flow_variables(flow_home, folders, ["RCX_RULES", *CORNERS.values()])
    except RuntimeError as error:
        print(f"flow: {error}", flush=True)
        return 1
    libraries = {corner: [path.replace("PLACEHOLDER", threshold) for threshold in THRESHOLDS
                          for path in variables[name]] for corner, name in CORNERS.items()}
    spef = folders["RESULTS_DIR"] / "5_route.spef"
    environment = dict(os.environ, ROUTED_ODB=str(routed), ROUTED_SPEF=str(spef),
                       RCX_RULES=variables["RCX_RULES"][0], LOGIC_FLOW_DIR=str(FLOW),
                       LOGIC_SDC=str(FLOW / "rx_logic.sdc"))
    steps = [("extract", FLOW / "extract.tcl", {})]
    for corner in CORNERS:
        steps.append((corner, FLOW / "report.tcl",
                      {"REPORT_CORNER": corner, "REPORT_LIBS": " ".join(libraries[corner]),
                       "REPORT_FILE": str(folders["REPORTS_DIR"] / f"corner_{corner}.rpt")}))
    for step, script, extra in steps:
        print(f"flow: {step}", flush=True)
        log = folders["LOG_DIR"] / f"7_{step}.log"
        command = ["openroad", "-exit", "-no_init", "-threads", "1", str(script)]
        if run_logged(command, log, env=dict(environment, **extra), cwd=work) != 0:
            print(f"flow: {step} failed, see {log}\n{tail(log)}", flush=True)
            return 1

    # Read the figures, and stop on any report that is missing or unread
    try:
        reports = {corner: (folders["REPORTS_DIR"] / f"corner_{corner}.rpt").read_text()
                   for corner in CORNERS}
        figures = {}
        for corner in ("slow", "fast"):
            for check in ("setup", "hold"):
                figures[f"{check}_slack_{corner}_ns"] = flow_report.worst_slack_ns(reports[corner], check)
        figures["route_violations"] = flow_report.route_violations(route_log.read_text())
        figures["logic_power_mw"] = flow_report.total_power_mw(reports["typical"])
        counts = {corner: flow_report.cell_count(report) for corner, report in reports.items()}
        if len(set(counts.values())) != 1:
            raise flow_report.ReportError(f"the corners count different cells: {counts}")
        figures["cells"] = counts["slow"]
        for corner, report in reports.items():
            loose = flow_report.unconstrained(report)
            if loose:
                raise flow_report.ReportError(f"{corner}: check_setup lists {len(loose)} lines, first {loose[0]}")
    except (OSError, flow_report.ReportError) as error:
        print(f"flow: {error}", flush=True)
        return 1

    print(f"flow: took {time.time() - started:.0f} s and {cpu_seconds():.0f} CPU s; power at the typical "
          "corner with 0.1 transitions a clk_word cycle on the word inputs and 0.5 a clk_des cycle "
          "on the demux inputs", flush=True)
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"logic_power_mw = {figures['logic_power_mw']:.4f}")
    print(f"cells = {figures['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
