import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def picture(gds, png, cell=None, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1, 1), False)
    print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2], *(sys.argv[3:4]), *(int(arg) for arg in sys.argv[4:5]))
