"""Draws doc/layout.png from the built GDS of the drawn blocks: klayout -zz -r doc/plot_layout.py"""
import os

import pya

BLOCKS = ["rapmix_micro", "rapmix_quad", "rapmix_bias_core"]
GAP_UM = 10.0
WIDTH_PX = 1200


def main():
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # the blocks side by side in one layout, in a row along x
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rapmix_core")
    x = 0.0
    for block in BLOCKS:
        path = os.path.join("build", "layout", block + ".gds")
        if not os.path.isfile(path):
            raise SystemExit(f"plot_layout: {path} is missing, run make layout first")
        source = pya.Layout()
        source.read(path)
        cell = source.cell(block)
        if cell is None:
            raise SystemExit(f"plot_layout: {path} has no cell {block}")
        target = layout.create_cell(block)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = pya.DTrans(pya.DVector(x - box.left, -box.bottom))
        top.insert(pya.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(layers)
    view.active_cellview().cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    height = int(WIDTH_PX * top.dbbox().height() / top.dbbox().width()) + 40
    out = os.path.join("doc", "layout.png")
    view.save_image(out, WIDTH_PX, max(height, 200))
    print(f"plot_layout: wrote {out}")


main()
