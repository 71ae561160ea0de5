#!/usr/bin/env python3
"""Write and read eye diagrams of one lane run."""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import lane, measure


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


def plot(wave, t0, vref, out, title):
    command = [sys.executable, os.path.join(ROOT, "tools", "plot_eye.py"), "--wave", wave,
               "--vector", "1", "--ui", str(lane.UI), "--t0", repr(float(t0)),
               "--bits", str(lane.BURST_BITS), "--vref", str(vref), "--out", out, "--title", title]
    subprocess.run(command, check=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye diagrams of a lane run.")
    parser.add_argument("--run", required=True, help="run folder of the lane bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--gate-open", type=float, default=10e-9)
    parser.add_argument("--turnaround", type=float, default=122.5e-9)
    parser.add_argument("--write-seed", type=int, default=127)
    parser.add_argument("--read-seed", type=int, default=85)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    arguments = parser.parse_args(argv)

    level = arguments.vdd / 2
    write_wave = os.path.join(arguments.run, "lane_write_pad.txt")
    read_wave = os.path.join(arguments.run, "lane_read_far.txt")
    try:
        _, read_bits = lane.bursts(lane.BURST_BITS, arguments.write_seed, arguments.read_seed)
        write_t0 = write_centre(write_wave, level, arguments.gate_open)
        read_t0, errors = read_centre(read_wave, level, arguments.turnaround, read_bits, first_edge(arguments.run))
        run = f"schematic, signoff sim signoff/epidot.toml lane --corner {arguments.corner}"
        plot(write_wave, write_t0, level, os.path.join(arguments.out, f"write_eye_{arguments.corner}.png"),
             f"Write eye at the DQ pad, 128 PRBS7 bits\n({run})")
        plot(read_wave, read_t0, level, os.path.join(arguments.out, f"read_eye_{arguments.corner}.png"),
             f"Read eye at the controller, 128 PRBS7 bits, {errors} errors\n({run})")
    except (OSError, ValueError, subprocess.CalledProcessError) as problem:
        print(f"plot_lane: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
