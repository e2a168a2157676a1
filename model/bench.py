# ==============================================================================
# bench.py    block runs, model parameters and the transistor comparison
# ==============================================================================

import os
import resource
import sys
from pathlib import Path

from measure import data, figures
from measure.figures import MeasureError

from . import parameters, simulate
from .tap import ModelError, Tap, interpolate2

VI_LEVELS   = 11
NODE_LEVELS = 6
CODES       = 32


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise simulate.SimulationError(f"{name} is not set; the bench runs under signoff")
    return value


def _cpu_seconds():
    usages = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


def _sweep(table, count, inner, outer, values):
    """A nested dc sweep as rows of the outer source, each over the inner one."""
    length = len(table[inner])
    if length % count:
        raise simulate.SimulationError(f"a nested sweep of {length} points is not {count} rows")
    size = length // count
    rows = [table[values][start:start + size] for start in range(0, length, size)]
    return table[inner][:size], [table[outer][start] for start in range(0, length, size)], rows


def _zero_input_level(vi, source, resistance):
    """Levels of SA and SUMN at zero input, where the V-I current alone meets the array and the load."""
    level = vi["levels_v"][len(vi["levels_v"]) // 2]
    for _ in range(100):
        current = interpolate2(vi["levels_v"], vi["inputs_v"], vi["straight"]["ia_a"], level, 0.0)
        following = interpolate2(source["nodes_v"], source["currents_a"], source["level_a_v"], resistance * current,
                                 current)
        if abs(following - level) < 1e-9:
            return following, resistance * current
        level = following
    raise ModelError("the zero-input source level did not settle")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_parameters(folder, header, netlist):
    """Runs every block deck and gathers the model's parameters."""
    run = lambda name, outputs, given=None: simulate.run(name, folder, header, netlist, given, outputs)

    # array input characteristic at code +31
    run("model_source_node", ["model_source_node.txt"])
    table = simulate.columns(folder / "model_source_node.txt")
    currents, nodes, level_a = _sweep(table, NODE_LEVELS, "side", "node", "source_a")
    _, _, level_b = _sweep(table, NODE_LEVELS, "side", "node", "source_b")
    source = {"currents_a": currents, "nodes_v": nodes,
              "level_a_v": level_a, "level_b_v": level_b}

    # V-I table of both pairs
    run("model_vi", ["model_vi_straight.txt", "model_vi_crossed.txt"])
    vi = {}
    for pair in ("straight", "crossed"):
        table = simulate.columns(folder / f"model_vi_{pair}.txt")
        inputs, levels, ia = _sweep(table, VI_LEVELS, "v-sweep", "level", "ia")
        _, _, ib = _sweep(table, VI_LEVELS, "v-sweep", "level", "ib")
        vi |= {"inputs_v": inputs, "levels_v": levels, pair: {"ia_a": ia, "ib_a": ib}}

    # load resistance from the end points of its sweep
    run("model_load", ["model_load.txt", "model_noise_load.txt"])
    table = simulate.columns(folder / "model_load.txt")
    span = table["current"][-1] - table["current"][0]
    load = {"r_sump_ohm": (table["node_p"][-1] - table["node_p"][0]) / span,
            "r_sumn_ohm": (table["node_n"][-1] - table["node_n"][0]) / span}
    load_noise = simulate.columns(folder / "model_noise_load.txt")

    # trim currents and current noise, SA and SB held at the zero-input level
    level, node = _zero_input_level(vi, source, load["r_sumn_ohm"])
    run("model_trim", ["model_trim.txt", "model_noise_sources.txt"], {"vsource": level})
    rows = [line.split() for line in (folder / "model_trim.txt").read_text().splitlines() if line.startswith("trim")]
    trim = {"codes": [float(row[1]) for row in rows], "into_sa_a": [float(row[2]) for row in rows],
            "into_sb_a": [float(row[3]) for row in rows]}
    sources_noise = simulate.columns(folder / "model_noise_sources.txt")

    # input pole of the V-I pair behind its 50 ohm source
    text = run("model_input", [], {"vsource": level})
    f_input = simulate.printed(text, "finput_ghz") * 1e9

    # noise of the conducting array units at the zero-input levels
    run("model_array_noise", ["model_noise_array.txt"], {"vsource": level, "vnode": node})
    array_noise = simulate.columns(folder / "model_noise_array.txt")
    if not load_noise["frequency"] == sources_noise["frequency"] == array_noise["frequency"]:
        raise simulate.SimulationError("the noise runs have different frequencies")

    # output shares of both array sides
    run("model_array", ["model_array.txt"])
    table = simulate.columns(folder / "model_array.txt")
    size = CODES * NODE_LEVELS
    if len(table["current"]) % size:
        raise simulate.SimulationError(f"the array sweep holds {len(table['current'])} points, not whole grids")
    array = {"currents_a": [], "levels_v": None, "share_a": [], "share_b": []}
    for start in range(0, len(table["current"]), size):
        grid = {name: values[start:start + size] for name, values in table.items()}
        current = grid["current"][0]
        _, nodes, output_a = _sweep(grid, NODE_LEVELS, "v-sweep", "level", "output_a")
        _, _, output_b = _sweep(grid, NODE_LEVELS, "v-sweep", "level", "output_b")
        array["currents_a"].append(current)
        array["levels_v"] = nodes
        array["share_a"].append([[value / current for value in row] for row in output_a])
        array["share_b"].append([[value / current for value in row] for row in output_b])

    # source-node and summing-node capacitance, with three further taps and alone
    text = run("budget", [])
    poles = {"f_input_hz": f_input, "c_source_f": simulate.printed(text, "cs_ff") * 1e-15,
             "c_sum_f": simulate.printed(text, "csum_ff") * 1e-15}
    text = run("model_node", [])
    poles["c_sum_alone_f"] = simulate.printed(text, "csum_ff") * 1e-15

    noise = {"frequencies_hz": sources_noise["frequency"], "sources_a_rthz": sources_noise["density"],
             "array_a_rthz": array_noise["density"], "load_v_rthz": load_noise["density"]}
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vi": vi, "source_node": source, "trim": trim,
            "array": array, "load": load, "poles": poles, "noise": noise}


