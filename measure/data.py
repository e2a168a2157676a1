# ==============================================================================
# data.py    readers for bench output files
# ==============================================================================

import importlib.util
import math
from pathlib import Path

from . import figures
from .figures import MeasureError


def points(path, tag="point", columns=2):
    """Rows 'TAG a b ...' that a deck echoed, as tuples of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = tuple(float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line}' is not {columns} numbers") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: '{line}' is not {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has no '{tag}' rows")
    return rows


def sweep(path):
    """The 'point' rows of a code sweep as codes and outputs, with the LSB from its 'fullscale' row."""
    rows = points(path)
    lsb = figures.lsb_from_fullscale(points(path, "fullscale", 1)[0][0])
    return [row[0] for row in rows], [row[1] for row in rows], lsb


def table(path, wanted=()):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}.

    Every column in wanted must be there, and the first column (the scale) must never fall.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names, columns = lines[0], {name: [] for name in lines[0]}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: a column is not a number") from None
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if not all(map(math.isfinite, (value for values in columns.values() for value in values))):
        raise MeasureError(f"{path} holds a value that is not finite")
    # Two time points closer than the printed digits come out equal, so only
    # a falling scale fails.
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} falls from one row to the next")
    return columns


def schedule(bench):
    """The schedule that benches/stimulus.py types out for a whole-IP bench."""
    path = Path(__file__).resolve().parents[1] / "benches" / "stimulus.py"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location("stimulus", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if bench not in module.SCHEDULES:
        raise MeasureError(f"{path} has no schedule for {bench}")
    return module.SCHEDULES[bench]()
