#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   PNG of a layout in the kit's colours
# ------------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_layout.py [GDS [PNG]]
# Defaults build/layout/trabim_core.gds and doc/trabim_core_layout.png; the
# single top cell, all levels, 800 px wide, a ruler with the cell's name.
import sys
import os
import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/trabim_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---- picture -----------------------------------------------------------------
WIDTH  = 800                                    # px
MARGIN = 0.05                                   # of the cell's width, each side
BAND   = 0.12                                   # of the cell's width, below, for the ruler

def fail(reason):
    sys.exit(f"plot_layout: {reason}")

for path in (GDS, LYP):
    if not os.path.isfile(path):
        fail(f"no file {path}")

# ---- view --------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
layout = view.active_cellview().layout()
if len(layout.top_cells()) != 1:
    fail(f"{GDS} has {len(layout.top_cells())} top cells, not one")
top = layout.top_cells()[0]
cell = top.dbbox()
if cell.empty():
    fail(f"{top.name} in {GDS} is empty")
view.load_layer_props(LYP)
view.max_hier()

# ---- scale and name ----------------------------------------------------------
# One ruler under the whole cell, labelled with the cell's name and size.
m = MARGIN * cell.width()
frame = db.DBox(cell.left - m, cell.bottom - m - BAND * cell.width(), cell.right + m, cell.top + m)
ruler = lay.Annotation()
ruler_y = cell.bottom - m - 0.5 * BAND * cell.width()
ruler.p1, ruler.p2 = db.DPoint(cell.left, ruler_y), db.DPoint(cell.right, ruler_y)
ruler.style = lay.Annotation.StyleRuler
ruler.fmt = f"{top.name}   {cell.width():.1f} x {cell.height():.1f} um"
view.insert_annotation(ruler)

# ---- image -------------------------------------------------------------------
height = round(WIDTH * frame.height() / frame.width())
view.zoom_box(frame)
os.makedirs(os.path.dirname(os.path.abspath(PNG)), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 2, 0, frame, False)
print(f"{PNG}  {WIDTH} x {height} px  {os.path.getsize(PNG) / 1024:.0f} kB")
