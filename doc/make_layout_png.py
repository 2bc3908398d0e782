#!/usr/bin/env python3
"""Draws doc/layout.png, the picture of gietally's drawn leaves (generator of that file).

    $PYTHON_EXE doc/make_layout_png.py build/gds doc/layout.png

Reads build/gds/CELL.gds of each drawn leaf (made by `make gds`), places the leaves side by side
in one view, 0.5 um apart, with the kit's layer colours (sky130A.lyp), and writes a PNG about
1600 pixels wide. A missing GDS stops it with an error.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["gietally_detector", "gietally_oneshot", "gietally_refsink", "gietally_testmux"]
GAP_UM = 5.0


def main(gds_dir, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gietally_core_leaves")
    x = 0
    for name in LEAVES:
        path = os.path.join(gds_dir, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"make_layout_png: no {path} (run make gds)")
        part = db.Layout()
        part.read(path)
        src = part.cell(name)
        if src is None:
            raise SystemExit(f"make_layout_png: {path} has no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(src)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM * 1000)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp, index, True)
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    width = 1600
    height = max(200, int(width * bbox.height() / bbox.width()) + 40)
    view.save_image(out, width, height)
    print(f"{out}: {len(LEAVES)} leaves, {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
