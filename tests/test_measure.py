# ==============================================================================
# test_measure.py    known answers for the bench figures
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import data, figures, transient
from measure.figures import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# End-point nonlinearity
# ------------------------------------------------------------------------------

def test_endpoint_nl_of_a_cubic():
    inputs = [step / 100 - 0.3 for step in range(61)]
    outputs = [x - 2 * x ** 3 for x in inputs]
    # the end-point line is y = 0.82 x
    expected = max(abs(y - 0.82 * x) for x, y in zip(inputs, outputs)) / (outputs[-1] - outputs[0]) * 100
    assert figures.endpoint_nl_pct(inputs, outputs) == pytest.approx(expected)
    assert 4 < expected < 5


def test_endpoint_nl_of_a_line_is_zero_in_any_order():
    inputs = [0.3, -0.3, 0.0, 0.1]
    assert figures.endpoint_nl_pct(inputs, [2 * x for x in inputs]) == pytest.approx(0, abs=1e-12)


def test_endpoint_nl_picks_the_larger_of_two_bumps_in_both_orders():
    inputs = [step / 100 - 0.3 for step in range(61)]
    for first, second in ((0.006, -0.003), (0.003, -0.006)):
        outputs = [x + (first if abs(x + 0.1) < 1e-9 else 0.0) + (second if abs(x - 0.2) < 1e-9 else 0.0)
                   for x in inputs]
        assert figures.endpoint_nl_pct(inputs, outputs) == pytest.approx(1.0)
        assert figures.endpoint_nl_pct(inputs[::-1], outputs[::-1]) == pytest.approx(1.0)


def test_endpoint_nl_rejects_an_inverted_output():
    with pytest.raises(MeasureError):
        figures.endpoint_nl_pct([-0.3, 0, 0.3], [0.3, 0, -0.3])


# ------------------------------------------------------------------------------
# INL and trim steps
# ------------------------------------------------------------------------------

def weights(bumps=None, lsb=0.008):
    codes = list(range(-31, 32))
    return codes, [lsb * code + (bumps or {}).get(code, 0.0) for code in codes]


def test_inl_of_a_clean_line_is_zero():
    assert figures.inl_lsb(*weights(), 0.016) == pytest.approx(0, abs=1e-9)


def test_inl_picks_the_larger_bump_in_both_orders():
    codes, outputs = weights({5: 0.004, -12: -0.002})
    assert figures.inl_lsb(codes, outputs, 0.016) == pytest.approx(0.25)
    codes, outputs = weights({5: 0.002, -12: -0.004})
    assert figures.inl_lsb(list(reversed(codes)), list(reversed(outputs)), 0.008) == pytest.approx(0.5)


def test_inl_picks_the_larger_bump_when_it_comes_first():
    codes, outputs = weights({-12: -0.004, 5: 0.002})
    assert figures.inl_lsb(codes, outputs, 0.008) == pytest.approx(0.5)
    codes, outputs = weights({-12: -0.002, 5: 0.004})
    assert figures.inl_lsb(codes[::-1], outputs[::-1], 0.008) == pytest.approx(0.5)


def test_inl_fails_on_a_sweep_of_odd_codes_alone():
    # a bow of 2 LSB at even codes only, which the odd codes never see
    codes, outputs = weights({code: 0.016 for code in range(-30, 31, 2)})
    assert figures.inl_lsb(codes, outputs, 0.008) == pytest.approx(2.0)
    odd = [(code, output) for code, output in zip(codes, outputs) if code % 2]
    with pytest.raises(MeasureError, match="every code"):
        figures.inl_lsb([code for code, _ in odd], [output for _, output in odd], 0.008)


def test_inl_of_an_offset_that_keeps_its_sign_shows_at_code_zero():
    codes = list(range(-31, 32))
    outputs = [0.008 * code + 0.004 * abs(code) / 31 for code in codes]
    assert figures.inl_lsb(codes, outputs, 0.008) == pytest.approx(0.5)


def test_inl_fails_on_negative_lsb_or_missing_end():
    codes, outputs = weights()
    with pytest.raises(MeasureError):
        figures.inl_lsb(codes, [-value for value in outputs], 0.008)
    with pytest.raises(MeasureError):
        figures.inl_lsb(codes, outputs, -0.008)
    with pytest.raises(MeasureError):
        figures.inl_lsb(codes[1:], outputs[1:], 0.008)


