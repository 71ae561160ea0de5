#!/usr/bin/env python3
"""Strobe training at every corner, written to doc/plots/training.png."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import plot_run
from model import link
from model.tables import read_rows
from plot_run import RunError


def read_codes(path):
    """Pass (0 or 1) and lag (whole UI) of every strobe code in a link_codes.txt."""
    table = read_rows(path, 3)
    if table.shape[0] != link.CODES or np.any(table[:, 0] != np.arange(link.CODES)):
        raise RunError(f"{path}: the table must hold codes 0 to {link.CODES - 1} in order")
    passes, lags = table[:, 1], table[:, 2]
    if not np.all(np.isin(passes, (0, 1))):
        raise RunError(f"{path}: a pass that is neither 0 nor 1")
    if np.any(lags != np.round(lags)) or np.any(lags < 0) or np.any(lags > link.TABLE_LAG_LIMIT):
        raise RunError(f"{path}: a lag that is not a whole number from 0 to {link.TABLE_LAG_LIMIT}")
    return passes.astype(int), lags.astype(int)


def run_of(passes, lags, code):
    """First and last code of the run of passing codes at one lag that holds code."""
    if not passes[code]:
        raise RunError(f"code {code} fails in the table")
    first = code
    while first > 0 and passes[first - 1] and lags[first - 1] == lags[code]:
        first -= 1
    last = code
    while last < passes.size - 1 and passes[last + 1] and lags[last + 1] == lags[code]:
        last += 1
    return first, last


def corner_of(path, name):
    log = os.path.join(path, "command.log")
    printed = plot_run.figures(log)
    code, slip = (plot_run.number(printed, key, log) for key in ("trained_code", "trained_slip"))
    if code != int(code) or not 0 <= code < link.CODES:
        raise RunError(f"{log}: trained_code {printed['trained_code']} is not a code")
    passes, lags = read_codes(os.path.join(path, "link_codes.txt"))
    code = int(code)
    try:
        first, last = run_of(passes, lags, code)
    except RunError as problem:
        raise RunError(f"{path}: {problem}, yet the logic chose it") from None
    return {"name": name, "passes": passes, "lags": lags, "code": code, "slip": int(slip),
            "run": (first, last)}


def panel(axes, corner):
    codes = np.arange(link.CODES)
    passes, lags, code = corner["passes"], corner["lags"], corner["code"]
    first, last = corner["run"]

    axes.step(codes, lags, where="mid", color="gray", linewidth=0.7)
    axes.axvspan(first - 0.5, last + 0.5, color="tab:green", alpha=0.12, linewidth=0,
                 label="passing run of the trained code")
    axes.plot(codes[passes == 1], lags[passes == 1], "s", color="tab:green", markersize=3.5, label="pass")
    axes.plot(codes[passes == 0], lags[passes == 0], "x", color="tab:gray", markersize=3.5, label="fail")
    axes.axvline(code, color="tab:red", linewidth=1.2, label="trained code")
    axes.annotate(f"run {first} to {last}", (code, lags[code]),
                  xytext=(8, 10), textcoords="offset points", fontsize=8, color="tab:red")

    axes.set_title(f"{corner['name']}: {int(passes.sum())} of {link.CODES} codes pass, trained code {code} "
                   f"(lag {lags[code]} UI, slip {corner['slip']})", fontsize=9)
    axes.set_xlim(-1, link.CODES)
    axes.set_ylim(-0.5, max(int(lags.max()), 1) + 0.8)
    axes.yaxis.set_major_locator(plt.MaxNLocator(integer=True))
    axes.set_ylabel("lag (UI)")
    axes.grid(True, alpha=0.4)


def plot(corners, origin, source, out):
    figure, axes = plt.subplots(len(corners), 1, figsize=(8.0, 1.2 + 1.9 * len(corners)), dpi=100,
                                sharex=True, squeeze=False)
    for row, corner in zip(axes[:, 0], corners):
        panel(row, corner)
    axes[-1, 0].set_xlabel("strobe delay code")
    figure.suptitle("Write strobe training: pass and lag per code from the link model, code chosen by "
                    f"dqs_train in Icarus\nlink model on step responses ({origin}), {source}", fontsize=9)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 0.045))
    figure.text(0.5, 0.005, "Of the passing runs at one lag that touch neither end of the range, dqs_train keeps "
                "the lowest\nthat is at least three quarters as long as the longest, and trains at its centre.",
                fontsize=7, ha="center", va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    plot_run.save(figure, out)
    plt.close(figure)


def main(argv=None):
    parser = plot_run.arguments("Strobe training trace from a signoff run.", "training.png")
    arguments = parser.parse_args(argv)
    try:
        source = plot_run.source(arguments.source)
        paths = [plot_run.folder(arguments.run, "link", corner) for corner in arguments.corners]
        corners = [corner_of(path, corner) for path, corner in zip(paths, arguments.corners)]
        plot(corners, plot_run.common_origin(paths), source, arguments.out)
    except (OSError, ValueError) as problem:
        print(f"plot_training: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
