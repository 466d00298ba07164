# ----------------------------------------------------------------------------
# plot_layout.py  Generator of doc/layout_core.png, the drawn core
# ----------------------------------------------------------------------------
"""Generator of doc/layout_core.png: the drawn detector and baseband, side by side.

Run from the project root under KLayout's Python: $PYTHON_EXE doc/plot_layout.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["howl_det", "howl_bb"]
GDS = "build/layout/{}.gds"
PNG = "doc/layout_core.png"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

GAP_UM = 12.0
TEXT_UM = 3.0
SCALE_UM = 10.0
MARGIN_UM = 4.0
WIDTH_PX = 1600
LIMIT_BYTES = 300000

# Names and the scale bar go on a layer of their own, drawn in black
ANNOTATION = db.LayerInfo(255, 0)

# Marker and text layers that only clutter a picture at this scale
HIDDEN = {(81, 4), (81, 23), (83, 44), (235, 4), (236, 0)}


def caption(text, x, y):
    return db.DText(text, db.DTrans(db.DVector(x, y)), TEXT_UM, -1)


def main():
    paths = [GDS.format(cell) for cell in CELLS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        print("plot_layout: missing " + ", ".join(missing), file=sys.stderr)
        return 1

    # Place the blocks
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("howl_core")
    annotation = core.layer(ANNOTATION)
    x = 0.0
    for cell, path in zip(CELLS, paths):
        part = db.Layout()
        part.read(path)
        block = core.create_cell(cell)
        block.copy_tree(part.cell(cell) or part.top_cell())
        box = block.dbbox()
        move = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(move)))
        top.shapes(annotation).insert(caption(cell, x, -2.0 * TEXT_UM))
        x += box.width() + GAP_UM

    # Port labels of the blocks would crowd out the names
    for cell in core.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in core.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    # Scale bar under the last block
    bar_y = -2.0 * TEXT_UM
    bar_x = x - GAP_UM - SCALE_UM
    top.shapes(annotation).insert(db.DBox(bar_x, bar_y, bar_x + SCALE_UM, bar_y + 0.6))
    scale = caption("{:g} um".format(SCALE_UM), bar_x, bar_y - 1.5 * TEXT_UM)
    top.shapes(annotation).insert(scale)

    # Texts have no extent, so the frame is widened for the bar's label.
    frame = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    frame.right += 2.0 * TEXT_UM
    height_px = int(round(WIDTH_PX * frame.height() / frame.width()))

    # Render
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    marker = lay.LayerPropertiesNode()
    marker.source = "{}/{}@{}".format(ANNOTATION.layer, ANNOTATION.datatype, index + 1)
    marker.fill_color = 0x000000
    marker.frame_color = 0x000000
    marker.dither_pattern = 0
    view.insert_layer(view.end_layers(), marker)
    view.max_hier()
    view.save_image_with_options(PNG, WIDTH_PX, height_px, 1, 1, 0, frame, False)
    size = os.path.getsize(PNG)
    print("plot_layout: wrote {} ({} bytes)".format(PNG, size))
    if size >= LIMIT_BYTES:
        print("plot_layout: {} is over {} bytes".format(PNG, LIMIT_BYTES), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
