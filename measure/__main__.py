# ==============================================================================
# __main__.py    prints a bench's figures from its run folder
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import data, figures, transient
from .figures import MeasureError


def inl(folder, vdd):
    rows = data.points(folder / "inl_points.txt")
    lsb = figures.lsb_from_fullscale(data.points(folder / "inl_points.txt", "fullscale", 1)[0][0])
    return {"inl_max_lsb": figures.inl_lsb([row[0] for row in rows], [row[1] for row in rows], lsb), "lsb_mv": lsb * 1e3}


def linearity(folder, vdd):
    rows = data.points(folder / "linearity_points.txt")
    return {"endpoint_nl_pct": figures.endpoint_nl_pct([row[0] for row in rows], [row[1] for row in rows])}


def trimdac(folder, vdd):
    rows = data.points(folder / "trimdac_points.txt")
    lsb = figures.lsb_from_fullscale(data.points(folder / "trimdac_points.txt", "fullscale", 1)[0][0])
    return {"step_max_lsb": figures.step_max_lsb([row[0] for row in rows], [row[1] for row in rows], lsb)}


def ac(folder, vdd):
    columns = data.table(folder / "ac_response.txt")
    return {"f3db_ghz": figures.f3db_hz(columns["frequency"], columns["vout"]) / 1e9}


def function(folder, vdd):
    columns = data.table(folder / "function_wave.txt")
    done = transient.first_rise(columns["time"], columns["trim_done"], vdd)
    states = transient.settled_states(columns, vdd, done + 1e-9)
    return {"max_error_lsb": figures.function_error_lsb([state[:3] for state in states]), "products": len(states)}


def trim(folder, vdd):
    columns = data.table(folder / "trim_wave.txt")
    times = columns["time"]
    release = transient.first_rise(times, columns["rst_n"], vdd)
    code = [sum(1 << bit for bit in range(5) if columns[f"t{bit}"][index] > vdd / 2) for index in range(len(times))]
    first_trial = next((times[index] for index in range(len(times)) if times[index] > release and code[index] != 16), None)
    if first_trial is None:
        raise MeasureError("the trim code never left 10000")
    before = [value for time, value in zip(times, columns["vout"]) if first_trial - 2.5e-9 <= time <= first_trial - 0.5e-9]
    if not before:
        raise MeasureError("no sample before the first trial")
    done = transient.first_rise(times, columns["trim_done"], vdd)
    states = {(volts, weight): output for volts, weight, output, _ in transient.settled_states(columns, vdd, done + 1e-9)}
    for wanted in ((0.0, 31), (0.0, -31), (0.3, 31)):
        if wanted not in states:
            raise MeasureError(f"no settled state at {wanted[0] * 1e3:.0f} mV and code {wanted[1]:+d}")
    lsb = figures.lsb_from_fullscale(states[(0.3, 31)])
    return {"offset_before_lsb": abs(sum(before) / len(before)) / lsb, "residual_lsb": abs(states[(0.0, 31)]) / lsb,
            "residual_m31_lsb": abs(states[(0.0, -31)]) / lsb, "trim_code": code[-1]}


def testmode(folder, vdd):
    columns = data.table(folder / "testmode_wave.txt")
    done = transient.first_rise(columns["time"], columns["trim_done"], vdd)
    normal, test = {}, {}
    for mode, output in ((normal, "vout"), (test, "vtest")):
        chosen = dict(columns, vout=columns[output])
        enabled = columns["test_en"]
        for volts, code, value, end in transient.settled_states(chosen, vdd, done + 1e-9, keys=("test_en",)):
            index = min(range(len(columns["time"])), key=lambda i: abs(columns["time"][i] - end))
            if (enabled[index] > vdd / 2) == (mode is test) and abs(volts) == 0.3:
                mode.setdefault(code, [None, None])[0 if volts > 0 else 1] = value
    for mode in (normal, test):
        for code, pair in list(mode.items()):
            if None in pair:
                raise MeasureError(f"code {code:+d} lacks a product at one of +-300 mV")
    if 31 not in normal:
        raise MeasureError("no normal-mode product at code +31")
    lsb = figures.lsb_from_fullscale(normal[31][0])
    return {"gain_match_ratio": figures.gain_match_ratio(normal, test, lsb), "codes": len(normal)}


BENCHES = {"inl": inl, "linearity": linearity, "trimdac": trimdac, "ac": ac, "function": function, "trim": trim,
           "testmode": testmode}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    try:
        results = BENCHES[args.bench](args.folder, vdd)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
