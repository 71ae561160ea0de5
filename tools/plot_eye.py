#!/usr/bin/env python3
"""Two-UI eye diagram of one vector of an ngspice wrdata file."""

import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure


def fold(t, v, ui, t0, bits=None):
    """Cuts the record into two-UI traces centred on bit centres, broken by NaN at every wrap."""
    if bits is not None:
        keep = (t >= t0 - ui) & (t <= t0 + bits * ui)
        t, v = t[keep], v[keep]
    if t.size < 2:
        raise ValueError("no part of the record lies in the bits asked for")

    phase = np.mod(t - t0 + ui, 2 * ui) - ui
    wraps = np.flatnonzero(np.diff(phase) < 0) + 1
    return np.insert(phase, wraps, np.nan) / ui, np.insert(v, wraps, np.nan)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold a waveform into a two-UI eye diagram.")
    parser.add_argument("--wave", required=True, help="ngspice wrdata file")
    parser.add_argument("--vector", type=int, default=1, help="vector in the file, 1 for the first")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in s")
    parser.add_argument("--t0", type=float, required=True, help="centre of bit 0 in s")
    parser.add_argument("--bits", type=int, help="bits to show from bit 0 (default: the whole record)")
    parser.add_argument("--vref", type=float, help="threshold to draw, in V")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--title", required=True, help="plot title, naming the run")
    arguments = parser.parse_args(argv)

    try:
        if not (np.isfinite(arguments.ui) and arguments.ui > 0):
            raise ValueError("unit interval must be a positive number")
        t, v = measure.read_vector(arguments.wave, arguments.vector)
        phase, value = fold(t, v, arguments.ui, arguments.t0, arguments.bits)
    except (OSError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    axes.plot(phase, value, color="tab:blue", linewidth=0.6, alpha=0.35)
    if arguments.vref is not None:
        axes.axhline(arguments.vref, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from bit centre (UI)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.4)
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()

    # A palette of 64 colours keeps a dense eye well under 80 KB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.out, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
