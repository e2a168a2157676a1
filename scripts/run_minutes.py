#!/usr/bin/env python3
# ==============================================================================
# run_minutes.py    minutes of every bench in a sign-off run folder
# ==============================================================================
# Each run folder holds run.log.cmd (command.log.cmd for a command bench),
# written as the run starts, and run.log (command.log), written until it
# ends. Every ngspice run is one thread that waits on nothing, so the span
# between the two files stands for its CPU time. The flow bench runs on
# four threads, so its span is less than its CPU time.

import sys
from collections import defaultdict
from pathlib import Path


def bench_minutes(root):
    minutes, runs = defaultdict(float), defaultdict(int)
    starts = sorted(Path(root).rglob("run.log.cmd")) + sorted(Path(root).rglob("command.log.cmd"))
    for command in starts:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        folder = command.parent.relative_to(root)
        bench = str(folder.parent)
        minutes[bench] += (log.stat().st_mtime - command.stat().st_mtime) / 60
        runs[bench] += 1
    if not runs:
        raise SystemExit(f"no runs under {root}")
    return minutes, runs


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: run_minutes.py RUN_FOLDER")
    minutes, runs = bench_minutes(Path(sys.argv[1]))
    print(f"{'bench':<40} {'runs':>5} {'minutes':>8}")
    for bench in sorted(minutes, key=minutes.get, reverse=True):
        print(f"{bench:<40} {runs[bench]:>5} {minutes[bench]:>8.1f}")
    print(f"{'all':<40} {sum(runs.values()):>5} {sum(minutes.values()):>8.1f}")


if __name__ == "__main__":
    main()
