# ---------------------------------------------------------------------------
# layout_png.py  one PNG of a cell's layout, with the kit's layer colours
# ---------------------------------------------------------------------------
# Run in KLayout:
#   klayout -zz -rd gds=GDS -rd cell=CELL -rd png=PNG [-rd run=WORDS] \
#           [-rd size=PIXELS] [-rd hide=L/D,L/D] -r layout/layout_png.py
# gds, cell and png are required; a missing one, an unreadable GDS or a
# cell that the GDS lacks stops the script with an error and no PNG.
# run names the run that made the GDS; it is written into the picture above
# the cell, after the cell's name and size.
import os
import sys

import pya

names = globals()


def need(key):
    value = names.get(key)
    if not value:
        sys.stderr.write(f"layout_png: -rd {key}=... is required\n")
        sys.exit(2)
    return value


gds, cell, png = need("gds"), need("cell"), need("png")
run = names.get("run", "")
size = int(names.get("size", "900"))
hide = [word for word in names.get("hide", "").split(",") if word]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    sys.stderr.write(f"layout_png: no GDS at {gds}\n")
    sys.exit(2)

view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    sys.stderr.write(f"layout_png: {gds} has no cell {cell}\n")
    sys.exit(2)
view.cellview(0).cell = top
if os.path.exists(lyp):
    view.load_layer_props(lyp)
# the run's words, written above the cell in the kit's TEXT layer (63/0);
# the layout read here is a copy in memory, and the GDS is not written
box = top.dbbox()
note = f"{cell}, {box.width():.2f} x {box.height():.2f} um"
shapes = top.shapes(layout.layer(63, 0))
shapes.insert(pya.DText(note, pya.DTrans(pya.DVector(box.left, box.top + 0.09 * box.height()))))
if run:
    shapes.insert(pya.DText(run, pya.DTrans(pya.DVector(box.left, box.top + 0.03 * box.height()))))
view.add_missing_layers()
view.max_hier()
for layer in view.each_layer():
    if f"{layer.source_layer}/{layer.source_datatype}" in hide:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "false")
view.set_config("text-font", "0")
view.set_config("text-color", "#000000")
box = box.enlarged(0.04 * box.width(), 0.04 * box.height())
box = pya.DBox(box.left, box.bottom, box.right, box.top + 0.12 * box.height())
view.zoom_box(box)
width = size
height = max(200, int(size * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, height)
sys.stdout.write(f"layout_png: {png}: {note}; {run}\n")
