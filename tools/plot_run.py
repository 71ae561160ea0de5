"""Run-folder readers and PNG output shared by the datasheet plots."""

import argparse
import io
import os
import re

import matplotlib

matplotlib.use("Agg")
from PIL import Image

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RUN = os.path.join("build", "signoff", "epidot", "spec")
CORNERS = ("tt", "ss", "ff")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted\b")


class RunError(ValueError):
    pass


def arguments(description, output=None):
    """Command line that every datasheet plot shares: the run folder, the corners, the words
    that name the run, and the output file, or without one the folder of the plots."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", default=RUN, help=f"spec folder of a signoff run (default: {RUN})")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--source", required=True,
                        help="the run as the plots name it, such as a CI run and its commit")
    plots = os.path.join(ROOT, "doc", "plots")
    parser.add_argument("--out", default=plots if output is None else os.path.join(plots, output))
    return parser


def folder(run, bench, corner):
    path = os.path.join(run, bench, corner)
    if not os.path.isdir(path):
        raise RunError(f"{path}: no such run folder")
    return path


def source(text):
    text = " ".join(text.split())
    if not text:
        raise RunError("--source must name the run")
    return text


# Figures printed by a bench

def figures(path):
    """The `name = value` lines of a bench's command.log, values kept as printed."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = match.group(2)
    if not found:
        raise RunError(f"{path}: no figures")
    return found


def number(printed, name, path):
    if name not in printed:
        raise RunError(f"{path}: no {name}")
    try:
        return float(printed[name])
    except ValueError:
        raise RunError(f"{path}: {name} is '{printed[name]}', not a number") from None


def decimals(text):
    """Digits after the point in a printed number."""
    return len(text.partition(".")[2]) if "." in text else 0


def agrees(printed, value):
    """Whether value, rounded to the digits of the printed number, is that number."""
    try:
        shown = float(printed)
    except ValueError:
        return False
    return float(f"{value:.{decimals(printed)}f}") == shown


# Netlists of a run

def origin(path):
    """What the run simulated, from the head of its cells.spice, where signoff names every
    cell that it took from an extracted netlist."""
    extracted = []
    with open(os.path.join(path, "cells.spice")) as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            match = EXTRACTED.match(line)
            if match:
                extracted.append(match.group(1))
    if not extracted:
        return "every block schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def common_origin(paths):
    found = {origin(path) for path in paths}
    if len(found) != 1:
        raise RunError("the corners' netlists differ: " + "; ".join(sorted(found)))
    return found.pop()


# Output

def save(figure, path, colors=64):
    """Writes the figure as a PNG of a few colours, which keeps it well under 80 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=colors).save(path, optimize=True)
