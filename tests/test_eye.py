# ==============================================================================
# test_eye.py    known answers for taps on one node and the eye bench
# ==============================================================================

import cmath
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.figures import MeasureError
from model import ModelError, Tap, eye
from model.node import Node, compare_four_taps
from test_model import LOAD, parameter_set, square_law_pair

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Taps on one node
# ------------------------------------------------------------------------------

def sagging_shares(slope):
    """An ideal tap whose shares fall by slope per volt of its summing node."""
    data = parameter_set()
    top = data["array"]["levels_v"][-1]
    grid = [[code / 31 for code in range(32)], [code / 31 * (1 - slope * top) for code in range(32)]]
    data["array"]["share_a"] = [grid, grid]
    data["array"]["share_b"] = [grid, grid]
    return data


def sagged_node(currents, slope):
    """Node level where LOAD * sum(I * code / 31) * (1 - slope * V) = V."""
    drive = LOAD * sum(current * code / 31 for current, code in currents)
    return drive / (1 + drive * slope)


@pytest.mark.parametrize("volts, code", [(0.3, 31), (-0.2, 13), (0.05, -7), (0.0, 0)])
def test_one_tap_on_a_node_is_the_tap_alone(volts, code):
    tap = Tap(sagging_shares(0.4))
    assert Node([tap]).output([volts], [code]) == pytest.approx(tap.output(volts, code), abs=1e-12)


def test_taps_share_the_load_and_compress_each_other():
    slope = 0.4
    tap = Tap(sagging_shares(slope))
    ia, ib = square_law_pair()
    trim = 10e-6
    codes = [31, 20, 0, 0]
    inputs = [0.3, 0.3, 0.3, 0.3]
    sump = sagged_node([(ib[-1] + trim, code) for code in codes], slope)
    sumn = sagged_node([(ia[-1] + trim, code) for code in codes], slope)
    node = Node([tap] * 4)
    assert node.output(inputs, codes) == pytest.approx(sump - sumn, rel=1e-9)

    alone = sum(sagged_node([(ib[-1] + trim, code)], slope) - sagged_node([(ia[-1] + trim, code)], slope)
                for code in codes)
    expected = 100 * (1 - (sump - sumn) / alone)
    assert expected > 1
    assert node.compression_pct(inputs, codes) == pytest.approx(expected, rel=1e-6)