def trim_line(step=-0.0021, bumps=None):
    codes = list(range(32))
    outputs = [0.004 + step * code for code in codes]
    for code, extra in (bumps or {}).items():
        for later in range(code, 32):
            outputs[later] += extra
    return codes, outputs


def test_trim_steps_of_a_clean_line():
    step, span = figures.trim_steps_lsb(*trim_line(), 0.007)
    assert step == pytest.approx(0.3)
    assert span == pytest.approx(9.3)


def test_trim_step_picks_the_larger_of_two_in_both_orders():
    # the steps into codes 6 and 20 grow by 0.1 and 0.2 LSB, then the other way round
    codes, outputs = trim_line(bumps={6: -0.0007, 20: -0.0014})
    assert figures.trim_steps_lsb(codes, outputs, 0.007)[0] == pytest.approx(0.5)
    assert figures.trim_steps_lsb(codes[::-1], outputs[::-1], 0.007)[0] == pytest.approx(0.5)
    codes, outputs = trim_line(bumps={6: -0.0014, 20: -0.0007})
    assert figures.trim_steps_lsb(codes, outputs, 0.007)[0] == pytest.approx(0.5)
    assert figures.trim_steps_lsb(codes[::-1], outputs[::-1], 0.007)[0] == pytest.approx(0.5)


def test_trim_step_fails_on_a_rising_step():
    codes, outputs = trim_line(bumps={16: 0.0042})
    with pytest.raises(MeasureError, match="code 15 to 16"):
        figures.trim_steps_lsb(codes, outputs, 0.007)


def test_trim_step_fails_on_a_dead_source():
    # bit 2 carries no current, so every step that sets it is flat and the
    # step that clears it is three units
    codes = list(range(32))
    outputs = [0.004 - 0.0021 * (code & ~4) for code in codes]
    with pytest.raises(MeasureError, match="code 3 to 4"):
        figures.trim_steps_lsb(codes, outputs, 0.007)


def test_trim_step_floor_is_a_tenth_of_an_lsb():
    codes, outputs = trim_line(step=-0.00077)
    assert figures.trim_steps_lsb(codes, outputs, 0.007)[0] == pytest.approx(0.11)
    codes, outputs = trim_line(step=-0.00063)
    with pytest.raises(MeasureError):
        figures.trim_steps_lsb(codes, outputs, 0.007)


def test_trim_step_fails_on_missing_or_repeated_codes():
    codes, outputs = trim_line()
    with pytest.raises(MeasureError):
        figures.trim_steps_lsb(codes[:-1], outputs[:-1], 0.007)
    with pytest.raises(MeasureError):
        figures.trim_steps_lsb(codes + [5], outputs + [0.0], 0.007)
    with pytest.raises(MeasureError):
        figures.trim_steps_lsb(codes, outputs, -0.007)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

def test_f3db_of_one_pole():
    frequencies = [10 ** (7 + step / 40) for step in range(140)]
    magnitudes = [0.9 / math.sqrt(1 + (f / 3e9) ** 2) for f in frequencies]
    assert figures.f3db_hz(frequencies, magnitudes) == pytest.approx(3e9, rel=0.01)


