# ==============================================================================
# draws.py    mismatch draws from the block runs, trimmed INL record
# ==============================================================================

import json
import math
import random
import re
import statistics
import sys
from pathlib import Path

from measure import figures
from measure.figures import MeasureError

from . import ParameterError, parameters
from .tap import Mismatch, ModelError, Tap

# bench folder, figure printed by its deck, scale to a relative error
FIGURES = {
    "units_a":   ("unit_weights",   [f"unit_a_{bit}" for bit in range(5)], 1.0),
    "units_b":   ("unit_weights",   [f"unit_b_{bit}" for bit in range(5)], 1.0),
    "pair":      ("vi_pair",        ["mismatch_pct"], 0.01),
    "load":      ("load",           ["mismatch_pct"], 0.01),
    "trim_bits": ("trim_dac_block", [f"bit_error_{bit}" for bit in range(5)], 1.0),
}
LEAST_SAMPLES = 20
INL_LIMIT     = 0.5


class DrawError(Exception):
    """The block runs or the statistics file can't give the draws."""


# ------------------------------------------------------------------------------
# Statistics of the block runs
# ------------------------------------------------------------------------------

def printed(log):
    """Every 'name = number' that a deck printed."""
    values = {}
    for name, word in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", Path(log).read_text(errors="replace")):
        try:
            values[name] = float(word)
        except ValueError:
            raise DrawError(f"{log}: {name} = {word} is not a number") from None
    return values


def sample_logs(folder, bench):
    """run.log of every mismatch sample of one bench under a signoff sim folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*_sample_*/run.log"))
    if len(logs) < LEAST_SAMPLES:
        raise DrawError(f"{folder} holds {len(logs)} samples of {bench}, fewer than {LEAST_SAMPLES}")
    return logs


def sigmas(folders):
    """Standard deviation of each relative error over the samples, from the block runs in folders."""
    result = {"samples": {}}
    for name, (bench, keys, scale) in FIGURES.items():
        found = [folder for folder in folders if list(Path(folder).glob(f"spec/{bench}/*_sample_*"))]
        if len(found) != 1:
            raise DrawError(f"{bench} samples are in {len(found)} of the given folders, not one")
        logs = sample_logs(found[0], bench)
        rows = [printed(log) for log in logs]
        for log, row in zip(logs, rows):
            missing = [key for key in keys if key not in row]
            if missing:
                raise DrawError(f"{log} prints no {missing[0]}")
        values = [statistics.stdev(row[key] * scale for row in rows) for key in keys]
        result[name] = values if len(values) > 1 else values[0]
        result["samples"][name] = len(rows)
    return result


def load_sigmas(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DrawError(f"{path} is not readable JSON: {error}") from None
    for name in FIGURES:
        value = data.get(name)
        values = value if isinstance(value, list) else [value]
        if len(values) not in (1, 5) or not all(isinstance(item, (int, float)) and math.isfinite(item)
                                                 and item >= 0 for item in values):
            raise DrawError(f"{path}: {name} is not one or five sigmas")
    return data


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def draw(sigma, generator):
    """One mismatch draw. Both V-I pairs take the pair's sigma, each its own draw."""
    gauss = generator.gauss
    return Mismatch(units_a=tuple(gauss(0, value) for value in sigma["units_a"]),
                    units_b=tuple(gauss(0, value) for value in sigma["units_b"]),
                    pair_straight=gauss(0, sigma["pair"]), pair_crossed=gauss(0, sigma["pair"]),
                    load=gauss(0, sigma["load"]),
                    trim_bits=tuple(gauss(0, value) for value in sigma["trim_bits"]))


def trimmed_inl(data, mismatch, volts=0.15):
    """Trim code that the search ends on, and the end-point INL at volts with it, in LSB."""
    tap = Tap(data, mismatch)
    code = tap.trim_search()
    codes = list(range(-31, 32))
    outputs = [tap.output(volts, weight, code) for weight in codes]
    lsb = figures.lsb_from_fullscale(tap.output(0.3, 31, code))
    return code, figures.inl_lsb(codes, outputs, lsb)


def record(data, sigma, count, seed):
    generator = random.Random(seed)
    return [trimmed_inl(data, draw(sigma, generator)) for _ in range(count)]


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def statistics_main(arguments):
    if not arguments:
        print("usage: python3 -m model statistics SIGNOFF_SIM_FOLDER ...", file=sys.stderr)
        return 2
    try:
        result = sigmas(arguments)
    except (DrawError, statistics.StatisticsError) as error:
        print(f"model statistics: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


def main(arguments):
    if len(arguments) not in (2, 4) or (len(arguments) == 4 and arguments[2] != "--count"):
        print("usage: python3 -m model draws PARAMETER_FILE STATISTICS_FILE [--count N]", file=sys.stderr)
        return 2
    count = int(arguments[3]) if len(arguments) == 4 else 1000
    try:
        data = parameters.load(arguments[0])
        sigma = load_sigmas(arguments[1])
        nominal = trimmed_inl(data, Mismatch())
        rows = record(data, sigma, count, seed=1)
    except (ParameterError, ModelError, MeasureError, DrawError) as error:
        print(f"model draws: {error}", file=sys.stderr)
        return 1

    inl = sorted(value for _, value in rows)
    codes = [code for code, _ in rows]
    passed = sum(value <= INL_LIMIT for value in inl)
    print(f"# trimmed weight INL at +150 mV from the model, parameters {arguments[0]}")
    print(f"# {count} draws (seed 1) from {arguments[1]}: unit weights, V-I pairs, load and trim DAC sources")
    print(f"# nominal: trim code {nominal[0]}, INL {nominal[1]:.4f} LSB")
    print(f"{'draw':>5} {'trim':>5} {'inl_lsb':>8}")
    for number, (code, value) in enumerate(rows, 1):
        print(f"{number:5d} {code:5d} {value:8.4f}")
    print(f"# trim codes {min(codes)} to {max(codes)}; INL median {statistics.median(inl):.4f}, "
          f"99th percentile {inl[min(count - 1, int(0.99 * count))]:.4f} LSB")
    print(f"# yield at {INL_LIMIT} LSB {100 * passed / count:.1f} % ({passed} of {count}), worst {inl[-1]:.4f} LSB")
    return 0
