# ==============================================================================
# record.py    weight INL and transfer surface, from the model
# ==============================================================================

import sys

from measure import figures
from measure.figures import MeasureError

from . import ParameterError
from .tap import INPUTS, ModelError, Tap


def inl_table(tap, inputs=INPUTS):
    """Rows of (input, output at +31, worst INL, its code, INL at code 0), INL in LSB of the full-scale product.

    Zero input gives no end-point line, so it is left out.
    """
    lsb = tap.lsb()
    rows = []
    for volts in inputs:
        if abs(volts) < 1e-9:
            continue
        codes, outputs, worst = tap.inl(volts)
        errors = figures.inl_errors_lsb(codes, outputs, lsb)
        worst_code = max(codes, key=lambda code: abs(errors[code]))
        rows.append((volts, tap.output(volts, 31), worst, worst_code, errors[0]))
    return rows


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model inl PARAMETER_FILE", file=sys.stderr)
        return 2
    try:
        tap = Tap.from_file(arguments[0])
        lsb = tap.lsb()
        rows = inl_table(tap)
    except (ParameterError, ModelError, MeasureError) as error:
        print(f"model inl: {error}", file=sys.stderr)
        return 1

    print(f"# weight INL from the model, parameters {arguments[0]}")
    print(f"# LSB {lsb * 1e3:.4f} mV, INL in LSB against the line through codes -31 and +31")
    print(f"{'input_mv':>9} {'out31_mv':>9} {'inl_lsb':>8} {'at_code':>8} {'inl0_lsb':>9}")
    for volts, output, worst, code, middle in rows:
        print(f"{volts * 1e3:9.0f} {output * 1e3:9.3f} {worst:8.4f} {code:8d} {middle:9.4f}")
    volts, _, worst, code, _ = max(rows, key=lambda row: row[2])
    print(f"# worst {worst:.4f} LSB at {volts * 1e3:+.0f} mV, code {code:+d}")
    return 0


# ------------------------------------------------------------------------------
# Transfer surface
# ------------------------------------------------------------------------------

def surface(tap, inputs=INPUTS):
    """SUMP - SUMN for every input and code, as rows of (input, code, output)."""
    return [(volts, code, tap.output(volts, code)) for volts in inputs for code in range(-31, 32)]


def surface_main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model surface PARAMETER_FILE", file=sys.stderr)
        return 2
    try:
        tap = Tap.from_file(arguments[0])
        rows = surface(tap)
        lsb = tap.lsb()
        nonlinearity = tap.endpoint_nl_pct()
    except (ParameterError, ModelError, MeasureError) as error:
        print(f"model surface: {error}", file=sys.stderr)
        return 1

    # deviation from the plane through the four corners of the surface
    corner = {(volts, code): output for volts, code, output in rows if abs(abs(volts) - 0.3) < 1e-9
              and abs(code) == 31}
    gain = (corner[(0.3, 31)] - corner[(-0.3, 31)] - corner[(0.3, -31)] + corner[(-0.3, -31)]) / (4 * 0.3 * 31)
    worst = max(rows, key=lambda row: abs(row[2] - gain * row[0] * row[1]))
    print(f"# transfer surface from the model, parameters {arguments[0]}")
    print(f"# LSB {lsb * 1e3:.4f} mV, output in mV")
    print(f"{'input_mv':>9} {'code':>5} {'out_mv':>9}")
    for volts, code, output in rows:
        print(f"{volts * 1e3:9.0f} {code:5d} {output * 1e3:9.3f}")
    print(f"# full scale {corner[(0.3, 31)] * 1e3:.2f} mV, end-point nonlinearity at +31 {nonlinearity:.3f} %, "
          f"largest departure from the product {(worst[2] - gain * worst[0] * worst[1]) / lsb:+.3f} LSB "
          f"at {worst[0] * 1e3:+.0f} mV, code {worst[1]:+d}")
    return 0
