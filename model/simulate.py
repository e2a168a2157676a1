# ==============================================================================
# simulate.py    block decks run in ngspice for the model
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# lines of an ngspice log that void its results
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"undefined parameter|unable to open|too (few|many) parameters|can.t find",
                    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """A block deck did not run to the end."""


def _lines(path, seen):
    """The deck's lines with every project include read in and $ROOT filled."""
    if path in seen:
        return []
    seen = seen | {path}
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if match:
            name = Path(os.path.expandvars(match[1]))
            target = name if name.is_absolute() else path.parent / name
            if not target.is_file():
                raise SimulationError(f"{path.name}: included file {name} is missing")
            if target.resolve().is_relative_to(ROOT):
                lines += [text for text in _lines(target.resolve(), seen) if text.strip().lower() != ".end"]
                continue
            line = f'.include "{target}"'
        lines.append(line)
    return lines


def compose(deck, header, netlist, parameters=None):
    """A runnable deck: title, the corner's header, the cells, the given parameters, then the deck."""
    lines = _lines(Path(deck).resolve(), frozenset())
    if not lines or lines[0].lstrip().startswith("."):
        raise SimulationError(f"{deck} has no title line")
    given = [f".param {name}={value:.10g}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *given, *lines[1:]]) + "\n"


def run(name, folder, header, netlist, parameters=None, outputs=()):
    """Runs benches/NAME.sp in folder and returns its log. Every file in outputs must be written."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(compose(BENCHES / f"{name}.sp", header, netlist, parameters))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice ended with code {done.returncode}, see {log}")
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"{name}: '{found[0].strip()}' in {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{name} wrote no {', '.join(missing)}, see {log}")
    return text


def printed(text, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    return float(found[-1])


def columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}.

    A file that several analyses appended to repeats the names before each part.
    """
    path = Path(path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = rows[0]
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if row == names:
            continue
        if len(row) != len(names):
            raise SimulationError(f"{path.name}:{number}: {len(row)} columns where the header has {len(names)}")
        for name, word in zip(names, row):
            try:
                table[name].append(float(word))
            except ValueError:
                raise SimulationError(f"{path.name}:{number}: {word} is not a number") from None
    return table
