#!/usr/bin/env python3
# ==============================================================================
# curves.py    datasheet curves from a sign-off run folder
# ==============================================================================
# Usage: python3 doc/curves.py build/signoff/gustapweight/spec
# Writes doc/transfer.png, doc/inl.png, doc/response.png and doc/trim.png.

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import data, figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DOC     = Path(__file__).resolve().parent
SIZE    = (6.0, 3.6)
DPI     = 80


def label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both")
    axes.legend()


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Transfer at code +31
# ------------------------------------------------------------------------------

def transfer(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = data.points(spec / "linearity" / corner / "linearity_points.txt")
        axes.plot([1e3 * row[0] for row in rows], [1e3 * row[1] for row in rows], label=corner)
    label(axes, "differential input, mV", "differential output, mV", "Transfer at code +31 (linearity bench)")
    save(figure, "transfer.png")


# ------------------------------------------------------------------------------
# INL against code
# ------------------------------------------------------------------------------

def inl(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = spec / "inl" / corner / "inl_points.txt"
        rows = data.points(path)
        lsb = figures.lsb_from_fullscale(data.points(path, "fullscale", 1)[0][0])
        errors = figures.inl_errors_lsb([row[0] for row in rows], [row[1] for row in rows], lsb)
        codes = sorted(errors)
        axes.plot(codes, [errors[code] for code in codes], marker=".", label=corner)
    label(axes, "weight code", "INL, LSB", "End-point INL at +150 mV (inl bench)")
    save(figure, "inl.png")


# ------------------------------------------------------------------------------
# Frequency response with the further taps
# ------------------------------------------------------------------------------

def response(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = data.table(spec / "ac" / corner / "ac_response.txt", ("frequency", "vout"))
        low = columns["vout"][0]
        axes.semilogx([frequency / 1e9 for frequency in columns["frequency"]],
                      [20 * math.log10(value / low) for value in columns["vout"]], label=corner)
    axes.axhline(-3, color="grey", linestyle=":")
    axes.set_ylim(-12, 2)
    label(axes, "frequency, GHz", "gain re low frequency, dB", "Code +31, three further tap cores on the node (ac bench)")
    save(figure, "response.png")


# ------------------------------------------------------------------------------
# Start-up trim
# ------------------------------------------------------------------------------

def trim(spec, run="tt_sample_1"):
    # trim runs only with mismatch, so the curve shows one sample
    columns = data.table(spec / "trim" / run / "trim_wave.txt", ("time", "vout", "t0", "t1", "t2", "t3", "t4"))
    vdd = max(columns["t4"] + columns["t3"] + columns["t2"] + columns["t1"] + columns["t0"])
    times = [1e9 * time for time in columns["time"]]
    codes = [sum((columns[f"t{bit}"][index] > vdd / 2) << bit for bit in range(5)) for index in range(len(times))]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3))
    top.plot(times, [1e3 * value for value in columns["vout"]])
    top.set_ylabel("SUMP - SUMN, mV")
    top.set_ylim(-40, 40)
    top.set_title(f"Start-up trim, {run.replace('_', ' ')}, zero input (trim bench)")
    top.grid(True)
    bottom.step(times, codes, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time, ns")
    bottom.set_xlim(0, 150)
    bottom.grid(True)
    save(figure, "trim.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: curves.py SPEC_FOLDER")
    spec = Path(sys.argv[1])
    transfer(spec)
    inl(spec)
    response(spec)
    trim(spec)


if __name__ == "__main__":
    main()
