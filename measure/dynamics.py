# ==============================================================================
# dynamics.py    settling after a weight change, supply steps
# ==============================================================================

from pathlib import Path

from . import data, transient
from .figures import MeasureError, lsb_from_fullscale

# settled level: mean over the last 1 ns of a hold
WINDOW = 1e-9

# the supply benches step by this much
SUPPLY_STEP = 0.05

# largest change between the last two windows of a hold that counts as settled
SETTLED_LSB   = 0.02
SETTLED_VOLTS = 20e-6


def edges(times, values, level):
    """(time, rising) at each crossing of level, interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    return found


def level(times, values, begin, end):
    return transient.span_mean({"time": times, "values": values}, "values", begin, end)


def settled(times, values, end, what, tolerance):
    """Mean over the last WINDOW before end, which must agree with the WINDOW before it within tolerance."""
    last = level(times, values, end - WINDOW, end)
    earlier = level(times, values, end - 2 * WINDOW, end - WINDOW)
    if abs(last - earlier) > tolerance:
        raise MeasureError(f"{what} still moves at the end of its hold ({(last - earlier) * 1e3:+.3g} mV in 1 ns)")
    return last


def settling_time(times, values, start, end, final, band):
    """Time from start until values stay within band of final, up to end."""
    last_out = None
    for index, time in enumerate(times):
        if start <= time <= end and abs(values[index] - final) > band:
            last_out = index
    if last_out is None:
        raise MeasureError(f"the output never leaves the band after {start * 1e9:.4g} ns: no step")
    if times[last_out] > end - 2 * WINDOW or last_out + 1 >= len(times):
        raise MeasureError(f"the output is still outside the band at {times[last_out] * 1e9:.4g} ns")
    outside, inside = abs(values[last_out] - final) - band, abs(values[last_out + 1] - final) - band
    share = outside / (outside - inside)
    return times[last_out] + share * (times[last_out + 1] - times[last_out]) - start


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def settling(folder, vdd):
    """Weight -31, then +31, then -31 again at +300 mV, timed from the sign pin's mid level."""
    columns = data.table(Path(folder) / "settling_wave.txt", ("time", "vout", "w5"))
    times, vout = columns["time"], columns["vout"]
    found = edges(times, columns["w5"], vdd / 2)
    if [rising for _, rising in found] != [False, True]:
        raise MeasureError(f"the sign pin must fall once and then rise once; it crossed {vdd / 2:.3g} V "
                           f"{len(found)} times")
    (down, _), (up, _) = found
    plus = level(times, vout, up - WINDOW, up)
    lsb = lsb_from_fullscale(plus)
    plus = settled(times, vout, up, "code +31", SETTLED_LSB * lsb)
    minus = settled(times, vout, times[-1], "code -31", SETTLED_LSB * lsb)
    if not minus < 0:
        raise MeasureError(f"the output at code -31 is {minus * 1e3:.4g} mV, not negative")
    band = lsb / 2
    return {"settle_up_ps": settling_time(times, vout, down, up, plus, band) * 1e12,
            "settle_down_ps": settling_time(times, vout, up, times[-1], minus, band) * 1e12,
            "lsb_mv": lsb * 1e3}


def supply_step(times, vout, rail):
    """(peak, settled) output change for one upward supply step, scaled to SUPPLY_STEP."""
    found = edges(times, rail, (rail[0] + rail[-1]) / 2)
    if len(found) != 1 or not found[0][1]:
        raise MeasureError(f"the supply must rise once; it crossed its mid level {len(found)} times")
    step = found[0][0]
    begin = step - 0.2e-9
    before = level(times, vout, begin - WINDOW, begin)
    rise = settled(times, rail, times[-1], "the supply", SETTLED_VOLTS) - level(times, rail, begin - WINDOW, begin)
    if not rise > 0:
        raise MeasureError(f"the supply step is {rise * 1e3:.4g} mV, not upward")
    after = settled(times, vout, times[-1], "the output after the supply step", SETTLED_VOLTS)
    peak = max((value - before for time, value in zip(times, vout) if time >= begin), key=abs)
    scale = SUPPLY_STEP / rise
    return peak * scale, (after - before) * scale


def supply(folder, vdd):
    """Output change for a 50 mV supply step and per 50 mV at DC, codes +31 and 0, in mV."""
    folder = Path(folder)
    dc = {}
    for code, volts, output in data.points(folder / "supply_points.txt", "dc", 3):
        dc.setdefault(int(code), []).append((volts, output))
    results = {}
    for code in (31, 0):
        pair = sorted(dc.get(code, []))
        if len(pair) != 2 or not pair[1][0] > pair[0][0]:
            raise MeasureError(f"code {code} needs two DC points at different supplies, {len(pair)} given")
        (low, out_low), (high, out_high) = pair
        columns = data.table(folder / f"supply_{code}.txt", ("time", "vout", "rail"))
        if code == 31:
            results["lsb_mv"] = lsb_from_fullscale(columns["vout"][0]) * 1e3
        peak, change = supply_step(columns["time"], columns["vout"], columns["rail"])
        results[f"step_peak_mv_{code}"] = peak * 1e3
        results[f"step_settled_mv_{code}"] = change * 1e3
        results[f"dc_mv_{code}"] = (out_high - out_low) * SUPPLY_STEP / (high - low) * 1e3
    return results
