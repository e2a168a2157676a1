# ==============================================================================
# __main__.py    prints a bench's figures from its run folder
# ==============================================================================

import argparse
import os
import sys
from bisect import bisect_right
from pathlib import Path

from model import simulate

from . import data, dynamics, figures, four_tap, transient
from .figures import MeasureError

# settled level: mean over the last 0.3 ns of a state, two print steps or more
WINDOW = 0.3e-9


TRIM_BITS = ("t0", "t1", "t2", "t3", "t4")


def trim_code(columns, index, vdd):
    return sum(1 << bit for bit, name in enumerate(TRIM_BITS) if columns[name][index] > vdd / 2)


def inl(folder, vdd):
    codes, outputs, lsb = data.sweep(folder / "inl_points.txt")
    return {"inl_max_lsb": figures.inl_lsb(codes, outputs, lsb), "lsb_mv": lsb * 1e3}


# the linearity sweep, -300 to +300 mV in 10 mV steps
LINEARITY_INPUTS_MV = list(range(-300, 301, 10))


def linearity(folder, vdd):
    rows = data.points(folder / "linearity_points.txt")
    found = sorted(row[0] * 1e3 for row in rows)
    if len(found) != len(LINEARITY_INPUTS_MV) or any(abs(mv - wanted) > 0.01
                                                      for mv, wanted in zip(found, LINEARITY_INPUTS_MV)):
        raise MeasureError(f"linearity needs the {len(LINEARITY_INPUTS_MV)} inputs from -300 to +300 mV "
                           f"in 10 mV steps, each once; {len(rows)} given")
    return {"endpoint_nl_pct": figures.endpoint_nl_pct([row[0] for row in rows], [row[1] for row in rows])}


def trimdac(folder, vdd):
    step, span = figures.trim_steps_lsb(*data.sweep(folder / "trimdac_points.txt"))
    return {"step_max_lsb": step, "range_lsb": span}


def ac(folder, vdd):
    columns = data.table(folder / "ac_response.txt", ("frequency", "vout"))
    return {"f3db_ghz": figures.f3db_hz(columns["frequency"], columns["vout"]) / 1e9}


def function(folder, vdd):
    columns = data.table(folder / "function_wave.txt", ("time", "vout", "vin", *transient.WEIGHT, "trim_done"))
    done = transient.first_rise(columns["time"], columns["trim_done"], vdd)
    states = transient.held_states(columns, vdd, done, fresh=True)
    wanted = [(state.volts, state.code) for state in data.schedule("function").states[1:]]
    transient.match_schedule([(state.volts, state.code) for state in states], wanted, "products after TRIM_DONE")
    points = [(state.volts, state.code, transient.window_mean(columns, "vout", state, WINDOW)) for state in states]
    return {"max_error_lsb": figures.function_error_lsb(points), "products": len(points)}


# read 0.1 ns before the next change
FOLLOW_DELAY = 4.9e-9


def weight_follow(folder, vdd):
    """Changes after TRIM_DONE whose code at the core differs from the pins FOLLOW_DELAY later."""
    columns = data.table(folder / "weight_follow_wave.txt",
                         ("time", *transient.WEIGHT, *transient.CORE_WEIGHT, "trim_done"))
    times = columns["time"]
    done = transient.first_rise(times, columns["trim_done"], vdd)
    changes = data.schedule("weight_follow").states[1:]
    if changes[0].time < done:
        raise MeasureError(f"the first change at {changes[0].time * 1e9:.4g} ns comes before TRIM_DONE")

    wrong = 0
    for state in changes:
        when = state.time + FOLLOW_DELAY
        if times[-1] < when:
            raise MeasureError(f"the run stops before {when * 1e9:.4g} ns")
        index = bisect_right(times, when) - 1
        pins = transient.weight_code(columns, index, vdd)
        if pins != state.code:
            raise MeasureError(f"the pins hold {pins:+d} at {when * 1e9:.4g} ns, where {state.code:+d} is scheduled")
        core = transient.weight_code(columns, index, vdd, transient.CORE_WEIGHT)
        if core != pins:
            wrong += 1
            print(f"weight_follow: pins {pins:+d} reach the core as {core:+d} at {when * 1e9:.4g} ns", file=sys.stderr)
    return {"wrong_codes": wrong, "changes": len(changes)}


def trim(folder, vdd):
    columns = data.table(folder / "trim_wave.txt", ("time", "vout", "vin", *transient.WEIGHT, "trim_done", "rst_n",
                                                     *TRIM_BITS))
    times = columns["time"]

    # first trial of the search
    release = transient.first_rise(times, columns["rst_n"], vdd)
    first_trial = None
    for index, time in enumerate(times):
        if time > release and trim_code(columns, index, vdd) != 16:
            first_trial = time
            break
    if first_trial is None:
        raise MeasureError("the trim code never left 10000")
    before = transient.span_mean(columns, "vout", first_trial - 2.5e-9, first_trial - 0.5e-9)

    # states after the trim
    done = transient.first_rise(times, columns["trim_done"], vdd)
    states = transient.held_states(columns, vdd, done)
    wanted = [(state.volts, state.code) for state in data.schedule("trim").states]
    transient.match_schedule([(state.volts, state.code) for state in states], wanted, "states after TRIM_DONE")
    output = {(state.volts, state.code): transient.window_mean(columns, "vout", state, WINDOW) for state in states}

    lsb = figures.lsb_from_fullscale(output[(0.3, 31)])
    return {"offset_before_lsb": abs(before) / lsb, "residual_lsb": abs(output[(0.0, 31)]) / lsb,
            "residual_m31_lsb": abs(output[(0.0, -31)]) / lsb, "trim_code": trim_code(columns, -1, vdd)}


