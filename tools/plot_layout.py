#!/usr/bin/env python3
"""Picture of the terminator layout from its GDS, written to doc/plots/terminator_layout.png.

Run with $PYTHON_EXE, which has the klayout module, after `make layout`.
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# drawn layers shown, bottom to top, as GDS layer/datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}


def open_view(path, add_views):
    """A white, gridless view of the GDS at path, every level of hierarchy shown."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, add_views)
    view.max_hier()
    return view, index


def write_image(view, index, out, width, flat=False):
    """Fits the top cell with a 1 % border and writes it width pixels wide; flat keeps the few colours of
    solid layers (no oversampling), so the PNG stays small."""
    layout = view.cellview(index).layout()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01)))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if flat:
        view.save_image_with_options(out, width, height, 0, 1, 0, db.DBox(), False)
    else:
        view.save_image(out, width, height)
    print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um, {layout.top_cell().name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the terminator layout from its GDS.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "terminator.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "terminator_layout.png"))
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args(argv)

    view, index = open_view(arguments.gds, True)

    # Layers not listed are hidden, so the upper metals don't bury the devices.
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    shown = set(LAYERS.values())
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()

    write_image(view, index, arguments.out, arguments.width)


if __name__ == "__main__":
    main()
