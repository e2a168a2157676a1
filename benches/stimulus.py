#!/usr/bin/env python3
# ==============================================================================
# stimulus.py    schedules and PWL sources of the whole-IP benches
# ==============================================================================
# Running it types out the stimulus file of each schedule beside itself. The
# measurement imports the same schedules, so a deck and its figures agree on
# every state. Levels are fractions of {vdd}, and edges are 50 ps.

from collections import namedtuple
from pathlib import Path

EDGE     = 50e-12
PERIOD   = 10e-9
RELEASE  = 10e-9
TRIM_END = 130e-9

# clocked marks a state whose CMP_OUT decisions are judged
State    = namedtuple("State", "time volts code test_en clocked", defaults=(0, False))
# clock holds (first rising edge, count) bursts, or None for a free-running clock;
# buffered puts the weight sources on w0d to w5d, ahead of the deck's own drivers
Schedule = namedtuple("Schedule", "title states clock stop buffered", defaults=(False,))


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def function_schedule():
    hold = 5e-9
    inputs, codes = (0.3, -0.3, 0.15, -0.15), (31, 21, 10, 1, 0, -5, -16, -31)
    states = [State(0.0, 0.0, 31)]
    for volts in inputs:
        for code in codes:
            states.append(State(TRIM_END + hold * (len(states) - 1), volts, code))
    return Schedule("function stimulus: 32 products of 5 ns after the trim",
                    states, None, TRIM_END + hold * (len(states) - 1))


# Changes on CLK edges, falling and rising in turn, each held 5 ns. Most
# carry rising and falling bits at once.
FOLLOW_CODES = (28, 12, 5, 21, -28, -14, 26, 0, -23, -24, 20, -10, 14, 31, -1, 5, 1, 19, 13, -10)


def weight_follow_schedule():
    hold = 5e-9
    states = [State(0.0, 0.0, 31)]
    for code in FOLLOW_CODES:
        states.append(State(TRIM_END + hold * (len(states) - 1), 0.15, code))
    return Schedule("weight_follow stimulus: 20 weight changes on CLK edges after the trim, pins from kit buffers",
                    states, None, TRIM_END + hold * (len(states) - 1), True)


def trim_schedule():
    # TRIM_DONE rises near 105 ns and the clock's last edges are at 115 and
    # 120 ns, so the states that follow from 125 ns are held with no clock
    # edge in them. Each settles within 1 ns, so 6 ns holds keep the figures
    # of 10 ns holds (design note 36).
    first, hold = 125e-9, 6e-9
    states = [State(0.0, 0.0, 31), State(first, 0.0, -31), State(first + hold, 0.3, 31)]
    return Schedule("trim stimulus: start-up trim, then codes +31 and -31 at zero input, then full scale",
                    states, [(5e-9, int((TRIM_END - 5e-9) / PERIOD))], first + 2 * hold)


# The DC gains of the tester procedure are read as operating points after
# this transient (testmode_dc.sp at the trim code that it ends on), so the
# transient only trims and then checks CMP_OUT with the clock running.
DECISION_INPUTS = (0.02, -0.02, 0.02, -0.02)
DECISION_CYCLES = 4


def testmode_schedule():
    states, time = [State(0.0, 0.0, 31)], TRIM_END

    # The clock restarts 9 ns into the first decision state, so every input
    # change falls 1 ns after a rising edge and 4 ns before the falling edge
    # on which the comparator decides.
    clock = [(5e-9, int((TRIM_END - 5e-9) / PERIOD)), (time + PERIOD - 1e-9, DECISION_CYCLES * len(DECISION_INPUTS))]
    for volts in DECISION_INPUTS:
        states.append(State(time, volts, 31, 1, True))
        time += DECISION_CYCLES * PERIOD
    return Schedule("testmode stimulus: trim, then CMP_OUT decisions at code +31 in test mode with the clock running",
                    states, clock, time)


SCHEDULES = {"function": function_schedule, "weight_follow": weight_follow_schedule, "trim": trim_schedule,
             "testmode": testmode_schedule}


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl(name, node, steps, scale="vdd"):
    """steps: (time, level) in order; each change gets a 50 ps edge."""
    points, level = [(0.0, steps[0][1])], steps[0][1]
    for time, value in steps[1:]:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    body = " ".join(f"{time * 1e9:.3f}n {{{value}*{scale}}}" if scale else f"{time * 1e9:.3f}n {value}"
                    for time, value in points)
    return f"{name} {node} 0 pwl({body})"


def clock(bursts):
    """100 MHz, high for half a period from each rising edge."""
    pulse = f"vclk clks 0 pulse(0 {{vdd}} 5n {EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n {(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.0f}n"
    if bursts is None:
        return pulse + ")"
    if len(bursts) == 1 and bursts[0][0] == 5e-9:
        return pulse + f" {bursts[0][1]})"
    steps = [(0.0, 0)]
    for first, count in bursts:
        for cycle in range(count):
            rise = first + cycle * PERIOD
            steps += [(rise, 1), (rise + PERIOD / 2, 0)]
    return pwl("vclk", "clks", steps)


def deck_text(schedule):
    states = schedule.states
    node = "w{}d" if schedule.buffered else "w{}s"
    lines = [pwl("vdiff", "vdiffs", [(state.time, state.volts) for state in states], scale="")]
    for bit in range(5):
        lines.append(pwl(f"vw{bit}", node.format(bit), [(state.time, abs(state.code) >> bit & 1) for state in states]))
    lines.append(pwl("vw5", node.format(5), [(state.time, int(state.code < 0)) for state in states]))
    lines.append(pwl("vrst", "rsts", [(0.0, 0), (RELEASE, 1)]))
    lines.append(clock(schedule.clock))
    if any(state.test_en for state in states):
        lines.append(pwl("vtesten", "testens", [(state.time, state.test_en) for state in states]))
    else:
        lines.append("vtesten testens 0 0")
    lines.append(f".param stop_time={schedule.stop * 1e9:.3f}n")
    return "\n".join([f"* {schedule.title}", "* generated by stimulus.py, do not edit", *lines]) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, make in SCHEDULES.items():
        (here / f"{name}_stimulus.spice").write_text(deck_text(make()))