def testmode(folder, vdd):
    columns = data.table(folder / "testmode_wave.txt", ("time", "vout", "vin", *transient.WEIGHT, "trim_done",
                                                         "test_en", "cmpout", "clk", *TRIM_BITS))
    scheduled = data.schedule("testmode").states[1:]
    done = transient.first_rise(columns["time"], columns["trim_done"], vdd)
    states = transient.held_states(columns, vdd, done, keys=("test_en",), fresh=True)
    transient.match_schedule([(state.volts, state.code, int(state.levels[0])) for state in states],
                             [(entry.volts, entry.code, entry.test_en) for entry in scheduled],
                             "testmode states after TRIM_DONE")

    # CMP_OUT decisions with the clock running
    checked = 0
    for state in states:
        found = transient.decisions(columns, vdd, state)
        if not found:
            raise MeasureError(f"no CMP_OUT decision after the first two clock cycles at {state.volts * 1e3:+.0f} mV")
        for time, high in found:
            if high != (state.volts > 0):
                raise MeasureError(f"CMP_OUT is {'high' if high else 'low'} at {time * 1e9:.4g} ns "
                                   f"for {state.volts * 1e3:+.0f} mV at code {state.code:+d}")
        checked += len(found)

    # DC gain in normal and test mode, from the operating points at the trim code
    modes = {0: {}, 1: {}}
    for mode, volts, code, output, pins in data.points(folder / "testmode_points.txt", columns=5):
        if mode not in modes or volts not in (0.3, -0.3) or code != int(code):
            raise MeasureError(f"testmode point ({mode:g}, {volts:g}, {code:g}) is not in the sweep")
        pair = modes[int(mode)].setdefault(int(code), {})
        if volts in pair:
            raise MeasureError(f"code {int(code):+d} at {volts * 1e3:+.0f} mV is measured twice")
        pair[volts] = pins if mode else output
    for mode, gains in modes.items():
        if sorted(gains) != list(range(-31, 32)):
            raise MeasureError(f"{('normal', 'test')[mode]} mode lacks some of codes -31 to +31")
        for code, pair in gains.items():
            if sorted(pair) != [-0.3, 0.3]:
                raise MeasureError(f"code {code:+d} lacks a product at one of +-300 mV in {('normal', 'test')[mode]} mode")
    normal = {code: (pair[0.3], pair[-0.3]) for code, pair in modes[0].items()}
    test = {code: (pair[0.3], pair[-0.3]) for code, pair in modes[1].items()}
    lsb = figures.lsb_from_fullscale(normal[31][0])

    return {"gain_match_ratio": figures.gain_match_ratio(normal, test, lsb), "codes": len(normal),
            "cmp_decisions": checked, "trim_code": trim_code(columns, -1, vdd)}


def run_testmode(folder, vdd):
    """The testmode transient, then its DC readings at the trim code that the transient ended on."""
    header, netlist = (os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    try:
        simulate.run("testmode", folder, header, netlist, None, ["testmode_wave.txt"])
        columns = data.table(folder / "testmode_wave.txt", ("time", *TRIM_BITS))
        found = {"found_trim": trim_code(columns, -1, vdd)}
        simulate.run("testmode_dc", folder, header, netlist, found, ["testmode_points.txt"])
    except simulate.SimulationError as error:
        raise MeasureError(str(error)) from None


CURRENT_NETS = ("ia", "ib", "cs1", "cs2", "oa", "ob", "dump", "load")


def currents(folder, vdd):
    """Peak DC current of each drawn net in uA, over trim 0, 16, 31, weight +-31, 0 and +-300 mV, 0."""
    rows = data.points(folder / "currents_points.txt", columns=3 + len(CURRENT_NETS))
    found = sorted((trim, weight, volts) for trim, weight, volts, *_ in rows)
    wanted = sorted((trim, weight, volts) for trim in (0, 16, 31) for weight in (31, 0, -31) for volts in (0.3, 0, -0.3))
    if found != wanted:
        raise MeasureError(f"currents needs the 27 points of trim 0, 16, 31, weight +-31, 0 and +-300, 0 mV, "
                           f"each once; {len(rows)} given")
    return {f"{net}_peak_ua": max(row[3 + index] for row in rows) for index, net in enumerate(CURRENT_NETS)}


BENCHES = {"inl": inl, "linearity": linearity, "trimdac": trimdac, "ac": ac, "function": function,
           "weight_follow": weight_follow, "trim": trim,
           "testmode": testmode, "four_tap": four_tap.compression, "four_tap_trim": four_tap.trim,
           "currents": currents, "settling": dynamics.settling, "supply": dynamics.supply}
# command benches, whose decks run before their figures are read
RUNS = {"testmode": run_testmode}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--run", action="store_true", help="run the bench's decks in the folder first")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    if args.run and args.bench not in RUNS:
        parser.error(f"{args.bench} is a deck bench, which signoff runs itself")
    try:
        if args.run:
            RUNS[args.bench](args.folder, vdd)
        results = BENCHES[args.bench](args.folder, vdd)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
