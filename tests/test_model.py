# ==============================================================================
# test_model.py    known answers for the tap model
# ==============================================================================

import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.figures import MeasureError
from model import Mismatch, ModelError, ParameterError, Tap, parameters, simulate
from model.record import inl_table

ROOT   = Path(__file__).resolve().parents[1]
INPUTS = [step / 100 - 0.3 for step in range(61)]
LOAD   = 100.0


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def square_law_pair(k=4e-3, overdrive=0.5):
    """IA and IB of a source-coupled square-law pair with tail k * overdrive^2."""
    tail = k * overdrive ** 2
    difference = [k * overdrive * v * math.sqrt(1 - (v / (2 * overdrive)) ** 2) for v in INPUTS]
    return [tail / 2 - d / 2 for d in difference], [tail / 2 + d / 2 for d in difference]


def parameter_set(ia=None, ib=None, share=lambda code: code / 31, trim=(10e-6, 10e-6, 1e-6), c_source=1e-18,
                  c_sum=1e-12, noise=(0.0, 0.0, 0.0), f_input=1e18):
    """A tap with flat source levels, ideal units, equal loads and the given V-I table."""
    if ia is None:
        ia, ib = square_law_pair()
    levels = [0.5, 0.9]
    currents = [1e-6, 5e-3]
    mid_a, mid_b, unit = trim
    frequencies = [10 ** (6 + step / 200) for step in range(801)]
    grid = [[share(code) for code in range(32)]] * 2
    return {
        "vi": {"inputs_v": list(INPUTS), "levels_v": levels,
               "straight": {"ia_a": [ia, ia], "ib_a": [ib, ib]},
               "crossed": {"ia_a": [ib, ib], "ib_a": [ia, ia]}},
        "source_node": {"currents_a": currents, "nodes_v": [0.0, 0.5],
                        "level_a_v": [[0.6, 0.8]] * 2, "level_b_v": [[0.6, 0.8]] * 2},
        "trim": {"codes": [15, 16, 17], "into_sa_a": [mid_a - unit, mid_a, mid_a + unit],
                 "into_sb_a": [mid_b + unit, mid_b, mid_b - unit]},
        "array": {"currents_a": currents, "levels_v": [0.0, 0.5], "share_a": [grid, grid], "share_b": [grid, grid]},
        "load": {"r_sump_ohm": LOAD, "r_sumn_ohm": LOAD},
        "poles": {"f_input_hz": f_input, "c_source_f": c_source, "c_sum_f": c_sum, "c_sum_alone_f": c_sum},
        "noise": {"frequencies_hz": frequencies, "sources_a_rthz": [noise[0]] * len(frequencies),
                  "array_a_rthz": [noise[1]] * len(frequencies), "load_v_rthz": [noise[2]] * len(frequencies)},
    }


