# ==============================================================================
# node.py    taps sharing one summing load
# ==============================================================================

import sys
from collections import namedtuple

from measure import four_tap
from measure.figures import MeasureError

from .parameters import ParameterError
from .tap import ModelError, Point, Tap, _settle

NodePoint = namedtuple("NodePoint", "taps sumn sump")

FOUR_TAP_VOLTS = 0.3
AGREEMENT_PP   = 1.0
SUM_BOUND      = 47


class Node:
    """Any number of taps whose array outputs meet on one load."""

    def __init__(self, taps):
        self.taps = list(taps)
        if not self.taps:
            raise ModelError("a node needs one or more taps")
        self.r_sumn = self.taps[0].r_sumn
        self.r_sump = self.taps[0].r_sump

    def operating_point(self, inputs, codes, trims=None):
        """Every tap's side currents and source levels, and the shared summing nodes.

        Each tap is solved as Tap.operating_point solves it alone, except that
        SUMN and SUMP carry the sum of every tap's output current.
        """
        count = len(self.taps)
        trims = [16] * count if trims is None else list(trims)
        if not len(inputs) == len(codes) == len(trims) == count:
            raise ModelError(f"a node of {count} taps needs {count} inputs, codes and trims")
        for code in codes:
            if not -31 <= code <= 31 or code != int(code):
                raise ModelError(f"weight code {code} is not an integer from -31 to +31")
        magnitudes = [abs(int(code)) for code in codes]
        trim_currents = [tap.trim_currents(trim) for tap, trim in zip(self.taps, trims)]

        def sides(index, level_a, level_b):
            tap, (trim_a, trim_b) = self.taps[index], trim_currents[index]
            ia, ib = tap.vi_currents(inputs[index], codes[index] < 0, level_a, level_b)
            return ia + trim_a, ib + trim_b

        def step(state):
            sumn, sump = state[-2:]
            levels, into_sumn, into_sump = [], 0.0, 0.0
            for index, tap in enumerate(self.taps):
                side_a, side_b = sides(index, *state[2 * index:2 * index + 2])
                share_a = tap.share("a", magnitudes[index], sumn, side_a)
                share_b = tap.share("b", magnitudes[index], sump, side_b)
                levels += [tap.source_level("a", side_a, share_a * sumn),
                           tap.source_level("b", side_b, share_b * sump)]
                # OA drives SUMN and OB drives SUMP
                into_sumn += side_a * share_a
                into_sump += side_b * share_b
            return (*levels, self.r_sumn * into_sumn, self.r_sump * into_sump)

        start = []
        for tap in self.taps:
            middle = tap.levels[len(tap.levels) // 2]
            start += [middle, middle]
        described = ", ".join(f"{volts * 1e3:+.0f} mV at {code:+d}" for volts, code in zip(inputs, codes))
        state = _settle(step, (*start, 0.0, 0.0), f"the node operating point ({described})")
        sumn, sump = state[-2:]
        points = []
        for index in range(count):
            level_a, level_b = state[2 * index:2 * index + 2]
            points.append(Point(*sides(index, level_a, level_b), level_a, level_b, sumn, sump))
        return NodePoint(points, sumn, sump)

    def output(self, inputs, codes, trims=None):
        """SUMP - SUMN in volts for one input and one weight code per tap."""
        point = self.operating_point(inputs, codes, trims)
        return point.sump - point.sumn

    def compression_pct(self, inputs, codes):
        """Shortfall of the summed output against the sum of the taps alone, as compression of the four_tap bench."""
        count = len(self.taps)
        idle = self.output(inputs, [0] * count)
        separate = 0.0
        for index, code in enumerate(codes):
            alone = [0] * count
            alone[index] = code
            separate += self.output(inputs, alone) - idle
        return 100 * (1 - (self.output(inputs, codes) - idle) / separate)


# ------------------------------------------------------------------------------
# Against the four_tap bench
# ------------------------------------------------------------------------------

def compare_four_taps(tap, folder):
    """Rows of (codes, sum of abs(w), transistor compression, model compression or None, reason)."""
    node = Node([tap] * 4)
    rows = []
    for result in four_tap.table(folder):
        codes = result["codes"]
        try:
            model, reason = node.compression_pct([FOUR_TAP_VOLTS] * 4, codes), ""
        except ModelError as error:
            model, reason = None, str(error)
        rows.append((codes, result["sum_abs_w"], result["compression_pct"], model, reason))
    return rows


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model four_taps PARAMETER_FILE FOUR_TAP_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = compare_four_taps(Tap.from_file(arguments[0]), arguments[1])
    except (ParameterError, ModelError, MeasureError) as error:
        print(f"model four_taps: {error}", file=sys.stderr)
        return 1

    print(f"# compression of four taps at {FOUR_TAP_VOLTS * 1e3:+.0f} mV against the taps alone, "
          f"parameters {arguments[0]}")
    print(f"{'codes':<14}{'sum abs(w)':>11}{'transistors %':>15}{'model %':>9}{'diff pp':>9}")
    failures = []
    for codes, total, transistors, model, reason in rows:
        names = " ".join(str(code) for code in codes)
        if model is None:
            print(f"{names:<14}{total:>11d}{transistors:>15.2f}   outside the model: {reason}")
            if total <= SUM_BOUND:
                failures.append(f"{names} lies within the bound of {SUM_BOUND} but outside the model")
            continue
        difference = model - transistors
        print(f"{names:<14}{total:>11d}{transistors:>15.2f}{model:>9.2f}{difference:>+9.2f}")
        if abs(difference) > AGREEMENT_PP:
            failures.append(f"{names} differs by {difference:+.2f} pp")
    for failure in failures:
        print(f"model four_taps: {failure}", file=sys.stderr)
    return 1 if failures else 0
