"""Render the column's GDS to doc/column.png with the kit's layer colours."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/column.gds"
PNG = "doc/column.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers worth seeing; fill, markers and text stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (7, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0),
         (30, 0), (49, 0), (50, 0)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    # lay the column on its side so that the picture is wide rather than tall
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    top.transform(db.Trans(db.Trans.R270))
    turned = os.path.join(tempfile.mkdtemp(), "column.gds")
    layout.write(turned)

    view = lay.LayoutView()
    view.load_layout(turned, True)
    view.load_layer_props(LYP)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = 2400
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(PNG, width, height)
    os.remove(turned)


if __name__ == "__main__":
    main()