def written(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def textbook_nl_pct(overdrive, span=0.3):
    """Exact end-point nonlinearity of a source-coupled square-law pair over +-span."""
    reach = 2 * overdrive
    slope = math.sqrt(1 - (span / reach) ** 2)
    b = 4 - slope ** 2
    u = (b - math.sqrt(b ** 2 - 16 * (1 - slope ** 2))) / 8
    worst = reach * math.sqrt(u)
    return 100 * (worst * math.sqrt(1 - u) - slope * worst) / (2 * span * slope)


@pytest.mark.parametrize("overdrive", [0.4, 0.5])
def test_square_law_pair_gives_its_textbook_nonlinearity(overdrive):
    tap = Tap(parameter_set(*square_law_pair(overdrive=overdrive)))
    expected = textbook_nl_pct(overdrive)
    assert 0.9 < expected < 1.6
    assert tap.endpoint_nl_pct() == pytest.approx(expected, rel=0.01)


def test_pseudo_differential_square_law_pair_is_linear():
    ia = [2e-3 * (0.3 - v / 2) ** 2 for v in INPUTS]
    ib = [2e-3 * (0.3 + v / 2) ** 2 for v in INPUTS]
    assert Tap(parameter_set(ia, ib)).endpoint_nl_pct() == pytest.approx(0, abs=1e-9)


def test_output_is_load_times_current_difference_with_the_sign_of_the_weight():
    ia, ib = square_law_pair()
    tap = Tap(parameter_set(ia, ib))
    expected = LOAD * (ib[-1] - ia[-1])
    assert expected > 0.05
    assert tap.output(0.3, 31) == pytest.approx(expected, rel=1e-9)
    assert tap.output(0.3, -31) == pytest.approx(-expected, rel=1e-9)
    assert tap.output(0.3, 10) == pytest.approx(expected * 10 / 31, rel=1e-9)
    assert tap.output(-0.3, 10) == pytest.approx(-expected * 10 / 31, rel=1e-9)


def test_swapped_table_fails_on_a_negative_lsb():
    ia, ib = square_law_pair()
    with pytest.raises(MeasureError):
        Tap(parameter_set(ib, ia)).lsb()


def test_input_outside_the_table_fails():
    with pytest.raises(ModelError):
        Tap(parameter_set()).output(0.35, 31)


# ------------------------------------------------------------------------------
# Weights, offset and trim
# ------------------------------------------------------------------------------

def test_ideal_equal_units_give_zero_inl():
    tap = Tap(parameter_set())
    for volts in (0.15, -0.15, 0.3):
        assert tap.inl(volts)[2] == pytest.approx(0, abs=1e-9)
    assert tap.unit_weights("a", 1e-3) == pytest.approx([1, 2, 4, 8, 16])
    assert max(row[2] for row in inl_table(tap)) == pytest.approx(0, abs=1e-9)


def bumped(bumps):
    return lambda code: (code + bumps.get(code, 0.0)) / 31


@pytest.mark.parametrize("bumps, worst", [({5: 0.3, 12: -0.1}, 5), ({5: 0.1, 12: -0.3}, 12)])
def test_inl_record_picks_the_larger_bump_in_both_orders(bumps, worst):
    tap = Tap(parameter_set(share=bumped(bumps)))
    row = [row for row in inl_table(tap) if abs(row[0] - 0.3) < 1e-9][0]
    assert abs(row[3]) == worst
    assert row[2] == pytest.approx(0.3, rel=0.01)


def test_trim_imbalance_is_the_offset_and_a_trim_step_lowers_the_output():
    unit = 2e-6
    tap = Tap(parameter_set(trim=(50e-6, 51e-6, unit)))
    lsb = tap.lsb()
    assert tap.offset_lsb() * lsb == pytest.approx(LOAD * 1e-6, rel=1e-6)
    assert tap.trim_steps_lsb() == pytest.approx([-2 * unit * LOAD / lsb] * 2, rel=1e-6)
    assert tap.output(0.0, 31, 20) == pytest.approx(LOAD * (1e-6 - 8 * unit), rel=1e-6)


# ------------------------------------------------------------------------------
# Poles and noise
# ------------------------------------------------------------------------------

def test_single_output_pole_gives_its_own_3db_point():
    c_sum = 1 / (2 * math.pi * LOAD * 2e9)
    tap = Tap(parameter_set(c_sum=c_sum))
    assert tap.poles_hz()[2] == pytest.approx(2e9)
    assert tap.f3db_hz() == pytest.approx(2e9, rel=0.002)


def test_further_taps_set_the_bandwidth_and_the_lone_tap_the_noise():
    data = parameter_set(c_sum=1 / (2 * math.pi * LOAD * 2e9), noise=(0.0, 0.0, 2e-9))
    data["poles"]["c_sum_alone_f"] = data["poles"]["c_sum_f"] / 2
    tap = Tap(data)
    assert tap.f3db_hz() == pytest.approx(2e9, rel=0.002)
    assert tap.output_noise_rms() == pytest.approx(2e-9 * math.sqrt(band_integral(4e9)), rel=0.005)


def test_two_equal_poles_give_the_textbook_3db_point():
    c_sum = 1 / (2 * math.pi * LOAD * 3e9)
    probe = Tap(parameter_set(c_sum=c_sum))
    c_source = probe.gm_w() / (2 * math.pi * 3e9)
    tap = Tap(parameter_set(c_sum=c_sum, c_source=c_source))
    assert tap.f3db_hz() == pytest.approx(3e9 * math.sqrt(math.sqrt(2) - 1), rel=0.002)


def band_integral(pole, band=(1e6, 10e9)):
    """Integral of 1 / (1 + (f / pole)^2) over the band."""
    return pole * (math.atan(band[1] / pole) - math.atan(band[0] / pole))


def test_flat_current_noise_through_one_pole():
    pole, current = 1e9, 10e-12
    tap = Tap(parameter_set(c_sum=1 / (2 * math.pi * LOAD * pole), noise=(current, 0.0, 0.0)))
    expected = LOAD * current * math.sqrt(band_integral(pole))
    assert tap.output_noise_rms() == pytest.approx(expected, rel=0.005)


def test_array_noise_appears_above_the_source_pole_and_sources_below_it():
    pole, current = 1e9, 10e-12
    probe = Tap(parameter_set())
    c_source = probe.gm_w() / (2 * math.pi * pole)
    below = Tap(parameter_set(c_source=c_source, c_sum=1e-18, noise=(current, 0.0, 0.0)))
    above = Tap(parameter_set(c_source=c_source, c_sum=1e-18, noise=(0.0, current, 0.0)))
    band = 10e9 - 1e6
    assert below.output_noise_rms() == pytest.approx(LOAD * current * math.sqrt(band_integral(pole)), rel=0.005)
    assert above.output_noise_rms() == pytest.approx(LOAD * current * math.sqrt(band - band_integral(pole)), rel=0.005)


def test_load_noise_passes_the_output_pole_alone():
    pole, load = 2e9, 2e-9
    tap = Tap(parameter_set(c_sum=1 / (2 * math.pi * LOAD * pole), c_source=1e-12, noise=(0.0, 0.0, load)))
    assert tap.output_noise_rms() == pytest.approx(load * math.sqrt(band_integral(pole)), rel=0.005)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(path, parameter_set())
    assert Tap.from_file(path).output(0.3, 31) == pytest.approx(Tap(parameter_set()).output(0.3, 31))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Tap.from_file(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vi": {"inputs_v": [0.1, 0.2,')
    with pytest.raises(ParameterError):
        Tap.from_file(path)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("load"),
    lambda data: data["vi"]["straight"]["ia_a"][0].pop(),
    lambda data: data["vi"]["inputs_v"].reverse(),
    lambda data: data["array"]["share_b"][1][0].__setitem__(3, float("nan")),
    lambda data: data["trim"].__setitem__("codes", [14, 15, 16]),
    lambda data: data["load"].__setitem__("r_sump_ohm", -100.0),
    lambda data: data["noise"].__setitem__("load_v_rthz", "none"),
])
def test_incomplete_parameter_file_fails(tmp_path, damage):
    data = copy.deepcopy(parameter_set())
    damage(data)
    with pytest.raises(ParameterError):
        Tap.from_file(written(tmp_path, data))


