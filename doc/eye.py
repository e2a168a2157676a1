#!/usr/bin/env python3
# ==============================================================================
# eye.py    equalized and unequalized eyes of the eye bench
# ==============================================================================
# Usage: python3 doc/eye.py build/signoff/eye/spec/eye/tt/eye_data.json
# Writes doc/eye.png.

import io
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

DOC  = Path(__file__).resolve().parent
SIZE = (7.0, 3.0)
DPI  = 80


def traces(eye, samples, bits):
    """Two-bit windows of the output centred on each sampling instant, in mV."""
    output = eye["output_v"]
    total = len(output)
    windows = []
    for index in range(bits):
        centre = eye["offset"] + index * samples
        windows.append([output[(centre + shift) % total] * 1e3 for shift in range(-samples, samples + 1)])
    return windows


def main(path):
    record = json.loads(Path(path).read_text())
    samples, bits = record["samples_per_bit"], len(record["bits"])
    interval_ps = 1e12 / record["rate_bps"]
    times = [shift / samples * interval_ps for shift in range(-samples, samples + 1)]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name in zip(axes, ("unequalized", "equalized")):
        eye = record[name]
        for window in traces(eye, samples, bits):
            axis.plot(times, window, color="tab:blue", linewidth=0.5)
        codes = " ".join(f"{code:+d}" for code in eye["codes"])
        axis.set_title(f"{name}, codes {codes}\nopening {eye['opening_pct']:.1f} %", fontsize=9)
        axis.set_xlabel("time from sampling instant, ps")
        axis.grid(True)
    axes[0].set_ylabel("SUMP - SUMN, mV")
    figure.suptitle(f"PRBS7 at {record['rate_bps'] / 1e9:g} Gb/s over a line of {record['loss_nyquist_db']:.0f} dB "
                    f"at Nyquist, model at tt", fontsize=10)
    figure.tight_layout()
    # some hundred antialiased traces; a palette of 32 colours keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=32)
    image.save(DOC / "eye.png", optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/eye.py EYE_DATA_JSON")
    main(sys.argv[1])
