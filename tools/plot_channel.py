#!/usr/bin/env python3
"""Insertion loss of the board trace model, written to doc/plots/channel_loss.png."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import channel

COMMAND = "python3 tools/plot_channel.py"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the board trace's |S21| from the model.")
    parser.add_argument("--out", default="doc/plots/channel_loss.png")
    arguments = parser.parse_args(argv)

    grid = np.linspace(10e6, 3e9, 300)
    ladder = channel.ladder_network(grid)
    line = channel.distributed_network(grid)
    marker = channel.REFERENCE_FREQUENCY
    marker_loss = channel.loss_db(channel.ladder_s21(marker))[0]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    axes.plot(grid / 1e9, ladder.s_db[:, 1, 0], label=f"SPICE ladder, {channel.SECTIONS} sections")
    axes.plot(grid / 1e9, line.s_db[:, 1, 0], "--", label="distributed line")
    axes.plot(grid / 1e9, -channel.law_loss_db(grid), ":", label="R0 + k sqrt(f) and tan(delta) law")
    axes.plot([marker / 1e9], [-marker_loss], "o", color="black")
    axes.annotate(f"{marker_loss:.2f} dB at 800 MHz", (marker / 1e9, -marker_loss),
                  xytext=(12, 12), textcoords="offset points")

    axes.set_xlim(0, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"Board trace |S21|, 25 cm 50 ohm, from the model ({COMMAND})", fontsize=9)
    figure.tight_layout()

    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
