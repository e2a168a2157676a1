# ==============================================================================
# four_tap.py    compression of four taps on one summing node
# ==============================================================================

from pathlib import Path

from . import data
from .figures import MeasureError


def table(folder):
    rows = [([int(round(code)) for code in row[:4]], row[4:]) for row in
            data.points(Path(folder) / "four_tap_points.txt", columns=8)]
    alone = {}
    for codes, (output, *_) in rows:
        if codes[1:] == [0, 0, 0]:
            alone.setdefault(codes[0], output)
    if 0 not in alone:
        raise MeasureError("no run with every tap at code 0")

    results = []
    for codes, (output, high_node, unit_vsd, unit_vdsat) in rows:
        if sum(1 for code in codes if code) < 2:
            continue
        missing = [code for code in codes if code not in alone]
        if missing:
            raise MeasureError(f"no run of one tap alone at code {missing[0]}")
        together = output - alone[0]
        separate = sum(alone[code] - alone[0] for code in codes)
        results.append({"codes": codes, "sum_abs_w": sum(abs(code) for code in codes),
                        "output_mv": together * 1e3, "separate_mv": separate * 1e3,
                        "compression_pct": 100 * (1 - together / separate),
                        "high_node_v": high_node, "unit_margin_mv": (unit_vsd - unit_vdsat) * 1e3})
    if not results:
        raise MeasureError("no run with more than one tap")
    return results


def trim(folder, vdd):
    columns = data.table(Path(folder) / "four_tap_trim_wave.txt")
    times = columns["time"]

    def average(start, end):
        values = [value for time, value in zip(times, columns["vout"]) if start <= time <= end]
        if not values:
            raise MeasureError(f"no sample between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
        return sum(values) / len(values)

    def final(name):
        return columns[name][-1]

    lsb = average(662e-9, 665e-9) / 31
    figures = {"lsb_mv": lsb * 1e3}
    for tap in range(1, 5):
        if final(f"done{tap}") < vdd / 2:
            raise MeasureError(f"TRIM_DONE of tap {tap} never rose")
        figures[f"trim_code_{tap}"] = round(final(f"trim{tap}") / vdd)
        plus_end = (545 + 15 * (tap - 1)) * 1e-9
        minus_end = (605 + 15 * (tap - 1)) * 1e-9
        figures[f"residual_lsb_{tap}"] = average(plus_end - 3e-9, plus_end) / lsb
        figures[f"residual_m31_lsb_{tap}"] = average(minus_end - 3e-9, minus_end) / lsb
    # The trim acts after the sign switch, so an offset at the V-I input
    # returns doubled at code -31; that offset is printed, as for one tap.
    figures["residual_worst_lsb"] = max(abs(figures[f"residual_lsb_{tap}"]) for tap in range(1, 5))
    figures["residual_m31_worst_lsb"] = max(abs(figures[f"residual_m31_lsb_{tap}"]) for tap in range(1, 5))
    return figures


def compression(folder, vdd):
    results = table(folder)
    print(f"{'codes':<16}{'sum abs(w)':>11}{'output mV':>11}{'alone mV':>10}{'compr. %':>10}{'SUMP V':>8}{'margin mV':>11}")
    figures = {}
    for result in results:
        codes = " ".join(f"{code:d}" for code in result["codes"])
        print(f"{codes:<16}{result['sum_abs_w']:>11d}{result['output_mv']:>11.1f}{result['separate_mv']:>10.1f}"
              f"{result['compression_pct']:>10.2f}{result['high_node_v']:>8.3f}{result['unit_margin_mv']:>11.0f}")
        name = "_".join(str(code) for code in result["codes"])
        figures[f"compression_pct_{name}"] = result["compression_pct"]
        figures[f"unit_margin_mv_{name}"] = result["unit_margin_mv"]
    return figures
