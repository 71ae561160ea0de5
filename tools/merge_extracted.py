"""Merge the parallel devices of a flat extracted netlist into one instance each.

Magic extracts every unit of the terminator as its own device, which the benches then simulate
640 times over. Units that share all their nets are in parallel, so each such group becomes one
instance with m (the count) and mult (the kit's mismatch factor), as in the schematic. Every
capacitor is kept, and devices whose terminals are all one net (the array's dummies) are dropped.
"""

import argparse
import re
import sys
from collections import OrderedDict

TERMINALS = {"fet": 4, "res": 3}
SWAPPED = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def kind(model):
    if "fet" in model:
        return "fet"
    if "__res_" in model:
        return "res"
    raise NetlistError(f"no merge rule for model {model}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    params = OrderedDict()
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    params = OrderedDict(reversed(list(params.items())))
    if len(words) < 3:
        raise NetlistError(f"unparsed device line: {line}")
    name, *nodes, model = words
    count = TERMINALS[kind(model)]
    if len(nodes) != count:
        raise NetlistError(f"{name}: {len(nodes)} terminals for a {model}, {count} expected")
    return name, nodes, model, params


def normalised(nodes, model, params):
    """Source and drain, or a resistor's two ends, in name order, with their sizes swapped along."""
    nodes = list(nodes)
    params = OrderedDict(params)
    if kind(model) == "fet" and nodes[0] > nodes[2]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
        for drain, source in SWAPPED:
            if drain in params or source in params:
                params[drain], params[source] = params.get(source), params.get(drain)
                params = OrderedDict((key, value) for key, value in params.items() if value is not None)
    if kind(model) == "res" and nodes[0] > nodes[1]:
        nodes[0], nodes[1] = nodes[1], nodes[0]
    return nodes, params


def generic(model, params):
    """A fixed-width poly resistor as the kit's own wrapper writes it, the generic model at that width.

    ngspice drops an instance multiplier that reaches the generic model through the wrapper inside
    a subcircuit, so the wrapper is not kept.
    """
    match = re.fullmatch(r"(sky130_fd_pr__res_\w+_po)_(\d)p(\d+)", model)
    if not match:
        return model, params
    params = OrderedDict([("w", f"{match.group(2)}.{match.group(3)}")] + list(params.items()))
    return match.group(1), params


def merge(text):
    """Merged netlist text and a summary dict (devices in, out, dropped)."""
    lines = logical_lines(text)
    header, footer, capacitors, other = [], [], [], []
    groups = OrderedDict()
    subckt = None
    summary = {"devices": 0, "merged": 0, "dropped": 0, "capacitors": 0}
    for line in lines:
        lower = line.lower()
        if not line or line.startswith("*"):
            (header if subckt is None else other).append(line)
        elif lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError("more than one .subckt")
            subckt = line
        elif lower.startswith(".ends"):
            if subckt is None:
                raise NetlistError(".ends before .subckt")
            footer.append(line)
        elif subckt is None or footer:
            raise NetlistError(f"line outside the subcircuit: {line}")
        elif lower.startswith("c"):
            if len(line.split()) != 4:
                raise NetlistError(f"unparsed capacitor line: {line}")
            capacitors.append(line)
            summary["capacitors"] += 1
        elif lower.startswith("x"):
            name, nodes, model, params = parse_device(line)
            summary["devices"] += 1
            if len(set(nodes)) == 1:
                summary["dropped"] += 1
                continue
            count = int(params.pop("m", "1"))
            params.pop("mult", None)
            model, params = generic(model, params)
            nodes, params = normalised(nodes, model, params)
            key = (model, tuple(nodes), tuple(params.items()))
            if key in groups:
                groups[key][1] += count
            else:
                groups[key] = [name, count]
        else:
            raise NetlistError(f"unparsed line: {line}")
    if subckt is None or not footer:
        raise NetlistError("no complete .subckt")

    devices = []
    for (model, nodes, params), (name, count) in groups.items():
        sizes = " ".join(f"{key}={value}" for key, value in params)
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        devices.append(f"{name} {' '.join(nodes)} {model} {sizes}{multiplier}".rstrip())
    summary["merged"] = len(devices)
    out = header + [subckt] + devices + capacitors + other + footer
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, summary = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by tools/merge_extracted.py from {args.source}\n")
        handle.write(text)
    print(f"merge_extracted: {summary['devices']} devices, {summary['dropped']} dummies dropped, "
          f"{summary['merged']} instances, {summary['capacitors']} capacitors kept", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
