# ==============================================================================
# test_drivers.py    whole-IP figures from synthetic waveforms
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import __main__ as benches
from measure import data
from measure.figures import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2
DONE = 105.3e-9
GAIN = 0.22 / 0.3
LSB  = 0.22 / 31


# ------------------------------------------------------------------------------
# Waveform writer
# ------------------------------------------------------------------------------

def write_wave(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)]
    for index in range(len(columns["time"])):
        rows.append(" " + " ".join(f"{columns[name][index]:.10e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def state_at(states, time):
    current = states[0]
    for state in states:
        if state.time <= time:
            current = state
    return current


def base_columns(states, times):
    """Input, weight pins and TRIM_DONE of a schedule, sampled at times."""
    columns = {"time": times, "vin": [], "trim_done": []}
    for name in ("w0", "w1", "w2", "w3", "w4", "w5"):
        columns[name] = []
    for time in times:
        state = state_at(states, time)
        columns["vin"].append(state.volts)
        for bit in range(5):
            columns[f"w{bit}"].append(VDD * (abs(state.code) >> bit & 1))
        columns["w5"].append(VDD * (state.code < 0))
        columns["trim_done"].append(VDD * (time >= DONE))
    return columns


def ringing(time, state):
    """A large kick after every change, gone long before any settled window."""
    return 0.05 * math.exp(-(time - state.time) / 0.1e-9) if state.time > 0 else 0.0


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def function_wave(folder, errors=None, states=None, stop=None, step=0.1e-9):
    schedule = data.schedule("function")
    states = states or schedule.states
    times = grid(stop or schedule.stop, step)
    columns = base_columns(states, times)
    columns["vout"] = []
    for time in times:
        state = state_at(states, time)
        error = (errors or {}).get((state.volts, state.code), 0.0) * LSB
        columns["vout"].append(GAIN * state.volts * state.code / 31 + error + ringing(time, state))
    write_wave(folder / "function_wave.txt", columns)
    return folder


def test_function_known_answer(tmp_path):
    results = benches.function(function_wave(tmp_path), VDD)
    assert results["products"] == 32
    assert results["max_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_function_picks_the_larger_of_two_errors_in_both_orders(tmp_path):
    for errors in ({(0.15, 10): 0.4, (-0.3, -16): -0.9}, {(0.15, 10): 0.9, (-0.3, -16): -0.4}):
        assert benches.function(function_wave(tmp_path, errors), VDD)["max_error_lsb"] == pytest.approx(0.9, rel=1e-4)


def test_function_fails_on_a_run_that_stopped_early(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.function(function_wave(tmp_path, stop=270e-9), VDD)


def test_function_fails_on_an_unscheduled_product(tmp_path):
    states = list(data.schedule("function").states)
    extra = states[5]._replace(time=states[5].time + 2.5e-9, code=7)
    states.insert(6, extra)
    with pytest.raises(MeasureError, match="unscheduled"):
        benches.function(function_wave(tmp_path, states=states), VDD)


def test_function_fails_on_a_product_before_trim_done(tmp_path):
    states = list(data.schedule("function").states)
    late = [states[0]] + [state._replace(time=state.time - 30e-9) for state in states[1:]]
    with pytest.raises(MeasureError, match="missing"):
        benches.function(function_wave(tmp_path, states=late), VDD)


def test_function_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.function(tmp_path, VDD)
    path = function_wave(tmp_path) / "function_wave.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        benches.function(tmp_path, VDD)


def test_function_fails_when_the_print_step_outgrows_the_window(tmp_path):
    with pytest.raises(MeasureError, match="fewer than two samples"):
        benches.function(function_wave(tmp_path, step=0.5e-9), VDD)


# ------------------------------------------------------------------------------
# Weight follow
# ------------------------------------------------------------------------------

def follow_wave(folder, core=None, states=None, stop=None, step=0.25e-9):
    """Pins on the schedule and the core's code equal to them, except where core maps a change time to a code."""
    schedule = data.schedule("weight_follow")
    states = states or schedule.states
    times = grid(stop or schedule.stop, step)
    columns = base_columns(states, times)
    for name in ("wc0", "wc1", "wc2", "wc3", "wc4", "wc5"):
        columns[name] = []
    for time in times:
        state = state_at(states, time)
        code = (core or {}).get(state.time, state.code)
        for bit in range(5):
            columns[f"wc{bit}"].append(VDD * (abs(code) >> bit & 1))
        columns["wc5"].append(VDD * (code < 0))
    write_wave(folder / "weight_follow_wave.txt", columns)
    return folder


def test_weight_follow_known_answer(tmp_path):
    assert benches.weight_follow(follow_wave(tmp_path), VDD) == {"wrong_codes": 0, "changes": 20}


def test_weight_follow_counts_each_lost_change(tmp_path, capsys):
    changes = data.schedule("weight_follow").states[1:]
    lost = {changes[5].time: -12, changes[13].time: 21, changes[19].time: 10}
    assert benches.weight_follow(follow_wave(tmp_path, lost), VDD)["wrong_codes"] == 3
    assert "pins -14 reach the core as -12" in capsys.readouterr().err


def test_weight_follow_reads_the_sign_of_the_core(tmp_path):
    changes = data.schedule("weight_follow").states[1:]
    lost = {changes[4].time: 28}
    assert benches.weight_follow(follow_wave(tmp_path, lost), VDD)["wrong_codes"] == 1


def test_weight_follow_fails_on_pins_off_the_schedule(tmp_path):
    states = list(data.schedule("weight_follow").states)
    states[7] = states[7]._replace(code=-states[7].code)
    with pytest.raises(MeasureError, match="the pins hold -26 at 164.9 ns"):
        benches.weight_follow(follow_wave(tmp_path, states=states), VDD)


def test_weight_follow_fails_on_a_run_that_stopped_early(tmp_path):
    with pytest.raises(MeasureError, match="stops before"):
        benches.weight_follow(follow_wave(tmp_path, stop=220e-9), VDD)


def test_weight_follow_fails_on_a_missing_core_column(tmp_path):
    path = follow_wave(tmp_path) / "weight_follow_wave.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("wc3")
    path.write_text("\n".join(" ".join(words[:column] + words[column + 1:]) for words in lines) + "\n")
    with pytest.raises(MeasureError, match="no column wc3"):
        benches.weight_follow(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
# The search leaves 10000 at 65.2 ns and ends at 01111. The output holds
# three times the offset until 5.2 ns before the first trial and five times
# the opposite after it, so only the window just before that trial gives the
# offset.

SEARCH = ((65.2e-9, 8), (75.2e-9, 12), (85.2e-9, 14), (95.2e-9, 15))


def trim_wave(folder, before=-0.9, after=(0.2, -0.35), codes=SEARCH, stop=None, drop=(), first=None):
    schedule = data.schedule("trim")
    first = first or codes[0][0]
    times = grid(stop or schedule.stop, 0.1e-9)
    columns = base_columns(schedule.states, times)
    columns["rst_n"] = [VDD * (time >= 10.05e-9) for time in times]
    columns["vout"] = []
    trim_codes = []
    for time in times:
        code = 16
        for start, value in codes:
            if time >= start:
                code = value
        trim_codes.append(code)
        state = state_at(schedule.states, time)
        if time < first - 5.2e-9:
            value = 3 * before * LSB
        elif time < first:
            value = before * LSB
        elif time < DONE:
            value = -5 * before * LSB
        elif state.code == 31 and state.volts == 0:
            value = after[0] * LSB
        elif state.code == -31:
            value = after[1] * LSB
        else:
            value = GAIN * state.volts
        columns["vout"].append(value + ringing(time, state))
    for bit in range(5):
        columns[f"t{bit}"] = [VDD * (code >> bit & 1) for code in trim_codes]
    for name in drop:
        del columns[name]
    write_wave(folder / "trim_wave.txt", columns)
    return folder


def test_trim_known_answer(tmp_path):
    results = benches.trim(trim_wave(tmp_path), VDD)
    assert results["offset_before_lsb"] == pytest.approx(0.9, rel=1e-4)
    assert results["residual_lsb"] == pytest.approx(0.2, rel=1e-4)
    assert results["residual_m31_lsb"] == pytest.approx(0.35, rel=1e-4)
    assert results["trim_code"] == 15


def test_trim_before_window_follows_the_first_trial(tmp_path):
    codes = ((55.2e-9, 24),) + SEARCH[1:]
    assert benches.trim(trim_wave(tmp_path, before=0.6, codes=codes), VDD)["offset_before_lsb"] == pytest.approx(0.6, rel=1e-4)


def test_trim_first_trial_ignores_codes_before_the_release(tmp_path):
    # the trim bits read 00000 for 5 ns while RST_N is still low
    codes = ((2e-9, 0), (7e-9, 16)) + SEARCH
    wave = trim_wave(tmp_path, before=0.7, codes=codes, first=SEARCH[0][0])
    assert benches.trim(wave, VDD)["offset_before_lsb"] == pytest.approx(0.7, rel=1e-4)


def test_trim_fails_when_the_search_never_starts(tmp_path):
    with pytest.raises(MeasureError, match="never left 10000"):
        benches.trim(trim_wave(tmp_path, codes=((200e-9, 16),)), VDD)


def test_trim_fails_on_a_run_that_stopped_early(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.trim(trim_wave(tmp_path, stop=132e-9), VDD)


def test_trim_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.trim(tmp_path, VDD)
    with pytest.raises(MeasureError, match="no column t3"):
        benches.trim(trim_wave(tmp_path, drop=("t3",)), VDD)
    path = trim_wave(tmp_path) / "trim_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900] + [lines[900].rsplit(" ", 3)[0]] + lines[901:]) + "\n")
    with pytest.raises(MeasureError, match="columns where the header has"):
        benches.trim(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------
# The transient trims and then checks CMP_OUT, which holds the previous
# decision until the first falling edge of a state, as the latch does. The
# DC readings carry the normal output scaled by gains[code] at the test pins
# in test mode, and the pins sit at idle in normal mode.

def wave_of_testmode(folder, wrong=(), stop=None, drop=(), step=0.25e-9, bursts=None, code=19):
    schedule = data.schedule("testmode")
    rises = [first + cycle * 10e-9 for first, count in (bursts or schedule.clock) for cycle in range(count)]
    # wrong holds falling-edge times whose decision is inverted
    times = grid(stop or schedule.stop, step)
    columns = base_columns(schedule.states, times)
    for name in ("vout", "test_en", "clk", "cmpout", "t0", "t1", "t2", "t3", "t4"):
        columns[name] = []
    decision, edge = False, 0
    for time in times:
        state = state_at(schedule.states, time)
        columns["vout"].append(GAIN * state.volts * state.code / 31 + ringing(time, state))
        columns["test_en"].append(VDD * state.test_en)
        while edge < len(rises) and rises[edge] + 5e-9 <= time:
            if state.test_en:
                decision = state.volts > 0
            if any(abs(rises[edge] + 5e-9 - moment) < 1e-12 for moment in wrong):
                decision = not decision
            edge += 1
        high = edge < len(rises) and rises[edge] <= time
        columns["clk"].append(VDD * high)
        columns["cmpout"].append(VDD * (decision and state.test_en))
        for bit in range(5):
            columns[f"t{bit}"].append(VDD * ((code if time >= DONE else 16) >> bit & 1))
    for name in drop:
        del columns[name]
    write_wave(folder / "testmode_wave.txt", columns)
    return folder


def points_of_testmode(folder, gains=None, loaded=1.0, idle=0.0, skip=()):
    rows = []
    for mode in (0, 1):
        for volts in (0.3, -0.3):
            for code in range(-31, 32):
                if (mode, volts, code) in skip:
                    continue
                normal = GAIN * volts * code / 31
                output = normal * (loaded if mode else 1.0)
                pins = normal * (gains or {}).get(code, 1.0) if mode else idle
                rows.append(f"point {mode} {volts} {code} {output:.10e} {pins:.10e}")
    (folder / "testmode_points.txt").write_text("\n".join(rows) + "\n")
    return folder


def run_of_testmode(folder, gains=None, **wave):
    return points_of_testmode(wave_of_testmode(folder, **wave), gains)


def rise(state, edge):
    """Time of a rising CLK edge, counted from 0 within a decision state."""
    schedule = data.schedule("testmode")
    first, count = schedule.clock[-1]
    cycles = count // sum(entry.clocked for entry in schedule.states)
    return first + (state * cycles + edge) * 10e-9


def test_testmode_known_answer(tmp_path):
    results = benches.testmode(run_of_testmode(tmp_path, gains={10: 1.01}), VDD)
    assert results["gain_match_ratio"] == pytest.approx(0.5, rel=1e-4)
    assert results["codes"] == 63
    assert results["trim_code"] == 19
    # two decisions are left out in each of the four states
    assert results["cmp_decisions"] == data.schedule("testmode").clock[-1][1] - 4 * 2


def test_testmode_pairs_each_code_with_its_own_mode(tmp_path):
    # a test gain 3 % low at -20 and 1 % high at +10, then the other way round
    for gains in ({10: 1.01, -20: 0.97}, {10: 1.03, -20: 0.99}):
        assert benches.testmode(run_of_testmode(tmp_path, gains=gains), VDD)["gain_match_ratio"] == pytest.approx(1.5, rel=1e-4)


def test_testmode_reads_each_mode_from_its_own_pins(tmp_path):
    # SUMP - SUMN sags by 10 % under the test pins and the pins idle at 50 mV
    # in normal mode, which neither gain may see
    folder = points_of_testmode(wave_of_testmode(tmp_path), gains={10: 1.01}, loaded=0.9, idle=0.05)
    assert benches.testmode(folder, VDD)["gain_match_ratio"] == pytest.approx(0.5, rel=1e-4)


def test_testmode_fails_on_a_missing_code_or_sign(tmp_path):
    for skip in ({(1, 0.3, 7)}, {(0, -0.3, -31)}):
        folder = wave_of_testmode(tmp_path)
        points_of_testmode(folder, skip=skip)
        with pytest.raises(MeasureError, match="lacks"):
            benches.testmode(folder, VDD)


def test_testmode_fails_on_a_repeated_or_foreign_point(tmp_path):
    folder = run_of_testmode(tmp_path)
    path = folder / "testmode_points.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[5]]) + "\n")
    with pytest.raises(MeasureError, match="twice"):
        benches.testmode(folder, VDD)
    path.write_text("\n".join(lines + ["point 0 0.15 3 0.01 0"]) + "\n")
    with pytest.raises(MeasureError, match="not in the sweep"):
        benches.testmode(folder, VDD)


def test_testmode_fails_without_a_clock_in_the_decision_states(tmp_path):
    folder = run_of_testmode(tmp_path, bursts=data.schedule("testmode").clock[:1])
    with pytest.raises(MeasureError, match="no CMP_OUT decision"):
        benches.testmode(folder, VDD)


def test_testmode_skips_the_first_two_cycles_of_each_state(tmp_path):
    # wrong decisions taken on the falling edges before the first two rising
    # edges of the second state are not judged
    wrong = [rise(1, 0) - 5e-9, rise(1, 1) - 5e-9]
    assert benches.testmode(run_of_testmode(tmp_path, wrong=wrong), VDD)["cmp_decisions"] == \
        benches.testmode(run_of_testmode(tmp_path), VDD)["cmp_decisions"]


def test_testmode_fails_on_one_wrong_decision(tmp_path):
    # the falling edge after the third rising edge of the third state (+20 mV)
    # decides wrong, which is read before the fourth rising edge
    with pytest.raises(MeasureError, match="CMP_OUT is low"):
        benches.testmode(run_of_testmode(tmp_path, wrong=[rise(2, 2) + 5e-9]), VDD)


def test_testmode_fails_on_a_wrong_decision_at_the_first_judged_edge(tmp_path):
    # read before the third rising edge of the second state (-20 mV)
    with pytest.raises(MeasureError, match="CMP_OUT is high"):
        benches.testmode(run_of_testmode(tmp_path, wrong=[rise(1, 1) + 5e-9]), VDD)


def test_testmode_fails_on_a_run_that_stopped_early(tmp_path):
    stop = rise(3, 0) - 12e-9
    with pytest.raises(MeasureError, match="missing"):
        benches.testmode(run_of_testmode(tmp_path, stop=stop), VDD)


def test_testmode_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.testmode(tmp_path, VDD)
    with pytest.raises(MeasureError, match="no column cmpout"):
        benches.testmode(run_of_testmode(tmp_path, drop=("cmpout",)), VDD)
    folder = run_of_testmode(tmp_path)
    (folder / "testmode_points.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        benches.testmode(folder, VDD)
    path = run_of_testmode(tmp_path) / "testmode_wave.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        benches.testmode(tmp_path, VDD)


def test_testmode_run_needs_the_corner_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        benches.run_testmode(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Stimulus files and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["function", "weight_follow", "trim", "testmode"])
def test_stimulus_files_are_current(bench):
    schedule = data.schedule(bench)
    namespace = {}
    exec(compile((ROOT / "benches" / "stimulus.py").read_text(), "stimulus.py", "exec"), namespace)
    assert (ROOT / "benches" / f"{bench}_stimulus.spice").read_text() == namespace["deck_text"](schedule)


@pytest.mark.parametrize("bench", ["function", "weight_follow", "trim", "testmode"])
def test_deck_runs_to_the_end_of_its_schedule(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+(\S+)n", deck, re.MULTILINE)
    assert stop and float(stop.group(1)) * 1e-9 == pytest.approx(data.schedule(bench).stop, abs=1e-12)


def test_command_prints_the_trim_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure", "trim", str(trim_wave(tmp_path)), "--vdd", "1.2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "residual_lsb = 0.2\n" in done.stdout and "trim_code = 15\n" in done.stdout
