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
    library   = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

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

    # Final timing, one corner at a time
    slacks = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env, TIMING_LIBERTY=str(library / liberty), TIMING_RESULTS=str(results),
                          TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "flow/timing.tcl"],
                   WORK / f"timing_{corner}.log", corner_env)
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
