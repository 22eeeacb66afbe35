# ------------------------------------------------------------------------------
# plot_layout.py   PNG of drawn cells from their GDS
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot_layout.py OUT.png CELL.gds [CELL.gds ...]
# The cells are placed side by side in the order given, with the kit's layer
# colours. Run from the project's root after make layout.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
GAP_UM = 5.0


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds [CELL.gds ...]")
    target, sources = arguments[0], arguments[1:]
    for source in sources:
        if not os.path.isfile(source):
            sys.exit(f"plot_layout.py: no such file: {source}")

    # one layout holding every cell, side by side
    layout = db.Layout()
    top = layout.create_cell("plot")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = part.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-3)))
    view.save_image(target, WIDTH_PX, height_px)
    del index


if __name__ == "__main__":
    main(sys.argv[1:])
