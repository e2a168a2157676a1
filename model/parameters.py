# ==============================================================================
# parameters.py    parameter file of the tap model
# ==============================================================================

import json
import math
from pathlib import Path

CODES = 32


class ParameterError(Exception):
    """The parameter file is missing, unreadable or incomplete."""


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number")
    if positive and not value > 0:
        raise ParameterError(f"{where} is {value}, not positive")
    return float(value)


def _row(values, where, length=None, positive=False):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{where} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where} holds {len(values)} values, not {length}")
    return [_number(value, f"{where}[{index}]", positive) for index, value in enumerate(values)]


def _rising(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{where} does not rise")
    return values


def _grid(rows, where, count, length):
    if not isinstance(rows, list) or len(rows) != count:
        raise ParameterError(f"{where} is not {count} rows")
    return [_row(row, f"{where}[{index}]", length) for index, row in enumerate(rows)]


def _section(data, name):
    section = data.get(name)
    if not isinstance(section, dict):
        raise ParameterError(f"section {name} is missing")
    return section


def _key(section, name, where):
    if name not in section:
        raise ParameterError(f"{where}.{name} is missing")
    return section[name]


# ------------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------------

def check(data):
    """The parameter set with every table checked for shape, order and finite values."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter file does not hold one object")

    vi = _section(data, "vi")
    inputs = _rising(_row(_key(vi, "inputs_v", "vi"), "vi.inputs_v"), "vi.inputs_v")
    levels = _rising(_row(_key(vi, "levels_v", "vi"), "vi.levels_v"), "vi.levels_v")
    if len(inputs) < 3 or len(levels) < 2:
        raise ParameterError("vi needs three or more inputs and two or more source levels")
    for pair in ("straight", "crossed"):
        tables = _key(vi, pair, "vi")
        if not isinstance(tables, dict):
            raise ParameterError(f"vi.{pair} is not a pair of tables")
        for side in ("ia_a", "ib_a"):
            _grid(_key(tables, side, f"vi.{pair}"), f"vi.{pair}.{side}", len(levels), len(inputs))

    source = _section(data, "source_node")
    currents = _rising(_row(_key(source, "currents_a", "source_node"), "source_node.currents_a", positive=True),
                       "source_node.currents_a")
    nodes = _rising(_row(_key(source, "nodes_v", "source_node"), "source_node.nodes_v"), "source_node.nodes_v")
    if len(currents) < 2 or len(nodes) < 2:
        raise ParameterError("source_node needs two or more side currents and node levels")
    for side in ("level_a_v", "level_b_v"):
        for index, row in enumerate(_grid(_key(source, side, "source_node"), f"source_node.{side}", len(nodes),
                                          len(currents))):
            _rising(row, f"source_node.{side}[{index}]")

    trim = _section(data, "trim")
    codes = _row(_key(trim, "codes", "trim"), "trim.codes")
    if sorted(codes) != [15.0, 16.0, 17.0]:
        raise ParameterError("trim.codes must be 15, 16 and 17")
    for side in ("into_sa_a", "into_sb_a"):
        _row(_key(trim, side, "trim"), f"trim.{side}", 3, positive=True)

    array = _section(data, "array")
    sides = _rising(_row(_key(array, "currents_a", "array"), "array.currents_a", positive=True), "array.currents_a")
    nodes = _rising(_row(_key(array, "levels_v", "array"), "array.levels_v"), "array.levels_v")
    if len(sides) < 2 or len(nodes) < 2:
        raise ParameterError("array needs two or more side currents and node levels")
    for side in ("share_a", "share_b"):
        shares = _key(array, side, "array")
        if not isinstance(shares, list) or len(shares) != len(sides):
            raise ParameterError(f"array.{side} is not {len(sides)} grids")
        for index, grid in enumerate(shares):
            _grid(grid, f"array.{side}[{index}]", len(nodes), CODES)

    load = _section(data, "load")
    for side in ("r_sump_ohm", "r_sumn_ohm"):
        _number(_key(load, side, "load"), f"load.{side}", positive=True)

    poles = _section(data, "poles")
    for name in ("f_input_hz", "c_source_f", "c_sum_f", "c_sum_alone_f"):
        _number(_key(poles, name, "poles"), f"poles.{name}", positive=True)

    noise = _section(data, "noise")
    frequencies = _rising(_row(_key(noise, "frequencies_hz", "noise"), "noise.frequencies_hz", positive=True),
                          "noise.frequencies_hz")
    for name in ("sources_a_rthz", "array_a_rthz", "load_v_rthz"):
        _row(_key(noise, name, "noise"), f"noise.{name}", len(frequencies))
    return data


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path} is not readable JSON: {error}") from None
    return check(data)


def save(path, data):
    Path(path).write_text(json.dumps(check(data), indent=1) + "\n")
