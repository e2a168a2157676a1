# ==============================================================================
# figures.py    bench figures from simulated points
# ==============================================================================

import math


class MeasureError(Exception):
    """The data cannot give the figure."""


def _finite(values, what):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what}: no data or a value that is not finite")
    return values


def lsb_from_fullscale(output_at_31):
    """One LSB: the output at +300 mV and code +31, over 31. Never negative."""
    lsb = float(output_at_31) / 31
    if not lsb > 0:
        raise MeasureError(f"LSB is {lsb:.4g} V, not positive: the polarity of the product is wrong")
    return lsb


# ------------------------------------------------------------------------------
# Static figures
# ------------------------------------------------------------------------------

def endpoint_nl_pct(inputs, outputs):
    """Worst deviation from the line through both ends, over the output span, in percent."""
    inputs, outputs = _finite(inputs, "inputs"), _finite(outputs, "outputs")
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("end-point nonlinearity needs three or more matched points")
    points = sorted(zip(inputs, outputs))
    (x0, y0), (x1, y1) = points[0], points[-1]
    span = y1 - y0
    if not span > 0 or x1 == x0:
        raise MeasureError(f"output span {span:.4g} V is not positive")
    worst = max(abs(y - (y0 + span * (x - x0) / (x1 - x0))) for x, y in points)
    return 100 * worst / span


def inl_errors_lsb(codes, outputs, lsb):
    """Deviation of every code from the line through codes -31 and +31, in LSB of the full-scale product."""
    codes = [int(code) for code in codes]
    table = dict(zip(codes, _finite(outputs, "outputs")))
    if len(table) != len(codes) or sorted(table) != list(range(-31, 32)):
        raise MeasureError(f"INL needs every code from -31 to +31, each once; {len(codes)} given")
    if not lsb > 0 or not table[31] > table[-31]:
        raise MeasureError("the LSB and the end-point slope must be positive")
    slope = (table[31] - table[-31]) / 62
    return {code: (value - table[-31] - slope * (code + 31)) / lsb for code, value in table.items()}


def inl_lsb(codes, outputs, lsb):
    """Worst deviation from the line through codes -31 and +31, in LSB of the full-scale product."""
    return max(abs(error) for error in inl_errors_lsb(codes, outputs, lsb).values())


# The smallest step is 0.21 LSB at ss_cold and 0.17 LSB in the worst of 20
# mismatch samples there, so a floor of 0.1 LSB fails only a dead, weak or
# reversed source.
TRIM_STEP_FLOOR = 0.1


def trim_steps_lsb(codes, outputs, lsb, floor=TRIM_STEP_FLOOR):
    """Largest trim step and the trim range (code 0 minus code 31), both in LSB.

    Every step from one code to the next must lower the output by more than
    floor LSB, because a kept trial bit must pull SUMP down towards SUMN.
    """
    codes = [int(code) for code in codes]
    table = dict(zip(codes, _finite(outputs, "outputs")))
    if len(table) != len(codes) or sorted(table) != list(range(32)):
        raise MeasureError("trim codes must be 0 to 31, each once")
    if not lsb > 0:
        raise MeasureError("LSB must be positive")
    steps = [(table[code + 1] - table[code]) / lsb for code in range(31)]
    for code, step in enumerate(steps):
        if not step < -floor:
            raise MeasureError(f"trim step from code {code} to {code + 1} is {step:+.3f} LSB, "
                               f"not a fall of more than {floor} LSB")
    return -min(steps), (table[0] - table[31]) / lsb


def f3db_hz(frequencies, magnitudes):
    """First frequency where the magnitude falls to 1/sqrt(2) of its value at the lowest frequency."""
    frequencies, magnitudes = _finite(frequencies, "frequencies"), _finite(magnitudes, "magnitudes")
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("a response needs two or more matched points")
    points = sorted(zip(frequencies, magnitudes))
    target = points[0][1] / math.sqrt(2)
    if not points[0][1] > 0:
        raise MeasureError("the response is zero at the lowest frequency")
    for (f0, m0), (f1, m1) in zip(points, points[1:]):
        if m0 >= target > m1:
            share = (m0 - target) / (m0 - m1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise MeasureError("the response never falls by 3 dB in the swept range")


# ------------------------------------------------------------------------------
# Whole-IP figures
# ------------------------------------------------------------------------------

def function_error_lsb(points):
    """Worst error of settled products against the code +31 product scaled by w / 31.

    points holds (input in V, weight code, settled output in V).
    """
    full = {}
    for volts, code, output in points:
        if code == 31:
            full.setdefault(round(volts, 4), []).append(output)
    if 0.3 not in full:
        raise MeasureError("no product at +300 mV and code +31 for the LSB")
    lsb = lsb_from_fullscale(sum(full[0.3]) / len(full[0.3]))
    worst = 0.0
    for volts, code, output in points:
        reference = full.get(round(volts, 4))
        if reference is None:
            raise MeasureError(f"no product at code +31 for {volts * 1e3:.0f} mV")
        worst = max(worst, abs(output - sum(reference) / len(reference) * code / 31))
    return worst / lsb


def gain_match_ratio(normal, test, lsb):
    """Worst code of |test gain - normal gain| x 300 mV over max(2 % of the normal output, 0.1 LSB).

    normal and test map a code to (output at +300 mV, output at -300 mV).
    """
    if not lsb > 0:
        raise MeasureError("LSB must be positive")
    if not normal or set(normal) != set(test):
        raise MeasureError("test and normal mode must cover the same codes")
    worst = 0.0
    for code in normal:
        normal_gain = (normal[code][0] - normal[code][1]) / 0.6
        test_gain = (test[code][0] - test[code][1]) / 0.6
        bound = max(0.02 * abs(normal_gain) * 0.3, 0.1 * lsb)
        worst = max(worst, abs(test_gain - normal_gain) * 0.3 / bound)
    return worst