def built_model():
    """Runs the block decks in the signoff run's folder and returns it, the corner's files and the tap."""
    folder = Path(_environment("SIGNOFF_DIR"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    parameters.save(folder / "model_parameters.json", block_parameters(folder, header, netlist))
    return folder, header, netlist, Tap.from_file(folder / "model_parameters.json")


def transistor_transfer(folder, header, netlist):
    """SUMP - SUMN of the core at code +31, from the deck of the linearity bench."""
    simulate.run("linearity", folder, header, netlist, None, ["linearity_points.txt"])
    rows = data.points(folder / "linearity_points.txt")
    return [row[0] for row in rows], [row[1] for row in rows]


def transistor_bandwidth(folder, header, netlist):
    """-3 dB point of the core with three further taps, from the deck of the ac bench."""
    simulate.run("ac", folder, header, netlist, None, ["ac_response.txt"])
    columns = data.table(folder / "ac_response.txt", ("frequency", "vout"))
    return figures.f3db_hz(columns["frequency"], columns["vout"])


def transistor_inl(folder, header, netlist):
    """Per-code INL at +150 mV in LSB, from the deck of the inl bench."""
    simulate.run("inl", folder, header, netlist, None, ["inl_points.txt"])
    return figures.inl_errors_lsb(*data.sweep(folder / "inl_points.txt"))


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def main(arguments=()):
    if arguments:
        print("model bench: takes no arguments", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, tap = built_model()
        inputs, outputs = transistor_transfer(folder, header, netlist)
        core_f3db = transistor_bandwidth(folder, header, netlist)
        core_inl = transistor_inl(folder, header, netlist)

        model_outputs = tap.transfer(31, inputs)
        model_nl = figures.endpoint_nl_pct(inputs, model_outputs)
        transistor_nl = figures.endpoint_nl_pct(inputs, outputs)
        lsb = tap.lsb()
        input_pole, source_pole, output_pole = tap.poles_hz()
        f3db = tap.f3db_hz()
        codes, model_outputs_150, inl = tap.inl(0.15)
        model_inl = figures.inl_errors_lsb(codes, model_outputs_150, lsb)
        inl_diff = max(abs(model_inl[code] - core_inl[code]) for code in codes)
        point = tap.operating_point(0.0, 31)
        units = tap.unit_weights("a", point.side_a) + tap.unit_weights("b", point.side_b)
        results = {
            "nl_diff_pp":              abs(model_nl - transistor_nl),
            "nl_model_pct":            model_nl,
            "nl_transistor_pct":       transistor_nl,
            "fullscale_model_mv":      tap.output(0.3, 31) * 1e3,
            "fullscale_transistor_mv": outputs[inputs.index(max(inputs))] * 1e3,
            "transfer_error_max_lsb":  max(abs(model - transistor)
                                           for model, transistor in zip(model_outputs, outputs)) / lsb,
            "offset_lsb":              tap.offset_lsb(),
            "trim_step_max_lsb":       max(abs(step) for step in tap.trim_steps_lsb()),
            "inl_150mv_lsb":           inl,
            "inl_core_150mv_lsb":      max(abs(value) for value in core_inl.values()),
            "inl_diff_max_lsb":        inl_diff,
            "unit_error_max":          max(abs(weight - 2 ** (index % 5)) / 2 ** (index % 5)
                                           for index, weight in enumerate(units)),
            "gm_w_ms":                 tap.gm_w() * 1e3,
            "f_input_ghz":             input_pole / 1e9,
            "c_source_ff":             tap.c_source * 1e15,
            "f_source_ghz":            source_pole / 1e9,
            "r_load_ohm":              tap.r_load,
            "c_sum_ff":                tap.c_sum * 1e15,
            "c_sum_alone_ff":          tap.c_sum_alone * 1e15,
            "f_output_ghz":            output_pole / 1e9,
            "f3db_ghz":                f3db / 1e9,
            "f3db_core_ghz":           core_f3db / 1e9,
            "f3db_ratio":              f3db / core_f3db,
            "bandwidth_error_pct":     100 * abs(f3db / core_f3db - 1),
            "vout_noise_uv":           tap.output_noise_rms() * 1e6,
            "lsb_mv":                  lsb * 1e3,
        }
    except (simulate.SimulationError, parameters.ParameterError, ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {_cpu_seconds():.1f}")
    return 0
