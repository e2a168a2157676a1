# ==============================================================================
# eye.py    four-tap equalizer over a lossy line, on the model
# ==============================================================================

import json
import math
import sys

from measure.figures import MeasureError

from . import parameters, simulate
from .bench import _cpu_seconds, built_model
from .node import SUM_BOUND, Node
from .tap import ModelError

# Nyquist at 4 GHz lies above the tap's -3 dB point, which the bench checks
RATE_BPS  = 8e9
SAMPLES   = 16
LOSS_DB   = 12.0
AMPLITUDE = 0.3
PRE       = 1
POST      = 2
CODE_MAX  = 31
HISTORY   = 4
NEPER_DB  = 20 / math.log(10)


# ------------------------------------------------------------------------------
# Pattern and line
# ------------------------------------------------------------------------------

def prbs7(seed=0x7F):
    """One period of PRBS7 (x^7 + x^6 + 1) as bits 0 and 1."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not 1 to 127")
    state, bits = seed, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


class Line:
    """Skin-effect line, H(s) = exp(-a sqrt(s)) with its delay left out, set by its loss at one frequency."""

    def __init__(self, loss_db, frequency):
        if not loss_db > 0 or not frequency > 0:
            raise ValueError("the line needs a positive loss at a positive frequency")
        self.a = loss_db / NEPER_DB / math.sqrt(math.pi * frequency)

    def loss_db(self, frequency):
        return NEPER_DB * self.a * math.sqrt(math.pi * frequency)

    def step(self, time):
        return math.erfc(self.a / (2 * math.sqrt(time))) if time > 0 else 0.0

    def periodic_pulse(self, interval, samples, length):
        """Response to one bit of unit height, sampled samples times a bit and folded onto length bits.

        The tail falls only as t^-1.5. Past HISTORY periods it is nearly flat,
        so it is added as the constant that gives the bit its whole area.
        """
        step = interval / samples
        total = samples * length
        rest = (1 - self.step(HISTORY * total * step)) / length
        return [rest + sum(self.step((index + period * total) * step)
                           - self.step((index + period * total) * step - interval) for period in range(HISTORY))
                for index in range(total)]


def line_output(pulse, bits, samples, amplitude=AMPLITUDE):
    """NRZ of +-amplitude through the line, one period of a periodic pattern."""
    total = len(pulse)
    if total != samples * len(bits):
        raise ModelError(f"a pulse of {total} samples does not fold onto {len(bits)} bits")
    output = [0.0] * total
    for bit_index, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        shift = bit_index * samples
        for index in range(total):
            output[index] += level * pulse[index - shift]
    return output


# ------------------------------------------------------------------------------
# Tap dynamics
# ------------------------------------------------------------------------------

def filtered(values, poles_hz, step):
    """Periodic steady state of values through real poles of unit DC gain, the input linear between samples."""
    output = list(values)
    total = len(output)
    for pole in poles_hz:
        if not pole > 0:
            raise ModelError(f"pole {pole} Hz is not positive")
        tau = 1 / (2 * math.pi * pole)
        decay = math.exp(-step / tau)
        ramp = 1 - tau / step * (1 - decay)

        def run(start):
            result, level = [], start
            for index in range(total):
                result.append(level)
                now, following = output[index], output[(index + 1) % total]
                level = decay * level + (1 - decay) * now + (following - now) * ramp
            return result, level

        # one pass from zero gives the start that repeats after a period
        _, end = run(0.0)
        output, _ = run(end / (1 - decay ** total))
    return output


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def _solve(matrix, target):
    """Gaussian elimination with partial pivoting."""
    size = len(target)
    rows = [list(row) + [value] for row, value in zip(matrix, target)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise ModelError("the zero-forcing equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * solution[column] for column in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def equalized(pulse, weights):
    """One period of the periodic bit response through the taps, tap k delayed by k bits."""
    return [sum(weight * pulse[index - tap] for tap, weight in enumerate(weights)) for index in range(len(pulse))]


def zero_forcing(pulse, cursor, pre=PRE, post=POST):
    """Tap weights, earliest first, that hold the main cursor at 1 and null pre and post cursors beside it.

    The pulse is one period of a periodic bit response. Tap k sees the line
    delayed by k bits, so the main tap is tap pre.
    """
    count = pre + 1 + post
    matrix = [[pulse[(cursor + row - column) % len(pulse)] for column in range(count)] for row in range(count)]
    return _solve(matrix, [1.0 if row == pre else 0.0 for row in range(count)])


def _rounded(value):
    return int(math.floor(abs(value) + 0.5)) * (1 if value >= 0 else -1)


def quantised(weights):
    """Codes of -31 to +31 in the ratio of the weights, the largest at 31 unless the sum of abs(w) exceeds its bound."""
    largest = max(abs(weight) for weight in weights)
    if not largest > 0:
        raise ModelError("every weight is zero")
    scale = min(CODE_MAX / largest, SUM_BOUND / sum(abs(weight) for weight in weights))
    while True:
        codes = [_rounded(weight * scale) for weight in weights]
        if sum(abs(code) for code in codes) <= SUM_BOUND and max(abs(code) for code in codes) <= CODE_MAX:
            return codes
        scale *= 0.999


def linear_opening(pulse, cursor):
    """Opening of a linear eye over its own main cursor, 1 - sum of abs(ISI) / cursor."""
    return 1 - (sum(abs(value) for value in pulse) - abs(pulse[cursor])) / pulse[cursor]


def equalizer_taps(response, samples):
    """Weights and codes from the best bit phase of the sampled pulse response of the line and the tap."""
    best = None
    for phase in range(samples):
        pulse = response[phase::samples]
        cursor = max(range(len(pulse)), key=lambda index: pulse[index])
        weights = zero_forcing(pulse, cursor)
        opening = linear_opening(equalized(pulse, weights), (cursor + PRE) % len(pulse))
        if best is None or opening > best[0]:
            best = (opening, weights)
    return best[1], quantised(best[1])


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def eye_opening(output, bits, samples):
    """Widest vertical opening over every sampling offset, as (opening, offset).

    Bit k is sampled at offset + k * samples, so the offset holds both the
    latency in whole bits and the phase within the bit.
    """
    total = len(output)
    if total != samples * len(bits) or not 0 < sum(bits) < len(bits):
        raise MeasureError("the eye needs one output sample per step of a pattern that holds both bits")
    best = None
    for offset in range(total):
        ones, zeros = [], []
        for index, bit in enumerate(bits):
            (ones if bit else zeros).append(output[(offset + index * samples) % total])
        opening = min(ones) - max(zeros)
        if best is None or opening > best[0]:
            best = (opening, offset)
    return best


def node_output(node, line, codes, samples):
    """SUMP - SUMN of the node with tap k fed the line output delayed by k bits, before the poles."""
    total = len(line)
    return [node.output([line[(index - tap * samples) % total] for tap in range(len(codes))], codes)
            for index in range(total)]


def run_eye(node, poles_hz, line, pulse_line, codes, bits, samples, step):
    """Output waveform, opening, offset and opening over twice the main cursor, in percent.

    Every pole of the tap is applied after the static node, to the sum of
    the taps. That order is exact only while the node is linear, and the
    node compresses by up to 7 % within the bound on the sum of abs(w).
    """
    output = filtered(node_output(node, line, codes, samples), poles_hz, step)
    opening, offset = eye_opening(output, bits, samples)
    # a lone one among zeros, less all zeros, is twice the main cursor
    lone = filtered(node_output(node, pulse_line, codes, samples), poles_hz, step)
    base = node.output([-AMPLITUDE] * len(codes), codes)
    twice_cursor = lone[offset] - base
    if not twice_cursor > 0:
        raise ModelError(f"the main cursor at offset {offset} is {twice_cursor * 500:.3g} mV, not positive")
    return output, opening, offset, 100 * opening / twice_cursor


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def equalizer_eye(tap):
    """Figures of the equalized and unequalized eye, and the record for the plot."""
    f3db = tap.f3db_hz()
    if RATE_BPS / 2 < f3db:
        raise ModelError(f"Nyquist {RATE_BPS / 2e9:.2f} GHz lies below the tap's -3 dB point {f3db / 1e9:.2f} GHz")
    interval = 1 / RATE_BPS
    step = interval / SAMPLES
    poles = tap.poles_hz()
    bits = prbs7()
    line = Line(LOSS_DB, RATE_BPS / 2)
    pulse = line.periodic_pulse(interval, SAMPLES, len(bits))
    _, codes = equalizer_taps(filtered(pulse, poles, step), SAMPLES)

    data = line_output(pulse, bits, SAMPLES)
    lone = line_output(pulse, [1] + [0] * (len(bits) - 1), SAMPLES)
    peak = max(abs(value) for value in data + lone)
    node = Node([tap] * len(codes))
    main_only = [CODE_MAX if index == PRE else 0 for index in range(len(codes))]
    eyes = {}
    for name, chosen in (("equalized", codes), ("unequalized", main_only)):
        output, opening, offset, percent = run_eye(node, poles, data, lone, chosen, bits, SAMPLES, step)
        eyes[name] = {"codes": chosen, "output_v": output, "offset": offset, "opening_v": opening,
                      "opening_pct": percent}

    results = {"opening_pct": eyes["equalized"]["opening_pct"],
               "unequalized_pct": eyes["unequalized"]["opening_pct"],
               "rate_gbps": RATE_BPS / 1e9,
               "loss_nyquist_db": line.loss_db(RATE_BPS / 2),
               "f3db_ghz": f3db / 1e9,
               "input_peak_mv": peak * 1e3}
    for index, code in enumerate(codes):
        results[f"code_tap{index}"] = code
    record = {"rate_bps": RATE_BPS, "loss_nyquist_db": results["loss_nyquist_db"], "samples_per_bit": SAMPLES,
              "bits": bits, "poles_hz": list(poles), **eyes}
    return results, record


def main(arguments=()):
    if arguments:
        print("eye bench: takes no arguments", file=sys.stderr)
        return 2
    try:
        folder, _, _, tap = built_model()
        results, record = equalizer_eye(tap)
    except (simulate.SimulationError, parameters.ParameterError, ModelError, MeasureError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    (folder / "eye_data.json").write_text(json.dumps(record) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {_cpu_seconds():.1f}")
    return 0
