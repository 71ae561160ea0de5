#!/usr/bin/env python3
"""Write and read eye diagrams of the lane at every corner, written to doc/plots/write_eye.png and read_eye.png."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import plot_eye
import plot_run
from model import lane, measure
from plot_run import RunError

# Lane bench timing and PRBS seeds
GATE_OPEN = 10e-9
TURNAROUND = 122.5e-9
WRITE_SEED = 127
READ_SEED = 85

SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$")


def supply(path):
    """VDDQ of a run, from the `.param vdd` line of its header.spice."""
    header = os.path.join(path, "header.spice")
    with open(header) as handle:
        for line in handle:
            match = SUPPLY.match(line.strip())
            if match:
                value = float(match.group(1))
                if not 1.0 < value < 2.5:
                    raise RunError(f"{header}: vdd = {match.group(1)} is not a VDDQ")
                return value
    raise RunError(f"{header}: no .param vdd")


def write_centre(path, level, gate_open):
    """Centre of data bit 0 at the DQ pad: the strobe is centre-aligned, so it is the
    first rising strobe edge after the gate opened plus the preamble."""
    time, strobe = measure.read_vector(path, 2)
    edges = lane.crossings(time, strobe, level, +1)
    edges = edges[edges > gate_open]
    if edges.size == 0:
        raise ValueError(f"{path}: no write strobe edge")
    return edges[0] + lane.PREAMBLE_BITS * lane.UI


def first_edge(run):
    """Predicted arrival of read bit 0's strobe edge, as the lane bench wrote it."""
    path = os.path.join(run, "lane_read_latency.txt")
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "first_edge":
                return float(value)
    raise ValueError(f"{path}: no first_edge")


def read_centre(path, level, turnaround, sent, expected):
    """Centre of read bit 0 at the controller: its strobe edge plus a quarter period."""
    time, data = measure.read_vector(path, 1)
    _, strobe = measure.read_vector(path, 2)
    waves = {"time": time, "dq": data, "dqs": strobe}
    samples, edges = lane.read_samples(waves, "dq", "dqs", level, turnaround + 2e-9, time[-1])
    offset = lane.read_offset(edges, lane.crossings(time, strobe, level, +1), expected)
    errors = lane.count_errors(samples[offset:offset + len(sent)], sent)
    return edges[offset] + lane.STROBE_PERIOD / 4, errors


def corner_of(path, name):
    """Folded write and read eyes of one lane run folder, with the figures that its bench printed."""
    log = os.path.join(path, "command.log")
    printed = plot_run.figures(log)
    value = {key: plot_run.number(printed, key, log)
             for key in ("write_errors", "write_bits", "read_errors", "read_bits", "write_eye_mv", "write_eye_ui")}
    level = supply(path) / 2
    _, read_bits = lane.bursts(lane.BURST_BITS, WRITE_SEED, READ_SEED)

    write_wave = os.path.join(path, "lane_write_pad.txt")
    time, voltage = measure.read_vector(write_wave, 1)
    write = plot_eye.fold(time, voltage, lane.UI, write_centre(write_wave, level, GATE_OPEN), lane.BURST_BITS)

    read_wave = os.path.join(path, "lane_read_far.txt")
    read_t0, errors = read_centre(read_wave, level, TURNAROUND, read_bits, first_edge(path))
    if errors != value["read_errors"]:
        raise RunError(f"{path}: {errors} read errors at the controller against read_errors = "
                       f"{printed['read_errors']} in command.log")
    time, voltage = measure.read_vector(read_wave, 1)
    read = plot_eye.fold(time, voltage, lane.UI, read_t0, lane.BURST_BITS)

    return {"name": name, "level": level, "write": write, "read": read,
            "write_title": f"{name}: {value['write_errors']:.0f} errors in {value['write_bits']:.0f} bits\n"
                           f"eye {printed['write_eye_mv']} mV by {printed['write_eye_ui']} UI",
            "read_title": f"{name}: {value['read_errors']:.0f} errors in {value['read_bits']:.0f} bits"}


def plot(corners, direction, title, out):
    figure, axes = plt.subplots(1, len(corners), figsize=(8.0, 3.3), dpi=100, sharey=True, squeeze=False)
    for row, corner in zip(axes[0], corners):
        phase, value = corner[direction]
        row.plot(phase, value, color="tab:blue", linewidth=0.6, alpha=0.35)
        row.axhline(corner["level"], color="black", linewidth=0.8, linestyle="--")
        row.set_xlim(-1, 1)
        row.set_xlabel("from bit centre (UI)", fontsize=8)
        row.tick_params(labelsize=8)
        row.grid(True, alpha=0.4)
        row.set_title(corner[f"{direction}_title"], fontsize=8)
    axes[0, 0].set_ylabel("voltage (V)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    plot_run.save(figure, out)
    plt.close(figure)


def main(argv=None):
    parser = plot_run.arguments("Eye diagrams of the lane from a signoff run.")
    arguments = parser.parse_args(argv)
    try:
        source = plot_run.source(arguments.source)
        paths = [plot_run.folder(arguments.run, "lane", corner) for corner in arguments.corners]
        corners = [corner_of(path, corner) for path, corner in zip(paths, arguments.corners)]
        lane_run = (f"transistor lane ({plot_run.common_origin(paths)})\n{lane.BURST_BITS} PRBS7 bits, "
                    f"VDDQ/2 dashed, {source}")
        plot(corners, "write", f"Write eye at the DQ pad, {lane_run}", os.path.join(arguments.out, "write_eye.png"))
        plot(corners, "read", f"Read eye at the controller, {lane_run}", os.path.join(arguments.out, "read_eye.png"))
    except (OSError, ValueError) as problem:
        print(f"plot_lane: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