def test_ideal_taps_add_without_compression():
    node = Node([Tap(parameter_set())] * 3)
    assert node.compression_pct([0.3, -0.1, 0.2], [31, -12, 5]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("inputs, codes", [([0.3, 0.3], [31]), ([0.3], [31, 0]), ([0.3, 0.3], [31, 32]),
                                           ([0.3, 0.3], [31, 2.5])])
def test_node_refuses_mismatched_or_bad_codes(inputs, codes):
    with pytest.raises(ModelError):
        Node([Tap(parameter_set())] * 2).output(inputs, codes)


# ------------------------------------------------------------------------------
# Model against the four_tap bench
# ------------------------------------------------------------------------------

def four_tap_points(path, rows):
    path.write_text("".join(f"point {' '.join(str(value) for value in row)}\n" for row in rows))


def test_four_tap_comparison_reads_the_bench_and_runs_the_node(tmp_path):
    four_tap_points(tmp_path / "four_tap_points.txt", [
        (0, 0, 0, 0, 0.0, 0.0, 0.7, 0.3),
        (31, 0, 0, 0, 0.2, 0.22, 0.6, 0.3),
        (15, 0, 0, 0, 0.1, 0.11, 0.6, 0.3),
        (31, 15, 0, 0, 0.291, 0.33, 0.5, 0.3),
    ])
    rows = compare_four_taps(Tap(parameter_set()), tmp_path)
    assert len(rows) == 1
    codes, total, transistors, model, reason = rows[0]
    assert codes == [31, 15, 0, 0] and total == 46
    assert transistors == pytest.approx(3.0)
    assert model == pytest.approx(0, abs=1e-9) and reason == ""


def test_four_tap_comparison_fails_on_a_garbled_run(tmp_path):
    (tmp_path / "four_tap_points.txt").write_text("point 31 15 0 0 0.29\n")
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(parameter_set()))
    with pytest.raises(MeasureError):
        compare_four_taps(Tap(parameter_set()), tmp_path)
    done = subprocess.run([sys.executable, "-m", "model", "four_taps", str(parameters), str(tmp_path / "absent")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1


# ------------------------------------------------------------------------------
# Pattern and line
# ------------------------------------------------------------------------------

def test_prbs7_has_period_127_and_every_window_once():
    bits = eye.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    windows = {tuple(bits[(start + offset) % 127] for offset in range(7)) for start in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert eye.prbs7(0x15) != bits and sorted(eye.prbs7(0x15)) == sorted(bits)
    with pytest.raises(ValueError):
        eye.prbs7(0)


def test_line_loss_follows_the_square_root_of_frequency():
    line = eye.Line(12.0, 4e9)
    assert line.loss_db(4e9) == pytest.approx(12.0)
    assert line.loss_db(1e9) == pytest.approx(6.0)
    exact = -20 * math.log10(abs(cmath.exp(-line.a * cmath.sqrt(2j * math.pi * 4e9))))
    assert exact == pytest.approx(12.0)


def test_line_step_is_the_inverse_of_its_transfer():
    """The Laplace transform of the step response at a real s is H(s) / s."""
    line = eye.Line(12.0, 4e9)
    s = 2e10
    step = 1e-13
    total = sum(line.step(index * step) * math.exp(-s * index * step) for index in range(1, 40000)) * step
    assert total == pytest.approx(math.exp(-line.a * math.sqrt(s)) / s, rel=1e-3)


def test_line_pulse_folds_to_one_bit_of_unit_area():
    pulse = eye.Line(12.0, 4e9).periodic_pulse(125e-12, 8, 127)
    assert len(pulse) == 8 * 127 and min(pulse) >= 0
    assert sum(pulse) / 8 == pytest.approx(1, abs=1e-3)
    with pytest.raises(ModelError):
        eye.line_output(pulse, [1, 0, 1], 8)


# ------------------------------------------------------------------------------
# Tap dynamics
# ------------------------------------------------------------------------------

def test_one_pole_gives_3db_and_45_degrees_at_its_frequency():
    count, pole = 400, 1e9
    step = 1 / (pole * count)
    samples = [math.sin(2 * math.pi * index / count) for index in range(count)]
    output = eye.filtered(samples, [pole], step)
    peak = max(range(count), key=lambda index: output[index])
    assert output[peak] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert peak == pytest.approx(count / 4 + count / 8, abs=1)
    assert eye.filtered([0.2] * 10, [1e9, 3e9], step) == pytest.approx([0.2] * 10)
    with pytest.raises(ModelError):
        eye.filtered(samples, [-1e9], step)


# ------------------------------------------------------------------------------
# Taps from the pulse response
# ------------------------------------------------------------------------------

def test_zero_forcing_cancels_one_post_cursor():
    alpha = 0.4
    pulse = [0.0] * 5 + [1.0, alpha] + [0.0] * 13
    assert eye.zero_forcing(pulse, 5) == pytest.approx([0, 1, -alpha, alpha ** 2])


def test_zero_forcing_cancels_one_pre_cursor():
    beta = 0.2
    pulse = [0.0] * 5 + [beta, 1.0] + [0.0] * 13
    assert eye.zero_forcing(pulse, 6) == pytest.approx([-beta, 1, 0, 0])


def test_zero_forcing_fails_on_a_pulse_of_zeros():
    with pytest.raises(ModelError):
        eye.zero_forcing([0.0] * 20, 5)


@pytest.mark.parametrize("weights, expected", [([-0.1, 1.0, -0.4, 0.0], [-3, 31, -12, 0]),
                                               ([-1.0, 2.0, -1.5, 0.8], [-9, 18, -13, 7])])
def test_quantisation_scales_to_the_main_tap_or_the_bound(weights, expected):
    assert eye.quantised(weights) == expected


def test_quantisation_keeps_the_sum_of_abs_w_within_47_after_rounding():
    codes = eye.quantised([0.5, 1.0, -0.5, 0.5])
    assert sum(abs(code) for code in codes) <= 47 and max(abs(code) for code in codes) <= 31
    assert [code > 0 for code in codes] == [True, True, False, True]
    assert sum(abs(code) for code in codes) >= 45


# ------------------------------------------------------------------------------
# Eye opening
# ------------------------------------------------------------------------------

def test_eye_opening_of_one_post_cursor_at_the_best_phase():
    bits = eye.prbs7()
    samples = 8
    output = []
    for index, bit in enumerate(bits):
        level = (1 if bit else -1) + 0.25 * (1 if bits[index - 1] else -1)
        output += [level * (1 - 0.1 * abs(phase - 5)) for phase in range(samples)]
    opening, offset = eye.eye_opening(output, bits, samples)
    assert opening == pytest.approx(1.5)
    assert offset == 5


@pytest.mark.parametrize("output, bits", [([0.1] * 15, [1, 0]), ([0.1] * 16, [1, 1])])
def test_eye_opening_fails_on_a_short_wave_or_one_bit_value(output, bits):
    with pytest.raises(MeasureError):
        eye.eye_opening(output, bits, 8)