def test_record_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("not a parameter file\n")
    done = subprocess.run([sys.executable, "-m", "model", "inl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not readable JSON" in done.stderr


# ------------------------------------------------------------------------------
# Bench plumbing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["bench", "eye"])
def test_bench_fails_outside_signoff(command):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model", command], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout


def test_ngspice_table_with_a_broken_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep ia\n 0.1 1e-3\n 0.2\n")
    with pytest.raises(simulate.SimulationError):
        simulate.columns(path)


def test_deck_includes_are_read_in_with_the_root_filled():
    text = simulate.compose(ROOT / "benches" / "linearity.sp", "/tmp/header.spice", "/tmp/cells.spice")
    assert text.splitlines()[0].startswith("* linearity")
    assert "$ROOT" not in text and ".subckt gustapweight_core" in text
    assert text.index('.include "/tmp/header.spice"') < text.index("vsupply")


# ------------------------------------------------------------------------------
# Input pole and mismatch draws
# ------------------------------------------------------------------------------

def test_three_equal_poles_give_the_textbook_3db_point():
    pole = 3e9
    probe = Tap(parameter_set(c_sum=1 / (2 * math.pi * LOAD * pole)))
    tap = Tap(parameter_set(c_sum=1 / (2 * math.pi * LOAD * pole), c_source=probe.gm_w() / (2 * math.pi * pole),
                            f_input=pole))
    assert tap.poles_hz() == pytest.approx((pole,) * 3)
    assert tap.f3db_hz() == pytest.approx(pole * math.sqrt(2 ** (1 / 3) - 1), rel=0.002)


def test_zero_draws_give_the_nominal_figures_exactly():
    data = parameter_set(share=bumped({5: 0.3}), trim=(50e-6, 51e-6, 2e-6))
    nominal, drawn = Tap(data), Tap(data, Mismatch())
    for volts, code, trim in ((0.3, 31, 16), (0.15, -7, 16), (0.0, 31, 3), (-0.2, 12, 29)):
        assert drawn.output(volts, code, trim) == nominal.output(volts, code, trim)
    assert drawn.inl(0.15) == nominal.inl(0.15)


def test_pair_error_gives_its_offset_on_its_own_sign_alone():
    ia, ib = square_law_pair()
    data = parameter_set(ia, ib)
    tap = Tap(data, Mismatch(pair_straight=0.01))
    middle = ia[30]
    assert tap.output(0.0, 31) == pytest.approx(-LOAD * 0.01 * middle, rel=1e-6)
    assert tap.output(0.0, -31) == pytest.approx(Tap(data).output(0.0, -31), abs=1e-12)


def test_load_error_splits_about_the_mean():
    tap = Tap(parameter_set(), Mismatch(load=0.02))
    assert tap.r_sump == pytest.approx(LOAD * 1.01)
    assert tap.r_sumn == pytest.approx(LOAD * 0.99)
    assert tap.r_load == pytest.approx(LOAD)


def test_unit_error_moves_its_bit_and_keeps_the_end_points():
    tap = Tap(parameter_set(), Mismatch(units_a=(0.0, 0.0, 0.0, 0.1, 0.0), units_b=(0.0, 0.0, 0.0, 0.1, 0.0)))
    weights = tap.unit_weights("a", 1e-3)
    assert weights[3] == pytest.approx(8 * 1.1 * 31 / 31.8, rel=1e-9)
    assert weights[0] == pytest.approx(31 / 31.8, rel=1e-9)
    assert sum(weights) == pytest.approx(31, rel=1e-9)
    assert tap.inl(0.15)[2] > 0.1
    assert tap.output(0.3, 31) == pytest.approx(Tap(parameter_set()).output(0.3, 31), rel=1e-12)


def test_trim_source_error_moves_the_step_across_the_middle():
    unit = 2e-6
    data = parameter_set(trim=(50e-6, 50e-6, unit))
    tap = Tap(data, Mismatch(trim_bits=(0.0, 0.0, 0.0, 0.0, 0.5)))
    nominal = Tap(data)
    # below code 16 the MSB source sits on SB, 8 units short of 16
    assert (tap.output(0.0, 31, 16) - tap.output(0.0, 31, 15)) == pytest.approx(
        nominal.output(0.0, 31, 16) - nominal.output(0.0, 31, 15) - 16 * unit * LOAD, rel=1e-9)
    assert tap.output(0.0, 31, 0) - nominal.output(0.0, 31, 0) == pytest.approx(16 * unit * LOAD, rel=1e-9)
    assert tap.output(0.0, 31, 31) == pytest.approx(nominal.output(0.0, 31, 31), rel=1e-9)


@pytest.mark.parametrize("offset_units, code", [(5, 20), (-5, 10), (0.4, 16)])
def test_trim_search_ends_on_the_last_code_above_balance(offset_units, code):
    unit = 2e-6
    tap = Tap(parameter_set(trim=(50e-6, 50e-6 + offset_units * 2 * unit, unit)))
    assert tap.trim_search() == code


def test_bad_draws_fail():
    with pytest.raises(ModelError):
        Mismatch(units_a=(0.0,) * 4)
    with pytest.raises(ModelError):
        Mismatch(load=float("nan"))


# ------------------------------------------------------------------------------
# Statistics of the block runs and the trimmed INL record
# ------------------------------------------------------------------------------

BLOCK_PRINTS = {
    "unit_weights":   [f"unit_a_{bit}" for bit in range(5)] + [f"unit_b_{bit}" for bit in range(5)],
    "vi_pair":        ["mismatch_pct"],
    "load":           ["mismatch_pct"],
    "trim_dac_block": [f"bit_error_{bit}" for bit in range(5)],
}


def block_runs(tmp_path, values, samples=20, skip=None, garble=None):
    """signoff sim folders whose samples print the given values in turn."""
    folders = []
    for bench, names in BLOCK_PRINTS.items():
        folder = tmp_path / bench
        for sample in range(1, samples + 1):
            run = folder / "spec" / bench / f"tt_sample_{sample}"
            run.mkdir(parents=True)
            lines = [f"{name} = {values[sample % len(values)]:.6e}" for name in names if name != skip]
            if garble and sample == 1:
                lines.append(f"{garble} = 1.2.3")
            (run / "run.log").write_text("\n".join(["Doing analysis at TEMP = 27", *lines]) + "\n")
        folders.append(folder)
    return folders


def test_statistics_give_the_sample_sigma_with_percent_scaled(tmp_path):
    from model import draws
    sigma = draws.sigmas(block_runs(tmp_path, [-0.5, 0.5]))
    expected = statistics_stdev([-0.5, 0.5] * 10)
    assert sigma["units_a"] == pytest.approx([expected] * 5)
    assert sigma["pair"] == pytest.approx(expected / 100)
    assert sigma["load"] == pytest.approx(expected / 100)
    assert sigma["samples"]["trim_bits"] == 20


def statistics_stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


@pytest.mark.parametrize("damage", ["few", "missing", "garbled"])
def test_statistics_fail_on_short_or_broken_runs(tmp_path, damage):
    from model import draws
    options = {"few": {"samples": 5}, "missing": {"skip": "unit_b_3"}, "garbled": {"garble": "mismatch_pct"}}[damage]
    with pytest.raises(draws.DrawError):
        draws.sigmas(block_runs(tmp_path, [0.1, 0.2], **options))


def zero_sigmas():
    return {"units_a": [0.0] * 5, "units_b": [0.0] * 5, "pair": 0.0, "load": 0.0, "trim_bits": [0.0] * 5}


def test_draws_at_zero_sigma_give_the_nominal_trimmed_inl():
    from model import draws
    data = parameter_set(share=bumped({5: 0.3}), trim=(50e-6, 50.5e-6, 2e-6))
    nominal = draws.trimmed_inl(data, Mismatch())
    assert draws.record(data, zero_sigmas(), 3, seed=1) == [nominal] * 3
    assert nominal[1] == pytest.approx(Tap(data).inl(0.15)[2], rel=1e-6)


def test_draws_repeat_with_their_seed_and_spread_with_the_sigma():
    from model import draws
    data = parameter_set(trim=(50e-6, 50e-6, 2e-6))
    sigma = zero_sigmas() | {"units_a": [0.01] * 5, "units_b": [0.01] * 5, "pair": 0.005}
    first, again = draws.record(data, sigma, 20, seed=3), draws.record(data, sigma, 20, seed=3)
    assert first == again
    assert max(value for _, value in first) > 0.01
    assert len({code for code, _ in first}) > 1


def test_garbled_statistics_file_fails(tmp_path):
    from model import draws
    path = tmp_path / "statistics.json"
    path.write_text(json.dumps(zero_sigmas() | {"pair": -0.1}))
    with pytest.raises(draws.DrawError):
        draws.load_sigmas(path)
    path.write_text("{")
    with pytest.raises(draws.DrawError):
        draws.load_sigmas(path)
