# ==============================================================================
# transient.py    settled states of a whole-IP transient
# ==============================================================================

from .figures import MeasureError

BITS = ("w0", "w1", "w2", "w3", "w4")


def weight_code(columns, index, vdd):
    magnitude = sum(1 << bit for bit, name in enumerate(BITS) if columns[name][index] > vdd / 2)
    return -magnitude if columns["w5"][index] > vdd / 2 else magnitude


def first_rise(times, values, vdd, after=0.0):
    for time, value in zip(times, values):
        if time >= after and value > vdd / 2:
            return time
    raise MeasureError("the signal never rises")


def settled_states(columns, vdd, start, least=2e-9, window=0.3e-9, keys=()):
    """(input V, code, mean output over the last window, end time) of each state held least seconds after start.

    A change of a logic level named in keys starts a new state too.
    """
    times, output = columns["time"], columns["vout"]
    states, begin, current = [], None, None
    for index, time in enumerate(times):
        state = (round(columns["vin"][index], 3), weight_code(columns, index, vdd),
                 *(columns[key][index] > vdd / 2 for key in keys))
        if time < start:
            continue
        if state != current:
            if current is not None:
                states.append((current, begin, times[index - 1]))
            current, begin = state, time
    if current is not None:
        states.append((current, begin, times[-1]))
    found = []
    for (volts, code, *_), begin, end in states:
        if end - begin < least:
            continue
        samples = [value for time, value in zip(times, output) if end - window <= time <= end]
        if not samples:
            raise MeasureError(f"no sample in the last {window * 1e9:.2g} ns of the state ending at {end * 1e9:.3g} ns")
        found.append((volts, code, sum(samples) / len(samples), end))
    if not found:
        raise MeasureError("no settled state after the start time")
    return found
