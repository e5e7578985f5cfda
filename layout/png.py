"""A small PNG of a drawn cell for the docs, drawn by KLayout with the kit's layer colours.

    klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/layout_CELL.png

with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. The picture is at most 600 pixels wide.
"""
import os

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (gds and png come from -rd)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 600
height = max(200, min(800, int(width * box.height() / max(box.width(), 1e-9))))
view.save_image(png, width, height)  # noqa: F821
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")  # noqa: F821
