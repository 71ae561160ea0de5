#!/usr/bin/env python3
"""Picture of the routed slice logic from the flow's final GDS, written to doc/plots/logic_layout.png.

Run with $PYTHON_EXE, which has the klayout module, after `make flow`.
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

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

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, False)
    view.max_hier()

    # Only the listed layers are drawn, each solid in its own colour, so the wiring stays legible.
    layout = view.cellview(index).layout()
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

    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01)))
    os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
    # Without oversampling the image keeps its few flat colours and stays small.
    view.save_image_with_options(arguments.out, arguments.width, height, 0, 1, 0, db.DBox(), False)
    print(f"wrote {arguments.out}, {box.width():.1f} x {box.height():.1f} um, {layout.top_cell().name}")


if __name__ == "__main__":
    main()
