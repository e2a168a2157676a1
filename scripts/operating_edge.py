#!/usr/bin/env python3
# ==============================================================================
# operating_edge.py    bisects one bias setting to the edge of a row
# ==============================================================================

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gustapweight.toml"
LIMITS = ROOT / "signoff" / "gustapweight.limits.toml"


def row_of(name, path=LIMITS):
    """(bench, lowest, highest) of a specification row."""
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        if row["name"] == name:
            return row["figure"].split(".")[0], row.get("min"), row.get("max")
    raise SystemExit(f"{path} has no row {name}")


def worst(path, name, corners, low, high):
    """(value, corner) of the worst figure of the row over the corners, from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = {}
    for line in csv.DictReader(path.open()):
        if line["row"] == name:
            found[line["where"].split()[0]] = float(line["value"])
    if sorted(found) != sorted(corners):
        raise SystemExit(f"{path} gives {name} at {', '.join(sorted(found)) or 'no corner'}, not at every one of "
                         f"{', '.join(corners)}")
    pick = min if low is not None else max
    corner = pick(found, key=found.get)
    value = found[corner]
    return value, corner, (low is None or value >= low) and (high is None or value <= high)


def simulate(bench, setting, value, fixed, corners, jobs, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--at", f"{setting}={value:.6g}", *[word for one in fixed for word in ("--at", one)], "--out", str(out)]
    # A missed row makes signoff return 1; the figures are read from its table instead.
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, check=False)
    return out / "spec" / "values.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="operating_edge.py")
    parser.add_argument("row")
    parser.add_argument("setting")
    parser.add_argument("holds", type=float, help="a value where the row holds at every corner")
    parser.add_argument("fails", type=float, help="a value where it fails at one corner or more")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="another setting, held")
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    bench, low, high = row_of(args.row)
    corners = args.corners.split(",")

    def run(label, value):
        values = simulate(bench, args.setting, value, args.at, corners, args.j, args.out / label)
        figure, corner, good = worst(values, args.row, corners, low, high)
        print(f"{label:<8} {args.setting} = {value:<10.6g} {args.row} = {figure:<10.5g} at {corner:<8} "
              f"{'holds' if good else 'fails'}", flush=True)
        return good

    good, bad = args.holds, args.fails
    if not run("holds", good) or run("fails", bad):
        raise SystemExit("the two ends must hold and fail; give others")
    for step in range(args.steps):
        middle = (good + bad) / 2
        if run(f"step{step + 1}", middle):
            good = middle
        else:
            bad = middle
    print(f"edge of {args.row}: holds at {args.setting} = {good:.6g}, fails at {bad:.6g}"
          + "".join(f", {one}" for one in args.at))


if __name__ == "__main__":
    sys.exit(main())
