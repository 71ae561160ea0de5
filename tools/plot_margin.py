#!/usr/bin/env python3
"""Margin scan of the link model at every corner, written to doc/plots/margin_scan.png."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import plot_run
from model import link, rx
from model.tables import read_rows
from plot_run import RunError

# Source edge of the link bench's step transients
EDGE_AT = 1e-9
MARGIN_LIMIT_UI = 0.12

DATA_PATH = re.compile(r"data path (-?[0-9.]+) ps")


@dataclass
class Corner:
    name: str
    levels: link.Scan
    budget: link.Budget
    voltage_eye: tuple
    eye: tuple
    code: int
    lag: int
    phase: float
    early: float
    late: float


def printed_data_path(path):
    """Data path delay (ps, as printed) in the head of link_codes.txt."""
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            match = DATA_PATH.search(line)
            if match:
                return match.group(1)
    raise RunError(f"{path}: no data path delay in its head")


def budget_of(printed, log):
    """The budget from the terms that the link bench printed: the receiver's offset at the pad
    and the preamp's gain with the bench's digits, and the step, duty and aperture terms, which
    the log holds already halved."""
    def value(name):
        return plot_run.number(printed, name, log)
    return link.Budget(value("rx_offset_mean_mv"), value("rx_offset_sigma_mv"), 2 * value("budget_aperture_ps"),
                       2 * value("budget_step_ps"), 2 * value("budget_duty_ps"), value("budget_gain"),
                       value("budget_skew_ps"), value("budget_vref_error_pad_mv"))


def mismatches(printed, rebuilt, totals):
    """Names of the printed figures that the rebuilt values do not reproduce. A figure in
    rebuilt must equal its printed value to the printed digits, and a total, which the bench
    summed before rounding, must lie within one unit of the last printed digit."""
    wrong = []
    for name, value in rebuilt.items():
        if name not in printed or not plot_run.agrees(printed[name], value):
            wrong.append(f"{name} {printed.get(name, 'missing')} against {value:.6g}")
    for name, value in totals.items():
        try:
            shown = float(printed[name])
        except (KeyError, ValueError):
            wrong.append(f"{name} {printed.get(name, 'missing')} against {value:.6g}")
            continue
        if abs(shown - value) > 1.01 * 10.0 ** -plot_run.decimals(printed[name]):
            wrong.append(f"{name} {printed[name]} against {value:.6g}")
    return wrong


def rebuild(path, name=None):
    """The link model's scan of one corner's link run folder, checked against its figures."""
    log = os.path.join(path, "command.log")
    printed = plot_run.figures(log)
    steps = argparse.Namespace(rise_steps=os.path.join(path, "link_rise.txt"),
                               fall_steps=os.path.join(path, "link_fall.txt"), edge_at=EDGE_AT,
                               pad="v(dq_pad)", outp="v(dq_outp)", outn="v(dq_outn)")
    line = link.write_link(steps)
    data_delay = rx.data_delay(os.path.join(path, "rx_data_delay.txt"))
    budget = budget_of(printed, log)

    # eye and margins as model.link codes and margins found them
    levels = line.slicer_scan(data_delay)
    voltage_eye, eye = link.budgeted_eye(levels, budget)
    if eye is None or eye[1] <= eye[0]:
        raise RunError(f"{path}: the budgeted eye is closed")
    delays = link.read_strobe_table(os.path.join(path, "strobe_table.txt"))
    code = plot_run.number(printed, "trained_code", log)
    if code != int(code) or not 0 <= code < link.CODES:
        raise RunError(f"{log}: trained_code {printed['trained_code']} is not a code")
    code = int(code)
    centre = plot_run.number(printed, "aperture_centre_ps", log) * 1e-12
    lags, phases = link.code_phases(delays, data_delay, centre)
    early, late = link.margins(phases[code], eye)

    # every figure that the rebuild can reproduce
    wrong = mismatches(printed, {
        "eye_open_early_ui": voltage_eye[0], "eye_open_late_ui": voltage_eye[1],
        "eye_budgeted_early_ui": eye[0], "eye_budgeted_late_ui": eye[1],
        "margin_early_ui": early, "margin_late_ui": late,
        "pda_slicer_eye_mv": link.best_height(levels) * 1e3,
        "budget_noise_mv": budget.noise_mv, "budget_jitter_ps": budget.jitter_ps,
    }, {"budget_voltage_mv": budget.voltage_mv, "budget_timing_ps": budget.timing_ps})
    codes_file = os.path.join(path, "link_codes.txt")
    if not plot_run.agrees(printed_data_path(codes_file), data_delay * 1e12):
        wrong.append(f"data path {printed_data_path(codes_file)} ps against {data_delay * 1e12:.4g} ps")
    passes, capped, _ = link.code_table(delays, data_delay, eye, centre)
    table = read_rows(codes_file, 3)
    if table.shape[0] != link.CODES or np.any(table[:, 0] != np.arange(link.CODES)):
        raise RunError(f"{codes_file}: the table must hold codes 0 to {link.CODES - 1} in order")
    differ = np.flatnonzero((table[:, 1] != passes) | (table[:, 2] != capped))
    if differ.size:
        wrong.append(f"link_codes.txt at codes {', '.join(str(index) for index in differ[:8])}")
    if wrong:
        raise RunError(f"{path}: the rebuilt scan differs from the run: " + "; ".join(wrong))

    return Corner(name or os.path.basename(os.path.normpath(path)), levels, budget, voltage_eye, eye,
                  code, int(lags[code]), float(phases[code]), early, late)


# Plot

def budget_note(budget):
    terms = budget.terms()
    return (f"voltage {terms['budget_voltage_mv']:.1f} mV: noise {terms['budget_noise_mv']:.1f}, "
            f"offset {terms['budget_offset_mv']:.1f}, VREF {terms['budget_gain'] * terms['budget_vref_error_pad_mv']:.1f}\n"
            f"timing {terms['budget_timing_ps']:.1f} ps: jitter {terms['budget_jitter_ps']:.1f}, "
            f"step {terms['budget_step_ps']:.1f}, duty {terms['budget_duty_ps']:.1f}, "
            f"aperture {terms['budget_aperture_ps']:.1f}, skew {terms['budget_skew_ps']:.1f}")


def panel(axes, corner):
    phase = corner.levels.phase
    high = corner.levels.high * 1e3
    low = corner.levels.low * 1e3
    voltage = corner.budget.voltage_mv
    early_end, late_end = corner.eye

    # budgeted eye, and the part of it nearer an end than the limit
    axes.axvspan(early_end, late_end, color="tab:green", alpha=0.12, linewidth=0,
                 label="budgeted eye (voltage and timing budget)")
    axes.axvspan(early_end, early_end + MARGIN_LIMIT_UI, facecolor="none", edgecolor="tab:red", hatch="//",
                 linewidth=0, alpha=0.5, label=f"closer than {MARGIN_LIMIT_UI} UI to an end (margin limit)")
    axes.axvspan(late_end - MARGIN_LIMIT_UI, late_end, facecolor="none", edgecolor="tab:red", hatch="//",
                 linewidth=0, alpha=0.5)

    # worst-case levels with and without the voltage budget
    axes.plot(phase, high, color="tab:blue", linewidth=1.2, label="worst-case levels")
    axes.plot(phase, low, color="tab:blue", linewidth=1.2)
    axes.plot(phase, high - voltage, color="tab:blue", linewidth=0.9, linestyle="--",
              label="less the voltage budget")
    axes.plot(phase, low + voltage, color="tab:blue", linewidth=0.9, linestyle="--")
    axes.axhline(0.0, color="black", linewidth=0.6)
    for end, label in zip(corner.voltage_eye, ("eye ends with the voltage budget", None)):
        axes.axvline(end, color="gray", linewidth=0.8, linestyle=":", label=label)
    for end in corner.eye:
        axes.axvline(end, color="tab:green", linewidth=1.0)

    # trained phase and its margins
    top = max(np.max(np.abs(high)), np.max(np.abs(low)))
    axes.axvline(corner.phase, color="tab:red", linewidth=1.2, label="trained sampling phase")
    arrow = 0.55 * top
    for start, stop, value, side in ((corner.phase, early_end, corner.early, "early"),
                                     (corner.phase, late_end, corner.late, "late")):
        axes.annotate("", (stop, arrow), (start, arrow), arrowprops={"arrowstyle": "<->", "color": "tab:red",
                                                                     "linewidth": 0.9})
        axes.text((start + stop) / 2, arrow + 0.05 * top, f"{side} {value:.3f} UI", ha="center",
                  va="bottom", fontsize=8, color="tab:red")

    axes.text(0.99, 0.03, budget_note(corner.budget), transform=axes.transAxes, ha="right", va="bottom",
              fontsize=7, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    axes.set_title(f"{corner.name}: budgeted eye {early_end:+.3f} to {late_end:+.3f} UI, trained code "
                   f"{corner.code} (lag {corner.lag}) samples at {corner.phase:+.3f} UI", fontsize=9)
    axes.set_xlim(phase[0], phase[-1])
    axes.set_ylim(-1.15 * top, 1.15 * top)
    axes.set_ylabel("slicer input (mV)")
    axes.grid(True, alpha=0.4)


def plot(corners, origin, source, out):
    figure, axes = plt.subplots(len(corners), 1, figsize=(8.0, 1.0 + 2.9 * len(corners)), dpi=100,
                                sharex=True, squeeze=False)
    for row, corner in zip(axes[:, 0], corners):
        panel(row, corner)
    axes[-1, 0].set_xlabel("sampling phase from the eye centre (UI)")
    figure.suptitle(f"Write margin scan at the slicer input, link model on step responses "
                    f"({origin})\n{source}", fontsize=9)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 0.025))
    figure.text(0.5, 0.005, f"Worst case over every bit sequence by peak distortion. Budget at a BER of 1e-12 "
                f"(Q = {link.Q}) with {link.INPUT_NOISE * 1e3:g} mV rms input noise and "
                f"{link.RANDOM_JITTER * 1e12:g} ps rms random jitter.", fontsize=7, ha="center", va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    plot_run.save(figure, out)
    plt.close(figure)


def main(argv=None):
    parser = plot_run.arguments("Margin scan of the link model from a signoff run.", "margin_scan.png")
    arguments = parser.parse_args(argv)
    try:
        source = plot_run.source(arguments.source)
        paths = [plot_run.folder(arguments.run, "link", corner) for corner in arguments.corners]
        corners = [rebuild(path, corner) for path, corner in zip(paths, arguments.corners)]
        plot(corners, plot_run.common_origin(paths), source, arguments.out)
    except (OSError, ValueError) as problem:
        print(f"plot_margin: {problem}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"{corner.name}: eye {corner.eye[0]:+.4f} to {corner.eye[1]:+.4f} UI, code {corner.code}, "
              f"margins {corner.early:.4f} and {corner.late:.4f} UI, as in the run's command.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
