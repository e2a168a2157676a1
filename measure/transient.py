# ==============================================================================
# transient.py    held states of a whole-IP transient
# ==============================================================================

from bisect import bisect_left, bisect_right
from collections import Counter, namedtuple

from .figures import MeasureError

# weight pins, and the code that trim_logic hands to the core
WEIGHT      = ("w0", "w1", "w2", "w3", "w4", "w5")
CORE_WEIGHT = ("wc0", "wc1", "wc2", "wc3", "wc4", "wc5")

# first and last are sample indices, begin and end their times
State = namedtuple("State", "volts code levels begin end first last")


def weight_code(columns, index, vdd, names=WEIGHT):
    """Sign-magnitude code of the six columns in names, LSB first and the sign last."""
    high = [columns[name][index] > vdd / 2 for name in names]
    magnitude = sum(1 << bit for bit in range(5) if high[bit])
    return -magnitude if high[5] else magnitude


def first_rise(times, values, vdd, after=0.0):
    for time, value in zip(times, values):
        if time >= after and value > vdd / 2:
            return time
    raise MeasureError("the signal never rises")


def held_states(columns, vdd, start, least=2e-9, keys=(), fresh=False):
    """States (input, code and the logic levels named in keys) held for least seconds or more after start.

    With fresh, the state already in place at start is left out, so that only
    states which the stimulus set after start are returned.
    """
    times = columns["time"]
    spans, first, current = [], None, None
    for index, time in enumerate(times):
        if time < start:
            continue
        state = (round(columns["vin"][index], 3), weight_code(columns, index, vdd),
                 tuple(columns[key][index] > vdd / 2 for key in keys))
        if state != current:
            if current is not None:
                spans.append((current, first, index - 1))
            current, first = state, index
    if current is not None:
        spans.append((current, first, len(times) - 1))
    if fresh:
        spans = spans[1:]
    return [State(volts, code, levels, times[first], times[last], first, last)
            for (volts, code, levels), first, last in spans if times[last] - times[first] >= least]


def span_mean(columns, name, begin, end):
    """Time-weighted mean of a column over its samples from begin to end.

    Two samples or more must lie in the span, so that a print step coarser
    than the span fails here instead of giving one stray point.
    """
    times, values = columns["time"], columns[name]
    low, high = bisect_left(times, begin), bisect_right(times, end) - 1
    if high - low < 1 or not times[high] > times[low]:
        raise MeasureError(f"fewer than two samples of {name} from {begin * 1e9:.4g} to {end * 1e9:.4g} ns")
    area = sum((times[i + 1] - times[i]) * (values[i + 1] + values[i]) / 2 for i in range(low, high))
    return area / (times[high] - times[low])


def window_mean(columns, name, state, window):
    """Mean of a column over the last window seconds of a held state."""
    return span_mean(columns, name, max(state.begin, state.end - window), state.end)


def decisions(columns, vdd, state, skip=2):
    """(time, CMP_OUT high) just before each rising CLK edge of a state, after its first skip edges."""
    times, clock, output = columns["time"], columns["clk"], columns["cmpout"]
    edges = [index for index in range(state.first + 1, state.last + 1)
             if clock[index - 1] <= vdd / 2 < clock[index]]
    return [(times[index - 1], output[index - 1] > vdd / 2) for index in edges[skip:]]


def match_schedule(found, wanted, what):
    """Fails unless found holds exactly the scheduled entries, in the scheduled order."""
    found, wanted = list(found), list(wanted)
    if found == wanted:
        return
    missing = Counter(wanted) - Counter(found)
    extra = Counter(found) - Counter(wanted)
    words = []
    if missing:
        words.append(f"missing {sorted(missing.elements())[:6]}")
    if extra:
        words.append(f"unscheduled {sorted(extra.elements())[:6]}")
    if not words:
        words.append("the scheduled order is broken")
    raise MeasureError(f"{what}: {len(found)} measured, {len(wanted)} scheduled; " + ", ".join(words))
