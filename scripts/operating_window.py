#!/usr/bin/env python3
# ==============================================================================
# operating_window.py    table of the core rows off nominal bias
# ==============================================================================

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gustapweight.limits.toml"

# row, heading, digits
ROWS = (("full_scale", "full scale, mV", 1), ("weight_inl", "weight INL, LSB", 3),
        ("endpoint_nl", "end-point NL, %", 2))
NOMINAL_IBIAS_UA = 140


def limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return {name: (rows[name].get("min"), rows[name].get("max")) for name, _, _ in ROWS}


def read(path):
    """{(corner, cm_offset, ibias_scale): {row: value}} from a values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = {}
    for line in csv.DictReader(path.open()):
        words = line["where"].split()
        settings = dict(word.split("=", 1) for word in words[1:])
        if set(settings) != {"cm_offset", "ibias_scale"}:
            raise SystemExit(f"{path}: '{line['where']}' does not give cm_offset and ibias_scale")
        try:
            key = (words[0], float(settings["cm_offset"]), float(settings["ibias_scale"]))
            found.setdefault(key, {})[line["row"]] = float(line["value"])
        except ValueError:
            raise SystemExit(f"{path}: '{line['where']}, {line['value']}' is not a number") from None
    if not found:
        raise SystemExit(f"{path} holds no rows")
    return found


def holds(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def table(found, bounds, corners):
    """Lines of the table; a figure outside its limit is marked with *. Fails on a missing figure."""
    missing = [f"{row} at {corner} {cm:+g} V {scale:g}" for corner, cm, scale in found
               for row, _, _ in ROWS if row not in found[(corner, cm, scale)]]
    if missing:
        raise SystemExit(f"no figure for {len(missing)} runs, for example {missing[0]}")
    points = sorted({(cm, scale) for _, cm, scale in found})
    absent = [f"{corner} {cm:+g} V {scale:g}" for corner in corners for cm, scale in points
              if (corner, cm, scale) not in found]
    if absent:
        raise SystemExit(f"no runs at {', '.join(absent[:4])}")
    lines = [f"{'corner':<8} {'cm offset, mV':>13} {'IBIAS, uA':>10} " + " ".join(f"{head:>16}" for _, head, _ in ROWS)]
    failed = 0
    for corner in corners:
        for cm, scale in points:
            figures = found[(corner, cm, scale)]
            cells = []
            for row, _, digits in ROWS:
                mark = " " if holds(figures[row], bounds[row]) else "*"
                failed += mark == "*"
                cells.append(f"{figures[row]:>15.{digits}f}{mark}")
            lines.append(f"{corner:<8} {cm * 1e3:>+13.0f} {NOMINAL_IBIAS_UA * scale:>10.1f} " + " ".join(cells))
    lines.append(f"{failed} figures outside their limits (marked *)")
    return lines


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: operating_window.py VALUES_CSV CORNERS")
    print("\n".join(table(read(sys.argv[1]), limits(), sys.argv[2].split(","))))


if __name__ == "__main__":
    main()
