# ==============================================================================
# tap.py    behavioural model of one tap on its summing load
# ==============================================================================

import math
from bisect import bisect_right
from collections import namedtuple
from dataclasses import dataclass

from measure import figures

from . import parameters

INPUTS = [step / 100 - 0.3 for step in range(61)]
BAND   = (1e6, 10e9)

Point = namedtuple("Point", "side_a side_b level_a level_b sumn sump")


class ModelError(Exception):
    """The model was asked for a point outside its tables."""


@dataclass(frozen=True)
class Mismatch:
    """One mismatch draw, each figure relative to its nominal value.

    units_a and units_b are the errors of the five bits' units of each array
    side, pair_straight and pair_crossed the (IA - IB) / mean of each V-I pair
    at equal gates, load the (R_SUMP - R_SUMN) / mean of the load, and
    trim_bits the errors of the trim DAC's five sources.
    """
    units_a:       tuple = (0.0,) * 5
    units_b:       tuple = (0.0,) * 5
    pair_straight: float = 0.0
    pair_crossed:  float = 0.0
    load:          float = 0.0
    trim_bits:     tuple = (0.0,) * 5

    def __post_init__(self):
        for name in ("units_a", "units_b", "trim_bits"):
            values = getattr(self, name)
            if len(values) != 5 or not all(math.isfinite(value) and value > -1 for value in values):
                raise ModelError(f"mismatch {name} needs five finite errors above -1")
        for name in ("pair_straight", "pair_crossed", "load"):
            if not (math.isfinite(getattr(self, name)) and abs(getattr(self, name)) < 2):
                raise ModelError(f"mismatch {name} is not a finite error below 2")


def _bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


# ------------------------------------------------------------------------------
# Table look-up
# ------------------------------------------------------------------------------

def _interval(points, value, what):
    if not points[0] - 1e-12 <= value <= points[-1] + 1e-12:
        raise ModelError(f"{what} {value:.6g} lies outside the table ({points[0]:.6g} to {points[-1]:.6g})")
    index = min(max(bisect_right(points, value) - 1, 0), len(points) - 2)
    share = (value - points[index]) / (points[index + 1] - points[index])
    return index, share


def interpolate(points, values, value, what="value"):
    index, share = _interval(points, value, what)
    return values[index] + share * (values[index + 1] - values[index])


def interpolate2(rows, columns, grid, row, column, what="value"):
    """grid[r][c] taken at (row, column), linear in both."""
    index, share = _interval(rows, row, what)
    lower = interpolate(columns, grid[index], column, what)
    upper = interpolate(columns, grid[index + 1], column, what)
    return lower + share * (upper - lower)


def _settle(step, start, what, tolerance=1e-12, limit=100):
    """Repeats x = step(x) until it stops moving."""
    value = start
    for _ in range(limit):
        following = step(value)
        if all(abs(new - old) <= tolerance for new, old in zip(following, value)):
            return following
        value = following
    raise ModelError(f"{what} did not settle in {limit} steps")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