def test_f3db_of_two_poles_is_below_each():
    frequencies = [10 ** (7 + step / 40) for step in range(140)]
    magnitudes = [1 / math.sqrt((1 + (f / 4e9) ** 2) * (1 + (f / 4e9) ** 2)) for f in frequencies]
    assert figures.f3db_hz(frequencies, magnitudes) == pytest.approx(4e9 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_f3db_fails_without_a_crossing():
    with pytest.raises(MeasureError):
        figures.f3db_hz([1e7, 1e8, 1e9], [1, 0.99, 0.98])


# ------------------------------------------------------------------------------
# Whole-IP figures
# ------------------------------------------------------------------------------

def products(error=0.0, code_with_error=10, gain=0.25 / 0.3):
    found = []
    for volts in (0.3, -0.3, 0.15):
        for code in (31, 10, 0, -31):
            found.append((volts, code, gain * volts * code / 31 + (error if code == code_with_error else 0.0)))
    return found


def test_function_error_known_answer():
    lsb = 0.25 / 31
    assert figures.function_error_lsb(products()) == pytest.approx(0, abs=1e-9)
    assert figures.function_error_lsb(products(error=0.5 * lsb)) == pytest.approx(0.5)
    assert figures.function_error_lsb(products(error=-0.5 * lsb, code_with_error=-31)) == pytest.approx(0.5)


def test_function_error_picks_the_larger_of_two_in_both_orders():
    lsb = 0.25 / 31
    for first, second in ((0.3, -0.7), (-0.7, 0.3)):
        found = [(volts, code, output + (first * lsb if (volts, code) == (0.15, 10) else 0.0)
                  + (second * lsb if (volts, code) == (-0.3, -31) else 0.0)) for volts, code, output in products()]
        assert figures.function_error_lsb(found) == pytest.approx(0.7)
        assert figures.function_error_lsb(found[::-1]) == pytest.approx(0.7)


def test_function_error_fails_on_negative_polarity_or_missing_reference():
    with pytest.raises(MeasureError):
        figures.function_error_lsb(products(gain=-1))
    with pytest.raises(MeasureError):
        figures.function_error_lsb([point for point in products() if not (point[0] == 0.15 and point[1] == 31)])


def test_gain_match_ratio_in_both_orders():
    lsb = 0.008
    normal = {31: (0.25, -0.25), 0: (0.0, 0.0), 10: (0.08, -0.08)}
    test = {**normal, 10: (0.08 * 1.01, -0.08 * 1.01)}
    assert figures.gain_match_ratio(normal, test, lsb) == pytest.approx(0.5)
    test = {**normal, 0: (0.0004, -0.0004)}
    assert figures.gain_match_ratio(normal, test, lsb) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        figures.gain_match_ratio(normal, {31: (0.25, -0.25)}, lsb)


def test_gain_match_ratio_picks_the_larger_of_two_in_both_orders():
    lsb = 0.008
    normal = {31: (0.25, -0.25), 0: (0.0, 0.0), 10: (0.08, -0.08), -20: (-0.16, 0.16)}
    for low, high in ((1.01, 0.97), (1.03, 0.99)):
        test = {**normal, 10: (0.08 * low, -0.08 * low), -20: (-0.16 * high, 0.16 * high)}
        assert figures.gain_match_ratio(normal, test, lsb) == pytest.approx(1.5)
        reversed_normal = dict(reversed(list(normal.items())))
        reversed_test = dict(reversed(list(test.items())))
        assert figures.gain_match_ratio(reversed_normal, reversed_test, lsb) == pytest.approx(1.5)


def test_gain_match_ratio_fails_on_negative_lsb():
    normal = {31: (0.25, -0.25)}
    with pytest.raises(MeasureError):
        figures.gain_match_ratio(normal, normal, -0.008)


# ------------------------------------------------------------------------------
# Readers and the command
# ------------------------------------------------------------------------------

def test_points_reader_rejects_garbled_rows(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("point 1 2\npoint 3 oops\n")
    with pytest.raises(MeasureError):
        data.points(path)
    path.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        data.points(path)
    with pytest.raises(MeasureError):
        data.points(tmp_path / "absent.txt")


def test_table_reader_rejects_short_rows_and_missing_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time vout\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        data.table(path)
    path.write_text(" time vout\n 0 1\n 1e-9 2\n")
    assert data.table(path, ("time", "vout"))["vout"] == [1.0, 2.0]
    with pytest.raises(MeasureError, match="no column trim_done"):
        data.table(path, ("time", "vout", "trim_done"))
    path.write_text(" time vout\n 0 1\n 1e-9 2\n 0.5e-9 3\n")
    with pytest.raises(MeasureError, match="falls"):
        data.table(path)
    path.write_text(" time vout\n 0 1\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        data.table(path)


def two_states(step=1e-10):
    times = [index * step for index in range(int(20e-9 / step))]
    high = 1.2
    columns = {"time": times, "vout": [0.01 if t < 10e-9 else 0.02 for t in times],
               "vin": [0.3] * len(times), "w5": [0.0] * len(times)}
    for bit in range(5):
        columns[f"w{bit}"] = [high if (t < 10e-9 or bit == 0) else 0.0 for t in times]
    return columns, high


def test_held_states_sample_each_state():
    columns, high = two_states()
    states = transient.held_states(columns, high, 0.0)
    assert [(state.volts, state.code) for state in states] == [(0.3, 31), (0.3, 1)]
    assert [round(transient.window_mean(columns, "vout", state, 1e-9), 6) for state in states] == [0.01, 0.02]
    assert [(state.volts, state.code) for state in transient.held_states(columns, high, 5e-9, fresh=True)] == [(0.3, 1)]


def test_window_mean_weights_by_time():
    times = [0.0, 0.1e-9, 0.2e-9, 1.0e-9]
    columns = {"time": times, "vout": [1.0, 1.0, 0.0, 0.0]}
    assert transient.span_mean(columns, "vout", 0.0, 1.0e-9) == pytest.approx(0.15)


def test_window_mean_fails_below_two_samples():
    columns, high = two_states(step=1.5e-9)
    state = transient.held_states(columns, high, 0.0)[0]
    with pytest.raises(MeasureError, match="fewer than two samples"):
        transient.window_mean(columns, "vout", state, 1e-9)


def test_schedule_match_names_missing_and_extra_entries():
    transient.match_schedule([(0.3, 1), (0.3, 2)], [(0.3, 1), (0.3, 2)], "products")
    with pytest.raises(MeasureError, match="missing"):
        transient.match_schedule([(0.3, 1)], [(0.3, 1), (0.3, 2)], "products")
    with pytest.raises(MeasureError, match="unscheduled"):
        transient.match_schedule([(0.3, 1), (0.3, 2), (0.3, 3)], [(0.3, 1), (0.3, 2)], "products")
    with pytest.raises(MeasureError, match="order"):
        transient.match_schedule([(0.3, 2), (0.3, 1)], [(0.3, 1), (0.3, 2)], "products")


def test_command_fails_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure", "inl", str(tmp_path / "none"), "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr


def linearity_folder(folder, inputs):
    # a cubic of 4.22 % end-point nonlinearity over +-300 mV
    rows = [f"point {x:.4f} {x - 2 * x ** 3:.10e}" for x in inputs]
    (folder / "linearity_points.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_linearity_bench_reads_the_whole_sweep(tmp_path):
    from measure import __main__ as benches
    inputs = [step / 100 - 0.3 for step in range(61)]
    figure = benches.linearity(linearity_folder(tmp_path, inputs), 1.2)["endpoint_nl_pct"]
    assert figure == pytest.approx(4.22, abs=0.01)


def test_linearity_bench_fails_on_a_partial_or_foreign_sweep(tmp_path):
    from measure import __main__ as benches
    inputs = [step / 100 - 0.3 for step in range(61)]
    for wrong in ([-0.3, 0.0, 0.3], inputs[:-1], inputs + [0.1], inputs[:30] + [0.005] + inputs[31:]):
        with pytest.raises(MeasureError, match="61 inputs"):
            benches.linearity(linearity_folder(tmp_path, wrong), 1.2)


def currents_folder(folder, skip=None, peak=2.0):
    rows = []
    for trim in (0, 16, 31):
        for weight in (31, 0, -31):
            for volts in (0.3, 0, -0.3):
                if (trim, weight, volts) == skip:
                    continue
                values = [1.0] * 8
                if (trim, weight, volts) == (31, 31, -0.3):
                    values[4] = peak
                rows.append(f"point {trim} {weight} {volts} " + " ".join(f"{value:g}" for value in values))
    (folder / "currents_points.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_currents_bench_keeps_each_net_peak(tmp_path):
    from measure import __main__ as benches
    results = benches.currents(currents_folder(tmp_path, peak=2363.0), 1.32)
    assert results["oa_peak_ua"] == 2363.0 and results["ob_peak_ua"] == 1.0


def test_currents_bench_fails_on_a_missing_point(tmp_path):
    from measure import __main__ as benches
    with pytest.raises(MeasureError, match="27 points"):
        benches.currents(currents_folder(tmp_path, skip=(0, 0, 0.0)), 1.32)


# ------------------------------------------------------------------------------
# Settling and supply steps
# ------------------------------------------------------------------------------

def write_wave(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def settling_folder(folder, tau=60e-12, full=0.22, sign=1, vdd=1.2):
    # the sign pin falls at 3 ns and rises at 8 ns, each mid level 25 ps into a 50 ps edge
    rows = []
    for step in range(2601):
        time = step * 5e-12
        ramp = 0.5 - (time - 3.025e-9) / 50e-12 if time < 5.5e-9 else 0.5 + (time - 8.025e-9) / 50e-12
        pin = vdd * min(1.0, max(0.0, ramp))
        if time < 3.025e-9:
            vout = -full
        elif time < 8.025e-9:
            vout = full - 2 * full * math.exp(-(time - 3.025e-9) / tau)
        else:
            vout = -full + 2 * full * math.exp(-(time - 8.025e-9) / tau)
        rows.append((time, sign * vout, pin))
    write_wave(folder / "settling_wave.txt", ("time", "vout", "w5"), rows)
    return folder


def test_settling_of_one_pole_known_answer(tmp_path):
    from measure import dynamics
    results = dynamics.settling(settling_folder(tmp_path), 1.2)
    # within half an LSB of a 62 LSB swing after tau * ln(124)
    assert results["settle_up_ps"] == pytest.approx(60 * math.log(124), abs=0.5)
    assert results["settle_down_ps"] == pytest.approx(60 * math.log(124), abs=0.5)
    assert results["lsb_mv"] == pytest.approx(220 / 31)


def test_settling_fails_on_an_inverted_output_or_a_missing_wave(tmp_path):
    from measure import dynamics
    with pytest.raises(MeasureError):
        dynamics.settling(settling_folder(tmp_path, sign=-1), 1.2)
    with pytest.raises(MeasureError, match="missing"):
        dynamics.settling(tmp_path / "none", 1.2)


def test_settling_fails_when_the_hold_is_too_short(tmp_path):
    from measure import dynamics
    with pytest.raises(MeasureError):
        dynamics.settling(settling_folder(tmp_path, tau=800e-12), 1.2)


def supply_folder(folder, rise=0.05, peak=-0.004, change=0.0015, dc_change=0.0015, sign=1):
    for code, base in ((31, 0.22 * sign), (0, 0.0)):
        rows = []
        for step in range(2001):
            time = step * 5e-12
            rail = 1.175 + rise * min(1.0, max(0.0, (time - 2e-9) / 100e-12))
            after = max(0.0, time - 2.05e-9)
            # the change is complete long before the bump peaks at 200 ps
            vout = base + change * (1 - math.exp(-after / 20e-12)) + \
                (peak - change) * (after / 200e-12) * math.exp(1 - after / 200e-12)
            rows.append((time, vout, rail))
        write_wave(folder / f"supply_{code}.txt", ("time", "vout", "rail"), rows)
    points = [f"dc {code} {volts} {base + dc_change * (volts - 1.175) / 0.05}"
              for code, base in ((31, 0.22), (0, 0.0)) for volts in (1.175, 1.225)]
    (folder / "supply_points.txt").write_text("\n".join(points) + "\n")
    return folder


def test_supply_step_known_answer(tmp_path):
    from measure import dynamics
    results = dynamics.supply(supply_folder(tmp_path), 1.2)
    for code in (31, 0):
        assert results[f"step_peak_mv_{code}"] == pytest.approx(-4.0, abs=0.02)
        assert results[f"step_settled_mv_{code}"] == pytest.approx(1.5, abs=0.01)
        assert results[f"dc_mv_{code}"] == pytest.approx(1.5)


def test_supply_step_scales_to_50_mv(tmp_path):
    from measure import dynamics
    results = dynamics.supply(supply_folder(tmp_path, rise=0.1, peak=-0.008, change=0.003), 1.2)
    assert results["step_settled_mv_31"] == pytest.approx(1.5, abs=0.01)


def test_supply_step_fails_on_a_falling_supply_or_an_inverted_output(tmp_path):
    from measure import dynamics
    with pytest.raises(MeasureError, match="rise once"):
        dynamics.supply(supply_folder(tmp_path, rise=-0.05), 1.2)
    with pytest.raises(MeasureError, match="polarity"):
        dynamics.supply(supply_folder(tmp_path, sign=-1), 1.2)


def test_supply_step_fails_on_a_missing_file(tmp_path):
    from measure import dynamics
    (supply_folder(tmp_path) / "supply_0.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        dynamics.supply(tmp_path, 1.2)
