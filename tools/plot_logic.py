#!/usr/bin/env python3
"""Picture of the routed slice logic from the flow's final GDS, written to doc/plots/logic_layout.png.

Run with $PYTHON_EXE, which has the klayout module, after `make flow`.
"""

import argparse
import os

import klayout.lay as lay

from plot_layout import open_view, write_image

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "epidot_logic", "epidot", "6_final.gds")

# routing layers, bottom to top, as GDS layer/datatype and colour
LAYERS = [
    ("met1", (68, 20), "#4060d0"),
    ("met2", (69, 20), "#d04040"),
    ("met3", (70, 20), "#30a030"),
    ("met4", (71, 20), "#d0a020"),
    ("met5", (72, 20), "#8030a0"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the routed logic from its GDS.")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "logic_layout.png"))
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args(argv)

    view, index = open_view(arguments.gds, False)

    # Only the listed layers are drawn, each solid in its own colour, so the wiring stays legible.
    view.clear_layers()
    for name, (number, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)

    write_image(view, index, arguments.out, arguments.width, flat=True)


if __name__ == "__main__":
    main()
