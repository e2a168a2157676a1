#!/usr/bin/env python3
# ==============================================================================
# run.py    trim_ctrl through the stock OpenROAD flow
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = ROOT / "build" / "flow"
STAGE    = Path("ihp-sg13g2") / "trim_ctrl" / "base"
THREADS  = 4
LIBERTY  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

REPORT_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs: .*"),
    re.compile(r"\tcomment: .*"),
    re.compile(r"\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+"),
)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def route_violations(report, log):
    """Violations left by detailed routing, from its report, checked against the count in its log."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    count = 0
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if not any(pattern.fullmatch(line) for pattern in REPORT_LINES):
            raise FlowError(f"{report}:{number}: unparsed line {line!r}")
        count += line.startswith("violation type:")

    if not log.is_file():
        raise FlowError(f"{log} is missing")
    counts = ROUTE_COUNT.findall(log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"{report} lists {count} violations and {log} counts {counts[-1]}")
    return count


def worst_slack(text):
    """Smaller of the setup and hold slack that timing.tcl prints once each."""
    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{name} printed {len(values)} times")
        try:
            slack = float(values[0])
        except ValueError:
            raise FlowError(f"{name} = {values[0]} is not a number") from None
        # OpenSTA reports 1e30 where no path is timed
        if not abs(slack) < 1e3:
            raise FlowError(f"{name} = {values[0]}: no timed path")
        slacks.append(slack)
    return min(slacks)


def unannotated_drivers(text):
    """Drivers on a net that the corner's SPEF leaves without parasitics, from timing.tcl's report."""
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)"
                      r"Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if not found:
        raise FlowError("no parasitic annotation report")
    listed = found.group(2).split()
    if len(listed) != int(found.group(1)):
        raise FlowError(f"the annotation report counts {found.group(1)} unannotated drivers and lists {len(listed)}")
    if int(found.group(3)):
        raise FlowError(f"{found.group(3)} drivers are partially annotated")
    unconnected = set(re.findall(r"^unconnected_driver = (\S+)$", text, re.MULTILINE))
    return [pin for pin in listed if pin not in unconnected]


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def run(command, log, env):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {done.returncode}, see {log}")
    return log.read_text()


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    kit       = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    library   = kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    rules     = kit / "libs.tech" / "librelane" / "openrcx" / "IHP_rcx_patterns.rules"
    if not rules.is_file():
        raise FlowError(f"{rules} is missing")

    # The flow's make is incremental, so every run starts from an empty folder.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # Flow
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"], WORK / "flow.log", env)
    results = WORK / "results" / STAGE
    violations = route_violations(WORK / "reports" / STAGE / "5_route_drc.rpt",
                                  WORK / "logs" / STAGE / "5_2_route.log")

    # Final timing, one corner at a time, each at its own RC
    slacks = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env, TIMING_CORNER=corner, TIMING_LIBERTY=str(library / liberty),
                          TIMING_RESULTS=str(results), TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"),
                          TIMING_RULES=str(rules), TIMING_SPEF=str(WORK / f"timing_{corner}.spef"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "flow/timing.tcl"],
                   WORK / f"timing_{corner}.log", corner_env)
        missed = unannotated_drivers(text)
        if missed:
            raise FlowError(f"{corner}: no parasitics on {', '.join(missed)}")
        slacks[corner] = worst_slack(text)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