class Tap:
    """One tap: V-I pairs, trim DAC, weighting array and summing load, with its two poles."""

    def __init__(self, data, mismatch=None):
        data = parameters.check(data)
        self.mismatch = mismatch or Mismatch()
        vi = data["vi"]
        self.inputs = vi["inputs_v"]
        self.levels = vi["levels_v"]
        self.pairs = {False: vi["straight"], True: vi["crossed"]}

        source = data["source_node"]
        self.source_currents = source["currents_a"]
        self.source_nodes = source["nodes_v"]
        self.source_levels = {"a": source["level_a_v"], "b": source["level_b_v"]}

        trim = dict(zip((int(code) for code in data["trim"]["codes"]),
                        zip(data["trim"]["into_sa_a"], data["trim"]["into_sb_a"])))
        self.trim_mid = trim[16]
        self.trim_unit = ((trim[17][0] - trim[16][0] + trim[16][0] - trim[15][0]) / 2,
                          (trim[16][1] - trim[17][1] + trim[15][1] - trim[16][1]) / 2)
        self.trim_table = trim

        array = data["array"]
        self.array_currents = array["currents_a"]
        self.node_levels = array["levels_v"]
        self.shares = {"a": array["share_a"], "b": array["share_b"]}

        self.r_sump = data["load"]["r_sump_ohm"] * (1 + self.mismatch.load / 2)
        self.r_sumn = data["load"]["r_sumn_ohm"] * (1 - self.mismatch.load / 2)
        self.r_load = (self.r_sump + self.r_sumn) / 2

        # each bit's share of a side's current, 2^k / 31 with no mismatch
        self.bit_shares = {}
        for side, errors in (("a", self.mismatch.units_a), ("b", self.mismatch.units_b)):
            total = sum(2 ** bit * (1 + error) for bit, error in enumerate(errors))
            self.bit_shares[side] = [2 ** bit * (1 + error) / total - 2 ** bit / 31 for bit, error in enumerate(errors)]

        self.f_input = data["poles"]["f_input_hz"]
        self.c_source = data["poles"]["c_source_f"]
        self.c_sum = data["poles"]["c_sum_f"]
        self.c_sum_alone = data["poles"]["c_sum_alone_f"]
        self.noise = data["noise"]

    @classmethod
    def from_file(cls, path):
        return cls(parameters.load(path))

    # --------------------------------------------------------------------------
    # Source nodes
    # --------------------------------------------------------------------------

    def source_level(self, side, current, node):
        """Level of SA or SB for a side current, with the side's output units at node."""
        return interpolate2(self.source_nodes, self.source_currents, self.source_levels[side], node, current,
                            f"side {side} current or node level")

    def trim_currents(self, code):
        """Currents into SA and SB. Each code step moves one unit from SB to SA."""
        if not 0 <= code <= 31 or code != int(code):
            raise ModelError(f"trim code {code} is not an integer from 0 to 31")
        code = int(code)
        # units moved from SB to SA against code 16, with each source's error
        moved = sum((now - mid) * 2 ** bit * error
                    for bit, (now, mid, error) in enumerate(zip(_bits(code), _bits(16), self.mismatch.trim_bits)))
        if code in self.trim_table:
            into_sa, into_sb = self.trim_table[code]
        else:
            into_sa = self.trim_mid[0] + (code - 16) * self.trim_unit[0]
            into_sb = self.trim_mid[1] - (code - 16) * self.trim_unit[1]
        return into_sa + moved * self.trim_unit[0], into_sb - moved * self.trim_unit[1]

    def vi_currents(self, volts, negative, level_a, level_b):
        """IA and IB of the pair that the sign selects, with SA and SB at the given levels."""
        pair = self.pairs[negative]
        error = self.mismatch.pair_crossed if negative else self.mismatch.pair_straight
        return (interpolate2(self.levels, self.inputs, pair["ia_a"], level_a, volts, "SA level or input")
                * (1 + error / 2),
                interpolate2(self.levels, self.inputs, pair["ib_a"], level_b, volts, "SB level or input")
                * (1 - error / 2))

    def operating_point(self, volts, code, trim=16):
        """Side currents, source levels and summing nodes at one input and weight code.

        Each V-I device runs at the source level that its array side gives it,
        and the array side at the summing-node level that the load gives it.
        The output units sit at the node and the dump units at VSS, so the
        source level is taken at the share-weighted node level, which is exact
        at codes 0 and 31.
        """
        if not -31 <= code <= 31 or code != int(code):
            raise ModelError(f"weight code {code} is not an integer from -31 to +31")
        magnitude = abs(int(code))
        trim_a, trim_b = self.trim_currents(trim)

        def sides(levels):
            ia, ib = self.vi_currents(volts, code < 0, *levels)
            return ia + trim_a, ib + trim_b

        def step(state):
            side_a, side_b = sides(state[:2])
            share_a = self.share("a", magnitude, state[2], side_a)
            share_b = self.share("b", magnitude, state[3], side_b)
            # OA drives SUMN and OB drives SUMP
            return (self.source_level("a", side_a, share_a * state[2]),
                    self.source_level("b", side_b, share_b * state[3]),
                    self.r_sumn * side_a * share_a, self.r_sump * side_b * share_b)

        middle = self.levels[len(self.levels) // 2]
        level_a, level_b, sumn, sump = _settle(step, (middle, middle, 0.0, 0.0),
                                               f"the operating point at {volts * 1e3:+.0f} mV, code {code:+d}")
        return Point(*sides((level_a, level_b)), level_a, level_b, sumn, sump)

    # --------------------------------------------------------------------------
    # Array and load
    # --------------------------------------------------------------------------

    def _table_share(self, side, magnitude, node, current):
        grid = [[row[magnitude] for row in grid] for grid in self.shares[side]]
        return interpolate2(self.array_currents, self.node_levels, grid, current, node,
                            f"side {side} current or summing node level")

    def share(self, side, magnitude, node, current):
        """Share of a side's current that code magnitude sends to its summing node.

        A unit error moves the bit's part of the span between codes 0 and 31,
        so the mismatch-free table is kept exactly when the errors are zero.
        """
        nominal = self._table_share(side, magnitude, node, current)
        moved = sum(error for bit, error in zip(_bits(magnitude), self.bit_shares[side]) if bit)
        if not moved:
            return nominal
        span = self._table_share(side, 31, node, current) - self._table_share(side, 0, node, current)
        return nominal + span * moved

    def unit_weights(self, side, current, node=0.0):
        """Units of each bit on one side from the single-bit codes, where full scale is 31 units."""
        idle, full = self.share(side, 0, node, current), self.share(side, 31, node, current)
        return [(self.share(side, 1 << bit, node, current) - idle) / (full - idle) * 31 for bit in range(5)]

    def output(self, volts, code, trim=16):
        """SUMP - SUMN in volts for input volts and weight code (-31 to +31)."""
        point = self.operating_point(volts, code, trim)
        return point.sump - point.sumn

    # --------------------------------------------------------------------------
    # Static figures
    # --------------------------------------------------------------------------

    def lsb(self):
        return figures.lsb_from_fullscale(self.output(0.3, 31))

    def transfer(self, code=31, inputs=INPUTS):
        return [self.output(volts, code) for volts in inputs]

    def endpoint_nl_pct(self, code=31, inputs=INPUTS):
        return figures.endpoint_nl_pct(inputs, self.transfer(code, inputs))

    def inl(self, volts):
        """Output for every code at one input, and its end-point INL in LSB of the full-scale product."""
        codes = list(range(-31, 32))
        outputs = [self.output(volts, code) for code in codes]
        if volts < 0:
            outputs = [-value for value in outputs]
        return codes, outputs, figures.inl_lsb(codes, outputs, self.lsb())

    def offset_lsb(self, code=31, trim=16):
        return self.output(0.0, code, trim) / self.lsb()

    def trim_search(self, comparator_offset=0.0):
        """Trim code that the start-up search ends on, at zero input and code +31.

        Each bit from the MSB down is tried and kept when SUMP stays above
        SUMN by more than the comparator's input offset (in volts).
        """
        code = 0
        for bit in reversed(range(5)):
            trial = code | 1 << bit
            if self.output(0.0, 31, trial) > comparator_offset:
                code = trial
        return code

    def trim_steps_lsb(self):
        """Output steps at code +31 from trim code 15 to 16 and 16 to 17, the measured codes."""
        lsb = self.lsb()
        return [(self.output(0.0, 31, code + 1) - self.output(0.0, 31, code)) / lsb for code in (15, 16)]

    # --------------------------------------------------------------------------
    # Poles and noise
    # --------------------------------------------------------------------------

    def gm_w(self):
        """Small-signal conductance into array side A at zero input and code +31."""
        point = self.operating_point(0.0, 31)
        span = 0.02 * point.side_a
        rise = (self.source_level("a", point.side_a + span, point.sumn)
                - self.source_level("a", point.side_a - span, point.sumn))
        return 2 * span / rise

    def poles_hz(self, further_taps=True):
        """Input, source-node and output poles, the last with three further taps on the node or this tap alone."""
        c_sum = self.c_sum if further_taps else self.c_sum_alone
        return (self.f_input, self.gm_w() / (2 * math.pi * self.c_source),
                1 / (2 * math.pi * self.r_load * c_sum))

    @staticmethod
    def _magnitude(frequency, poles):
        return 1 / math.sqrt(math.prod(1 + (frequency / pole) ** 2 for pole in poles))

    def response(self, frequency, further_taps=True):
        """Magnitude of the three poles together, 1 at DC."""
        return self._magnitude(frequency, self.poles_hz(further_taps))

    def f3db_hz(self, further_taps=True):
        # the poles need an operating point, so they are found once for the sweep
        poles = self.poles_hz(further_taps)
        frequencies = [10 ** (6 + step / 400) for step in range(1801)]
        return figures.f3db_hz(frequencies, [self._magnitude(frequency, poles) for frequency in frequencies])

    def output_noise_rms(self, band=BAND, further_taps=False):
        """Output noise at code +31 from the current noise into SA and SB, the array units and the load.

        The V-I and trim current noise passes the source-node pole, while the
        array units' own noise reaches the node only above it, because below it
        the source node follows and cancels it. All of it then passes the
        output pole, and the load noise that pole alone. The node carries this
        tap alone unless further_taps is set.
        """
        _, source, output = self.poles_hz(further_taps)
        point = self.operating_point(0.0, 31)
        gain = (self.r_sumn * self.share("a", 31, point.sumn, point.side_a)
                + self.r_sump * self.share("b", 31, point.sump, point.side_b)) / 2
        noise = self.noise
        density = []
        for frequency, sources, array, load in zip(noise["frequencies_hz"], noise["sources_a_rthz"],
                                                   noise["array_a_rthz"], noise["load_v_rthz"]):
            ratio = (frequency / source) ** 2
            currents = (sources ** 2 + array ** 2 * ratio) / (1 + ratio)
            density.append((gain ** 2 * currents + load ** 2) / (1 + (frequency / output) ** 2))
        total = 0.0
        points = list(zip(noise["frequencies_hz"], density))
        for (f0, d0), (f1, d1) in zip(points, points[1:]):
            if f0 >= band[0] and f1 <= band[1]:
                total += (d0 + d1) / 2 * (f1 - f0)
        return math.sqrt(total)
