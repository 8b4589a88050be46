"""Render the column's GDS with the kit's layer colours: doc/column.png shows the whole column on
its side, doc/column_detail.png rows 0 and 1 with the sense stage and precharge below them."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/column.gds"
PNG = "doc/column.png"
DETAIL = "doc/column_detail.png"
# rows 0 and 1 and the sense block under them, in um, with the neighbours' tracks cut off
DETAIL_BOX = (-0.3, -8.1, 4.7, 6.1)
DETAIL_WIDTH = 480
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers worth seeing; fill, markers and text stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (7, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0),
         (30, 0), (49, 0), (50, 0)}


def layer_view(gds):
    """A view of a GDS file in the kit's colours, with only the SHOWN layers on a white ground."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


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

    view = layer_view(turned)
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = 2400
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(PNG, width, height)
    os.remove(turned)
    detail()


def detail():
    """Two bit cells and the sense stage upright, large enough to tell the devices apart."""
    view = layer_view(GDS)
    x1, y1, x2, y2 = DETAIL_BOX
    view.zoom_box(db.DBox(x1, y1, x2, y2))
    height = int(DETAIL_WIDTH * (y2 - y1) / (x2 - x1))
    view.save_image_with_options(DETAIL, DETAIL_WIDTH, height, 0, 0, 0, db.DBox(x1, y1, x2, y2), False)


if __name__ == "__main__":
    main()
